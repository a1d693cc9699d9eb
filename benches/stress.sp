phase injector terminal voltages over the input range and the overdrive
.include ../build/benches/phase_injector_setup.spice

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

* rfin envelope
venvelope envelope 0 pwl(0 0 {edge} {a_lo} {t_hi} {a_lo} {t_hi+edge} {a_hi} {t_back} {a_hi} {t_back+edge} {a_lo}
+ {t_od} {a_lo} {t_od+edge} {a_od})

* window marker for the post script
vwindow window 0 pwl(0 0 {t_od+settle-half} 0 {t_od+settle+half} 1 {t_end-half} 1 {t_end+half} 0)

.control
set num_threads=1

* 0.9 GHz
tran $&step_max $&t_stop 0 $&step_max
write stress_900mhz.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write stress_1880mhz.raw
.endc
.end
