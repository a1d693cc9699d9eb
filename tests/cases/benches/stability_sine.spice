* CTL carries 1.65 V plus a 50 MHz sine of 100 mV amplitude, 200 mV peak-to-peak
.subckt phase_injector VDD VSS RFIN INJ CTL
vsine CTL VSS sin(1.65 0.1 50e6)
.ends
