phase injector output stage during the slowest step, envelope falling at a rising zero crossing
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp 27
.param vdd = 3.3
.include ../../build/spice/phase_injector.spice
.include ../../build/benches/phase_injector_setup.spice

* a_hi from the operating point's neighbourhood, settled, then down to a_lo at a rising crossing
.param settle = {floor(150n*fc)/fc}
.csparam settle = {settle}
venvelope envelope 0 pwl(0 {a_hi} {settle} {a_hi} {settle+1p} {a_lo})
.save v(ctl) v(xdut.g2) v(xdut.g3) v(xdut.vx) v(xdut.m) i(vsupply)

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
let before = settle - 10n
let after = settle + 6n
tran $&step_max $&after 0 $&step_max
meas tran vy0 avg v(ctl) from=$&before to=$&settle
meas tran g20 avg v(xdut.g2) from=$&before to=$&settle
meas tran g30 avg v(xdut.g3) from=$&before to=$&settle
meas tran g2min min v(xdut.g2) from=$&settle to=$&after
meas tran g3min min v(xdut.g3) from=$&settle to=$&after
let slope = deriv(v(ctl))
meas tran slope_max max slope from=$&settle to=$&after
meas tran vy_end find v(ctl) at=$&after
echo "vy $&vy0 V before, $&vy_end V 6 ns after; g2 $&g20 V before, least $&g2min V; g3 $&g30 V before, least $&g3min V"
echo "vy rises at most $&slope_max V/s"
.endc
.end
