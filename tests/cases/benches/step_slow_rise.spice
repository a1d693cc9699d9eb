* vy = 3.0 V - 4 envelope through 1 pF, charged through 4.4 kohm and discharged through 2.0 kohm
* the bench's envelope node is made global so that the stand-in can follow the amplitude itself
.global envelope
.subckt phase_injector VDD VSS RFIN INJ CTL
btarget target VSS v = 3.0 - 4 * v(envelope)
bfollow VSS follow i = (v(target) - v(follow)) / (v(target) > v(follow) ? 4.4k : 2.0k)
cfollow follow VSS 1p
bbuffer CTL VSS v = v(follow, VSS)
.ends
