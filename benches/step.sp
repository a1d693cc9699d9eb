phase injector envelope steps between A_lo and A_hi at both carrier zero crossings
.include ../build/benches/phase_injector_setup.spice

* a_lo from the operating point, then four steps, each settled before its window:
* up and down at rising carrier zero crossings, then up and down at falling ones
.param settle = 150n
.param edge = 1p
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.param segment = {floor((settle+window)*fc + 0.5)/fc}
.param lag = {0.5/fc}
.param t1 = {segment}
.param t2 = {2*segment}
.param t3 = {3*segment + lag}
.param t4 = {4*segment + lag}
.param t_end = {5*segment + lag}
.param t_stop = {t_end + 1n}
.csparam t_stop = {t_stop}

* rfin envelope, each step inside one picosecond at a zero crossing of the carrier
venvelope envelope 0 pwl(0 0 1n {a_lo} {t1} {a_lo} {t1+edge} {a_hi} {t2} {a_hi} {t2+edge} {a_lo}
+ {t3} {a_lo} {t3+edge} {a_hi} {t4} {a_hi} {t4+edge} {a_lo})

* window marker for the post script, a window ending at each step and at the end
vwindow window 0 pwl(0 0 {t1-window-half} 0 {t1-window+half} 1 {t1-half} 1 {t1+half} 0
+ {t2-window-half} 0 {t2-window+half} 1 {t2-half} 1 {t2+half} 0
+ {t3-window-half} 0 {t3-window+half} 1 {t3-half} 1 {t3+half} 0
+ {t4-window-half} 0 {t4-window+half} 1 {t4-half} 1 {t4+half} 0
+ {t_end-window-half} 0 {t_end-window+half} 1 {t_end-half} 1 {t_end+half} 0)

.save v(ctl) v(inj) v(envelope) v(window) v(carrier) v(xdut.vx) v(rfin)

.control
set num_threads=1

* 0.9 GHz
tran $&step_max $&t_stop 0 $&step_max
write step_900mhz.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write step_1880mhz.raw
.endc
.end
