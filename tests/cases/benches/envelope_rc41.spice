* RFIN squared into a 41 MHz RC low-pass, 1 kohm and 3.88183p
.subckt phase_injector VDD VSS RFIN INJ CTL
bsquare square VSS v = v(rfin, VSS)*v(rfin, VSS)
rfilter square CTL 1k
cfilter CTL VSS 3.88183p
.ends
