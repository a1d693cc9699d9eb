phase injector quiescent shaper output with no input
.include ../build/benches/phase_injector_setup.spice

* no carrier drives rfin, so the setup's fc, the lower carrier, sets the time step and the whole
* periods of the window
.param edge = 1n
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.csparam t_stop = {window + edge}

* rfin at rest behind its 50 ohm source
venvelope envelope 0 dc 0

* window marker for the post script
vwindow window 0 pwl(0 1 {window-half} 1 {window+half} 0)

.save v(ctl) v(inj) v(window) v(carrier)

.control
set num_threads=1
tran $&step_max $&t_stop 0 $&step_max
write quiescent.raw
.endc
.end
