injector loop gain, voltage injected at the gate of the input pair
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include injector.lib
vdd vdd 0 3.3
vrf src 0 dc 0
rsrc src rfin 50
vinj bias 0 1.0
rinj bias inj 50
cgate inj 0 2p
xdut vdd 0 rfin inj ctl injector brk=1 cc=150f rz=4k

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
ac dec 40 1e4 5e9
let loop = -v(xdut.m)/v(xdut.mg)
let size = mag(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when size=1 fall=1
meas ac margin find phase when size=1 fall=1
.endc
.end
