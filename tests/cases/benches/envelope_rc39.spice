* RFIN squared into a 39 MHz RC low-pass, 1 kohm and 4.08090p
.subckt phase_injector VDD VSS RFIN INJ CTL
bsquare square VSS v = v(rfin, VSS)*v(rfin, VSS)
rfilter square CTL 1k
cfilter CTL VSS 4.08090p
.ends
