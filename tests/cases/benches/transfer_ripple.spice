* a power law through two 5 ns low-passes, so the squarer leaves under 0.1 mV at twice the carrier,
* with 10 mV of CTL per volt of RFIN added at the carrier
.subckt phase_injector VDD VSS RFIN INJ CTL
.param k = 1 p = 1.2
bsquare square VSS v = v(RFIN, VSS) * v(RFIN, VSS)
rfirst square first 5k
cfirst first VSS 1p
bbuffer buffered VSS v = v(first, VSS)
rsecond buffered lp 5k
csecond lp VSS 1p
bctl CTL VSS v = 3 - k * pwr(2 * v(lp, VSS), p / 2) + 0.01 * v(RFIN, VSS)
.ends
