* vy = 3.0 V - 4 envelope through a series RLC low-pass at 50.3 MHz with a damping of 0.3, so each
* step overshoots by exp(-pi 0.3 / sqrt(1 - 0.09)) = 37.2% of itself
.global envelope
.subckt phase_injector VDD VSS RFIN INJ CTL
btarget target VSS v = 3.0 - 4 * v(envelope)
rseries target coil 1897.4
lseries coil top 10u
cshunt top VSS 1p
bbuffer CTL VSS v = v(top, VSS)
.ends
