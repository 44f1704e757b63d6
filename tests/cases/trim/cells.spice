* Synthetic trim DAC

.subckt synthetic_dac out
* sinks 1.6 uA per code from the output
bdac out 0 I = 1.6u*trim_code
.ends synthetic_dac
