* RFIN squared into a 500 MHz RC low-pass, 1 kohm and 0.318310p
.subckt phase_injector VDD VSS RFIN INJ CTL
bsquare square VSS v = v(rfin, VSS)*v(rfin, VSS)
rfilter square CTL 1k
cfilter CTL VSS 0.318310p
.ends
