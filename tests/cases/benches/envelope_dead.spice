* CTL held at 1.5 V whatever RFIN does
.subckt phase_injector VDD VSS RFIN INJ CTL
rload RFIN VSS 1k
vctl CTL VSS dc 1.5
.ends
