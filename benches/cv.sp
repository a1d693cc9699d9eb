phase injector capacitance at inj with no input and under the overdrive
.param a_hi = 0.44
.param a_lo = {a_hi/10**(20.5/20)}
.param a_od = {a_hi*10**(10/20)}
.param fc = 0.9e9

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
.csparam step_max = {1/(40*fc)}
.csparam carrier_hz = {fc}

vsupply vdd 0 dc {vdd}
xdut vdd 0 rfin inj ctl phase_injector

* rfin
venvelope envelope 0 pwl(0 0 {edge} {a_od})
brf source 0 v = v(envelope)*sin(2*pi*fc*time)
rsource source rfin 50

* inj feed and load, the pin current through vpin
vfeed feed 0 dc 1.0 ac 1
rfeed feed load 50
cload load 0 2p
vpin load inj 0

* bias tee on ctl, open until the ac runs
vhold hold 0 dc 0
lhold hold tee 1
rtee tee ctl 1g

* markers for the post script: window high, carrier in GHz
vwindow window 0 pwl(0 0 {settle-half} 0 {settle+half} 1 {t_end-half} 1 {t_end+half} 0)
vcarrier carrier 0 dc {fc/1e9}

.save v(ctl) v(inj) i(vpin) v(envelope) v(window) v(carrier)

.control
set num_threads=1

* 0.9 GHz
op
let vy_q = v(ctl)
set vy_q = $&vy_q
alter vhold dc = $vy_q
tran $&step_max $&t_stop 0 $&step_max
write cv_tran_1.raw
meas tran vy_od avg v(ctl) from=$&t_start to=$&t_end
set vy_od = $&vy_od
alter rtee = 1m
op
write cv_op_q_1.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_q_1.raw
alter vhold dc = $vy_od
op
write cv_op_od_1.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_od_1.raw

* 1.88 GHz
alterparam fc = 1.88e9
reset
op
let vy_q = v(ctl)
set vy_q = $&vy_q
alter vhold dc = $vy_q
tran $&step_max $&t_stop 0 $&step_max
write cv_tran_2.raw
meas tran vy_od avg v(ctl) from=$&t_start to=$&t_end
set vy_od = $&vy_od
alter rtee = 1m
op
write cv_op_q_2.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_q_2.raw
alter vhold dc = $vy_od
op
write cv_op_od_2.raw
ac lin 1 $&carrier_hz $&carrier_hz
write cv_ac_od_2.raw
.endc
.end
