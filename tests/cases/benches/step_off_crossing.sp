step raw files whose third step lies a quarter period past a zero crossing
venvelope envelope 0 pwl(0 0.1 20n 0.1 20.001n 0.2 40n 0.2 40.001n 0.1 60.75n 0.1 60.751n 0.2 80.5n 0.2 80.501n 0.1)
btarget target 0 v = 2 - 2 * v(envelope)
rfollow target follow 100
cfollow follow 0 1p
bctl ctl 0 v = v(follow) + 1e5 * time
vinj inj 0 dc 1.0
vwindow window 0 pwl(0 0 9.9995n 0 10.0005n 1 19.9995n 1 20.0005n 0 29.9995n 0 30.0005n 1 39.9995n 1 40.0005n 0
+ 50.4995n 0 50.5005n 1 60.4995n 1 60.5005n 0 70.4995n 0 70.5005n 1 80.4995n 1 80.5005n 0
+ 90.4995n 0 90.5005n 1 100.4995n 1 100.5005n 0)
vcarrier carrier 0 dc 1

.control
set num_threads=1
tran 5p 110n 0 5p
write step_1.raw v(ctl) v(inj) v(envelope) v(window) v(carrier)
write step_2.raw v(ctl) v(inj) v(envelope) v(window) v(carrier)
.endc
.end
