* ideal half-wave rectifier into two buffered poles, 150 MHz then 100 MHz, unity gain
.subckt phase_injector VDD VSS RFIN INJ CTL
brectify half VSS v = max(v(RFIN, VSS), 0)
rfirst half first 1k
cfirst first VSS {1/(2*3.141592653589793*1k*150e6)}
bbuffer buffered VSS v = v(first, VSS)
rsecond buffered CTL 1k
csecond CTL VSS {1/(2*3.141592653589793*1k*100e6)}
.ends
