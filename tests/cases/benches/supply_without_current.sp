supply raw files without the supply current
vctl ctl 0 dc 1.5
venvelope envelope 0 dc 0
vwindow window 0 pwl(0 1 9.9995n 1 10.0005n 0)
vcarrier carrier 0 dc 0.9

.control
tran 10p 20n
write supply_1.raw v(ctl) v(envelope) v(window) v(carrier)
write supply_2.raw v(ctl) v(envelope) v(window) v(carrier)
.endc
.end
