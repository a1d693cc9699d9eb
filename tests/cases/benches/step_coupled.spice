* vy = 3.0 V - 4 envelope through 1 kohm and 1 pF, buffered, coupled into INJ through 2 pF
* the envelope node is global, as in step_slow_rise.spice
.global envelope
.subckt phase_injector VDD VSS RFIN INJ CTL
btarget target VSS v = 3.0 - 4 * v(envelope)
rfollow target follow 1k
cfollow follow VSS 1p
bbuffer CTL VSS v = v(follow, VSS)
ccouple CTL INJ 2p
.ends
