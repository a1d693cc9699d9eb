step raw files from ideal sources at both carriers, vy leaning by 0.1 V/us, with rfin and a detector output vx
.param fc = 0.9e9
.param period = {1/fc}
.param edge = 1p
.param half = 0.5p
.param window = {10*period}
.param t1 = {20*period}
.param t2 = {40*period}
.param t3 = {60.5*period}
.param t4 = {80.5*period}
.param t_end = {100.5*period}
.csparam t_stop = {110*period}
.csparam step_max = {period/200}

* vx inside xdut, as the bench saves it
.subckt detector envelope
bvx vx 0 v = 1 + v(envelope)
.ends

venvelope envelope 0 pwl(0 0.1 {t1} 0.1 {t1+edge} 0.2 {t2} 0.2 {t2+edge} 0.1 {t3} 0.1 {t3+edge} 0.2 {t4} 0.2 {t4+edge} 0.1)
brf rfin 0 v = v(envelope)*sin(2*pi*fc*time)
xdut envelope detector
btarget target 0 v = 2 - 2 * v(envelope)
rfollow target follow 100
cfollow follow 0 1p
bctl ctl 0 v = v(follow) + 1e5 * time
vinj inj 0 dc 1.0
vwindow window 0 pwl(0 0 {t1-window-half} 0 {t1-window+half} 1 {t1-half} 1 {t1+half} 0
+ {t2-window-half} 0 {t2-window+half} 1 {t2-half} 1 {t2+half} 0
+ {t3-window-half} 0 {t3-window+half} 1 {t3-half} 1 {t3+half} 0
+ {t4-window-half} 0 {t4-window+half} 1 {t4-half} 1 {t4+half} 0
+ {t_end-window-half} 0 {t_end-window+half} 1 {t_end-half} 1 {t_end+half} 0)
vcarrier carrier 0 dc {fc/1e9}

.control
set num_threads=1
tran $&step_max $&t_stop 0 $&step_max
write step_900mhz.raw v(ctl) v(inj) v(envelope) v(window) v(carrier) v(xdut.vx) v(rfin)
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write step_1880mhz.raw v(ctl) v(inj) v(envelope) v(window) v(carrier) v(xdut.vx) v(rfin)
.endc
.end
