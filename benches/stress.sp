phase injector terminal voltages over the input range and the overdrive
.param a_hi = 0.44
.param a_lo = {a_hi/10**(20.5/20)}
.param a_od = {a_hi*10**(10/20)}
.param fc = 0.9e9

* a_lo from the operating point, a_hi, a_lo again, then the overdrive and its window
.param settle = 150n
.param edge = 1n
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.param t_hi = {settle}
.param t_back = {t_hi + settle}
.param t_od = {t_back + settle}
.param t_end = {t_od + settle + window}
.csparam t_stop = {t_end + edge}
.csparam step_max = {1/(40*fc)}

vsupply vdd 0 dc {vdd}
xdut vdd 0 rfin inj ctl phase_injector

* rfin
venvelope envelope 0 pwl(0 0 {edge} {a_lo} {t_hi} {a_lo} {t_hi+edge} {a_hi} {t_back} {a_hi} {t_back+edge} {a_lo}
+ {t_od} {a_lo} {t_od+edge} {a_od})
brf source 0 v = v(envelope)*sin(2*pi*fc*time)
rsource source rfin 50

* inj feed and load
vfeed feed 0 dc 1.0
rfeed feed inj 50
cload inj 0 2p

* markers for the post script: window high, carrier in GHz
vwindow window 0 pwl(0 0 {t_od+settle-half} 0 {t_od+settle+half} 1 {t_end-half} 1 {t_end+half} 0)
vcarrier carrier 0 dc {fc/1e9}

.control
set num_threads=1

* 0.9 GHz
tran $&step_max $&t_stop 0 $&step_max
write stress_1.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write stress_2.raw
.endc
.end
