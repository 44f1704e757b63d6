* Synthetic trim fixture without the IF nodes

vcc vcc 0 {vcc_v}
xip vcc outp outn synthetic_ip
