* RFIN squared into a 100 MHz RC low-pass, 1 kohm and 1.59155p
.subckt phase_injector VDD VSS RFIN INJ CTL
bsquare square VSS v = v(rfin, VSS)*v(rfin, VSS)
rfilter square CTL 1k
cfilter CTL VSS 1.59155p
.ends
