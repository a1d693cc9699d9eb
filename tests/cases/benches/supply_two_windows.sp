supply raw files with two windows where the bench has three states
vsupply vdd 0 dc 3.3
rload vdd 0 3.3k
vctl ctl 0 dc 1.5
venvelope envelope 0 dc 0
vwindow window 0 pwl(0 0 2n 0 2.001n 1 4.222n 1 4.223n 0 8n 0 8.001n 1 10.222n 1 10.223n 0)
vcarrier carrier 0 dc 0.9

.control
tran 10p 20n
write supply_1.raw v(ctl) i(vsupply) v(envelope) v(window) v(carrier)
write supply_2.raw v(ctl) i(vsupply) v(envelope) v(window) v(carrier)
.endc
.end
