envelope raw files with two windows
.param fc = 0.9e9
benvelope envelope 0 v = 0.135*(1 + 0.01*(
+ sin(2*pi*5e6*time + pi/2) + sin(2*pi*15e6*time) + sin(2*pi*25e6*time + pi/2) +
+ sin(2*pi*35e6*time + 3*pi/2) + sin(2*pi*45e6*time + pi) + sin(2*pi*65e6*time) +
+ sin(2*pi*85e6*time + pi) + sin(2*pi*115e6*time + pi) + sin(2*pi*155e6*time) +
+ sin(2*pi*205e6*time + pi) + sin(2*pi*255e6*time + pi/2) + sin(2*pi*305e6*time + pi/2)))
bctl ctl 0 v = 0.5*v(envelope)
vwindow window 0 pwl(0 0 49.9995n 0 50.0005n 1 99.9995n 1 100.0005n 0 149.9995n 0 150.0005n 1 349.9995n 1 350.0005n 0)
vcarrier carrier 0 dc {fc/1e9}

.control
set num_threads=1
tran 50p 352n
write envelope_900mhz.raw v(ctl) v(envelope) v(window) v(carrier)
alterparam fc = 1.88e9
reset
tran 50p 352n
write envelope_1880mhz.raw v(ctl) v(envelope) v(window) v(carrier)
.endc
.end
