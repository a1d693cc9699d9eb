* RFIN squared into a 100 MHz RC low-pass, less 60 mV/us, so vy drifts -12 mV over the 200 ns window
.subckt phase_injector VDD VSS RFIN INJ CTL
bsquare square VSS v = v(rfin, VSS)*v(rfin, VSS)
rfilter square filtered 1k
cfilter filtered VSS 1.59155p
bctl CTL VSS v = v(filtered, VSS) - 6e4*time
.ends
