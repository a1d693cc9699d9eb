supply raw files whose window never closes
.param fc = 0.9e9
.csparam t_stop = {18/fc}
vsupply vdd 0 dc 3.3
rload vdd 0 3.3k
vctl ctl 0 dc 1.5
venvelope envelope 0 dc 0
vwindow window 0 pwl(0 0 {4.5/fc-0.5p} 0 {4.5/fc+0.5p} 1)
vcarrier carrier 0 dc {fc/1e9}

.control
set num_threads=1
tran 10p $&t_stop
write supply_900mhz.raw v(ctl) i(vsupply) v(envelope) v(window) v(carrier)
alterparam fc = 1.88e9
reset
tran 10p $&t_stop
write supply_1880mhz.raw v(ctl) i(vsupply) v(envelope) v(window) v(carrier)
.endc
.end
