injector envelope step at a rising carrier zero crossing
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include injector.lib
.param fc=0.9e9 alo=0.0425 ahi=0.45
vamp amp 0 pwl(0 {alo} 200n {alo} 200.001n {ahi} 400n {ahi} 400.001n {alo} 600n {alo})
vdd vdd 0 3.3
brf src 0 v=v(amp)*sin(2*pi*fc*time)
rsrc src rfin 50
vinj bias 0 1.0
rinj bias inj 50
cgate inj 0 2p
xdut vdd 0 rfin inj ctl injector

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
tran 10p 600n
meas tran vlo avg v(ctl) from=180n to=199n
meas tran vhi avg v(ctl) from=380n to=399n
let mid = (vlo+vhi)/2
meas tran tf when v(ctl)=$&mid fall=1 from=200n
meas tran tr when v(ctl)=$&mid rise=1 from=400n
let fall = (tf-200n)*1e9
let rise = (tr-400n)*1e9
echo "step vlo $&vlo vhi $&vhi fall_ns $&fall rise_ns $&rise"
.endc
.end
