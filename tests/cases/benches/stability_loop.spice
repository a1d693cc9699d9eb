* ideal two-pole loop: a 1 mS transconductor gated by m, poles at 1 MHz and 100 MHz, 1000 forward and
* 0.1 back, so 40 dB around the loop; a 200 ohm tank at 100 MHz between its output and CTL, and a
* square-law detector of 1 mA/V^2 from RFIN into vx, fed on to m through 10 kohm
.subckt sg13_hv_nmos d g s b
gchannel d s g s 1m
.ends

.subckt phase_injector VDD VSS RFIN INJ CTL
xinput first m VSS VSS sg13_hv_nmos
rfirst first VSS 100k
cfirst first VSS {1/(2*3.141592653589793*100e3*1e6)}
esecond drive VSS first VSS 10
rsecond drive second 1k
csecond second VSS {1/(2*3.141592653589793*1e3*100e6)}
eout out VSS second VSS 1
rtop out m 9k
rbottom m VSS 1k
rtank out CTL 200
ltank out CTL 100n
ctank out CTL {1/((2*3.141592653589793*100e6)**2*100e-9)}
bdetect VSS vx i = 1e-3*v(RFIN, VSS)**2
rfeed vx m 10k
.ends
