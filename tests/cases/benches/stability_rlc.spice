* ideal parallel tank on CTL, 1 kohm at 100 MHz, Q of 15.9; vx held at half the supply
.subckt phase_injector VDD VSS RFIN INJ CTL
rtank CTL VSS 1k
ltank CTL VSS 100n
ctank CTL VSS {1/((2*3.141592653589793*100e6)**2*100e-9)}
rupper VDD vx 10k
rlower vx VSS 10k
.ends
