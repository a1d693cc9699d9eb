phase injector capacitance at inj with no input and under the overdrive
.include ../build/benches/phase_injector_setup.spice

* the overdrive from the operating point, settled before its window
.param settle = 150n
.param edge = 1n
.param half = 0.5p
.param window = {floor(40n*fc)/fc}
.param t_end = {settle + window}
.param t_stop = {t_end + edge}
.csparam t_start = {settle}
.csparam t_end = {t_end}
.csparam t_stop = {t_stop}
.csparam carrier_hz = {fc}

* rfin envelope
venvelope envelope 0 pwl(0 0 {edge} {a_od})

* bias tee on ctl, open until the ac runs
vhold hold 0 dc 0
lhold hold tee 1
rtee tee ctl 1g

* window marker for the post script
vwindow window 0 pwl(0 0 {settle-half} 0 {settle+half} 1 {t_end-half} 1 {t_end+half} 0)

.save v(ctl) v(inj) i(vpin) v(envelope) v(window) v(carrier)

.control
set num_threads=1

* 0.9 GHz
op
let vy_q = v(ctl)
set vy_q = $&vy_q
alter vhold dc = $vy_q
tran $&step_max $&t_stop 0 $&step_max
write cv_tran_900mhz.raw
meas tran vy_od avg v(ctl) from=$&t_start to=$&t_end
set vy_od = $&vy_od
alter rtee = 1m
op
write cv_op_q_900mhz.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_q_900mhz.raw
alter vhold dc = $vy_od
op
write cv_op_od_900mhz.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_od_900mhz.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
op
let vy_q = v(ctl)
set vy_q = $&vy_q
alter vhold dc = $vy_q
tran $&step_max $&t_stop 0 $&step_max
write cv_tran_1880mhz.raw
meas tran vy_od avg v(ctl) from=$&t_start to=$&t_end
set vy_od = $&vy_od
alter rtee = 1m
op
write cv_op_q_1880mhz.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_q_1880mhz.raw
alter vhold dc = $vy_od
op
write cv_op_od_1880mhz.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_od_1880mhz.raw
.endc
.end
