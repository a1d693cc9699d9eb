phase injector supply current at both carriers
.include ../build/benches/phase_injector_setup.spice

* no input from the operating point, then a_hi and the overdrive, each settled before its window
.param settle = 150n
.param edge = 1n
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.param t_hi = {window}
.param t_od = {t_hi + settle + window}
.param t_end = {t_od + settle + window}
.param t_stop = {t_end + edge}
.csparam t_stop = {t_stop}

* rfin envelope
venvelope envelope 0 pwl(0 0 {t_hi} 0 {t_hi+edge} {a_hi} {t_od} {a_hi} {t_od+edge} {a_od})

* window marker for the post script, high in each window
vwindow window 0 pwl(0 1 {window-half} 1 {window+half} 0
+ {t_hi+settle-half} 0 {t_hi+settle+half} 1 {t_od-half} 1 {t_od+half} 0
+ {t_od+settle-half} 0 {t_od+settle+half} 1 {t_end-half} 1 {t_end+half} 0)

.save v(ctl) i(vsupply) v(envelope) v(window) v(carrier)

.control
set num_threads=1

* 0.9 GHz
tran $&step_max $&t_stop 0 $&step_max
write supply_900mhz.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write supply_1880mhz.raw
.endc
.end
