phase injector quiescent shaper output with no input
.param a_hi = 0.44
.param a_lo = {a_hi/10**(20.5/20)}

* no carrier drives rfin, so the lower one sets the time step and the whole periods of the window
.param fc = 0.9e9
.param edge = 1n
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.csparam t_stop = {window + edge}
.csparam step_max = {1/(40*fc)}

vsupply vdd 0 dc {vdd}
xdut vdd 0 rfin inj ctl phase_injector

* rfin at rest behind 50 ohm
rsource rfin 0 50

* inj feed and load
vfeed feed 0 dc 1.0
rfeed feed inj 50
cload inj 0 2p

* markers for the post script: window high, carrier in GHz
vwindow window 0 pwl(0 1 {window-half} 1 {window+half} 0)
vcarrier carrier 0 dc {fc/1e9}

.save v(ctl) v(inj) v(window) v(carrier)

.control
set num_threads=1
tran $&step_max $&t_stop 0 $&step_max
write quiescent.raw
.endc
.end
