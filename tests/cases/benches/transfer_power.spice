* squarer into a 5 ns low-pass, then CTL = 3 - k (2 v(lp))^(p/2), an exact power law k A^p
.subckt phase_injector VDD VSS RFIN INJ CTL
.param k = 1 p = 1.2
bsquare square VSS v = v(RFIN, VSS) * v(RFIN, VSS)
rlow square lp 5k
clow lp VSS 1p
bctl CTL VSS v = 3 - k * pwr(2 * v(lp, VSS), p / 2)
.ends
