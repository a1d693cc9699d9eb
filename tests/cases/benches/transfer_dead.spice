* CTL held at 3 V whatever RFIN does
.subckt phase_injector VDD VSS RFIN INJ CTL
vctl CTL VSS dc 3
.ends
