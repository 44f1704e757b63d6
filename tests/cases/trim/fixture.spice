* Synthetic trim fixture
* needs .param vcc_v trim_code offset_ua

vcc vcc 0 {vcc_v}
xip vcc ifp ifn synthetic_ip
