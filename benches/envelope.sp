phase injector envelope response to twelve small tones at the middle of the input range
.include ../build/benches/phase_injector_setup.spice

* a_mid with its tones from the operating point, settled before the 200 ns window; tones at
* odd multiples of 5 MHz, each 1% of a_mid, in quarter-turn phases that keep the sum within 4.9%
.param depth = 0.01
.param settle = 150n
.param edge = 1n
.param half = 0.5p
.param window = 200n
.param t_start = {floor(settle*fc + 0.5)/fc}
.param t_end = {t_start + window}
.param t_stop = {t_end + 1n}
.csparam t_stop = {t_stop}

* rfin envelope; ngspice drops the + that starts a continuation line, so the sum's + ends each line
benvelope envelope 0 v = a_mid*min(time/edge, 1)*(1 + depth*(
+ sin(2*pi*5e6*time + pi/2) + sin(2*pi*15e6*time) + sin(2*pi*25e6*time + pi/2) +
+ sin(2*pi*35e6*time + 3*pi/2) + sin(2*pi*45e6*time + pi) + sin(2*pi*65e6*time) +
+ sin(2*pi*85e6*time + pi) + sin(2*pi*115e6*time + pi) + sin(2*pi*155e6*time) +
+ sin(2*pi*205e6*time + pi) + sin(2*pi*255e6*time + pi/2) + sin(2*pi*305e6*time + pi/2)))

* window marker for the post script
vwindow window 0 pwl(0 0 {t_start-half} 0 {t_start+half} 1 {t_end-half} 1 {t_end+half} 0)

.save v(ctl) v(envelope) v(window) v(carrier)

.control
set num_threads=1

* 0.9 GHz
tran $&step_max $&t_stop 0 $&step_max
write envelope_900mhz.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
tran $&step_max $&t_stop 0 $&step_max
write envelope_1880mhz.raw
.endc
.end
