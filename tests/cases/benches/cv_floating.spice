* 100 fF from INJ to a far end that floats behind 10 fF to VSS
.subckt phase_injector VDD VSS RFIN INJ CTL
cblock INJ far 100f
cfar far VSS 10f
rfar far VSS 1g
rup VDD CTL 1meg
rdown CTL VSS 1meg
.ends
