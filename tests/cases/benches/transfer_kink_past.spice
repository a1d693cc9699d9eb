* the exact power law of transfer_power.spice with the top three levels 2.05 dB higher; the knee
* lies between the eighth and ninth amplitude squared, 0.0470 and 0.0753 V2
.subckt phase_injector VDD VSS RFIN INJ CTL
.param k = 1 p = 1.2 kink_db = 2.05 knee = 0.0595
bsquare square VSS v = v(RFIN, VSS) * v(RFIN, VSS)
rlow square lp 5k
clow lp VSS 1p
bctl CTL VSS v = 3 - k * pwr(2 * v(lp, VSS), p / 2) * (2 * v(lp, VSS) > knee ? 10 ** (kink_db / 20) : 1)
.ends
