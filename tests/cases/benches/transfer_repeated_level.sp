transfer raw files at both carriers whose sixth amplitude repeats the fifth
.param fc = 0.9e9
.param period = {1/fc}
.param window = {8*period}
.param segment = {12*period}
.param edge = 1n
.param half = 0.5p
.param t0 = {window}
.param t1 = {t0 + segment}
.param t2 = {t1 + segment}
.param t3 = {t2 + segment}
.param t4 = {t3 + segment}
.param t5 = {t4 + segment}
.param t6 = {t5 + segment}
.param t7 = {t6 + segment}
.param t8 = {t7 + segment}
.param t9 = {t8 + segment}
.param t10 = {t9 + segment}
.param t11 = {t10 + segment}
.csparam t_stop = {t11 + 1n}
.csparam step_max = {period/100}

venvelope envelope 0 pwl(0 0 {t0} 0 {t0+edge} 0.04 {t1} 0.04 {t1+edge} 0.08 {t2} 0.08 {t2+edge} 0.12
+ {t3} 0.12 {t3+edge} 0.16 {t4} 0.16 {t4+edge} 0.20 {t5} 0.20 {t5+edge} 0.20
+ {t6} 0.20 {t6+edge} 0.28 {t7} 0.28 {t7+edge} 0.32 {t8} 0.32 {t8+edge} 0.36
+ {t9} 0.36 {t9+edge} 0.40 {t10} 0.40 {t10+edge} 0.44)
bctl ctl 0 v = 3 - pwr(v(envelope), 1.2)
vwindow window 0 pwl(0 1 {t0-half} 1 {t0+half} 0
+ {t1-window-half} 0 {t1-window+half} 1 {t1-half} 1 {t1+half} 0
+ {t2-window-half} 0 {t2-window+half} 1 {t2-half} 1 {t2+half} 0
+ {t3-window-half} 0 {t3-window+half} 1 {t3-half} 1 {t3+half} 0
+ {t4-window-half} 0 {t4-window+half} 1 {t4-half} 1 {t4+half} 0
+ {t5-window-half} 0 {t5-window+half} 1 {t5-half} 1 {t5+half} 0
+ {t6-window-half} 0 {t6-window+half} 1 {t6-half} 1 {t6+half} 0
+ {t7-window-half} 0 {t7-window+half} 1 {t7-half} 1 {t7+half} 0
+ {t8-window-half} 0 {t8-window+half} 1 {t8-half} 1 {t8+half} 0
+ {t9-window-half} 0 {t9-window+half} 1 {t9-half} 1 {t9+half} 0
+ {t10-window-half} 0 {t10-window+half} 1 {t10-half} 1 {t10+half} 0
+ {t11-window-half} 0 {t11-window+half} 1 {t11-half} 1 {t11+half} 0)
vcarrier carrier 0 dc {fc/1e9}

.control
set num_threads=1
tran $&step_max $&t_stop 0 $&step_max
write transfer_900mhz.raw v(ctl) v(envelope) v(window) v(carrier)
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write transfer_1880mhz.raw v(ctl) v(envelope) v(window) v(carrier)
.endc
.end
