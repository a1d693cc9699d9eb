* 100 fF from INJ to CTL, CTL on an RF ground at half the supply
.subckt phase_injector VDD VSS RFIN INJ CTL
cblock INJ CTL 100f
cground CTL VSS 1u
rup VDD CTL 1meg
rdown CTL VSS 1meg
.ends
