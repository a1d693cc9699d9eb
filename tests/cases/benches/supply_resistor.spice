* 3.3 kohm from VDD to VSS, so 1 mA
.subckt phase_injector VDD VSS RFIN INJ CTL
rload VDD VSS 3.3k
rctl CTL VSS 10k
.ends
