phase injector transfer over the input range
.include ../build/benches/phase_injector_setup.spice

* the operating point with no input, then eleven amplitudes 2.05 dB apart from a_lo up to a_hi,
* each settled before its window
.param settle = 80n
.param edge = 1n
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.param segment = {floor((settle+window)*fc + 0.5)/fc}
.param a1 = {a_lo}
.param a2 = {a_lo*10**(2.05/20)}
.param a3 = {a_lo*10**(4.1/20)}
.param a4 = {a_lo*10**(6.15/20)}
.param a5 = {a_lo*10**(8.2/20)}
.param a6 = {a_lo*10**(10.25/20)}
.param a7 = {a_lo*10**(12.3/20)}
.param a8 = {a_lo*10**(14.35/20)}
.param a9 = {a_lo*10**(16.4/20)}
.param a10 = {a_lo*10**(18.45/20)}
.param a11 = {a_hi}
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
.param t_stop = {t11 + 1n}
.csparam t_stop = {t_stop}

* rfin envelope, each level from the end of the window before it
venvelope envelope 0 pwl(0 0 {t0} 0 {t0+edge} {a1} {t1} {a1} {t1+edge} {a2} {t2} {a2} {t2+edge} {a3}
+ {t3} {a3} {t3+edge} {a4} {t4} {a4} {t4+edge} {a5} {t5} {a5} {t5+edge} {a6} {t6} {a6} {t6+edge} {a7}
+ {t7} {a7} {t7+edge} {a8} {t8} {a8} {t8+edge} {a9} {t9} {a9} {t9+edge} {a10} {t10} {a10} {t10+edge} {a11})

* window marker for the post script, a window ending at each level change and at the end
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

.save v(ctl) v(envelope) v(window) v(carrier)

.control
set num_threads=1

* 0.9 GHz
tran $&step_max $&t_stop 0 $&step_max
write transfer_900mhz.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write transfer_1880mhz.raw
.endc
.end
