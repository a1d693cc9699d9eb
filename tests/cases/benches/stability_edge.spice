* ideal parallel tank on CTL tuned to 5 GHz, so |Z| still rises at the top of the sweep
.subckt phase_injector VDD VSS RFIN INJ CTL
rtank CTL VSS 1k
ltank CTL VSS 1n
ctank CTL VSS {1/((2*3.141592653589793*5e9)**2*1e-9)}
.ends
