* two sources fight over CTL, so the operating point and the ac run after it fail
.subckt phase_injector VDD VSS RFIN INJ CTL
vlow CTL VSS 1
vhigh CTL VSS 2
.ends
