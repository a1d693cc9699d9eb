* the supply across the first device, 3.3 V; CTL at half the supply, INJ at 1.0 V, RFIN unloaded
.subckt phase_injector VDD VSS RFIN INJ CTL
xsupply VDD VSS cap_cmim w=5u l=5u
xinj INJ VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xctl CTL VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xupper VDD CTL VSS rppd w=0.5u l=5u
xlower CTL VSS VSS rppd w=0.5u l=5u
.ends phase_injector
