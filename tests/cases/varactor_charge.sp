varactor unit charge on a slow gate ramp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

* every gate ramps by 20 mv in 1 us around inj = 1.0 v
vgateinversion injinversion 0 pwl(0 0.99 100n 0.99 1100n 1.01 1200n 1.01)
vwellinversion vyinversion 0 dc 3.3
xinversion vyinversion injinversion vyinversion vyinversion sg13_hv_pmos w=10u l=1u ng=4

vgateslope injslope 0 pwl(0 0.99 100n 0.99 1100n 1.01 1200n 1.01)
vwellslope vyslope 0 dc 1.7
xslope vyslope injslope vyslope vyslope sg13_hv_pmos w=10u l=1u ng=4

vgatedepletion injdepletion 0 pwl(0 0.99 100n 0.99 1100n 1.01 1200n 1.01)
vwelldepletion vydepletion 0 dc 1.45
xdepletion vydepletion injdepletion vydepletion vydepletion sg13_hv_pmos w=10u l=1u ng=4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set rndseed=1
tran 1n 1200n
meas tran charge_inversion integ i(vgateinversion) from=50n to=1150n
meas tran charge_slope integ i(vgateslope) from=50n to=1150n
meas tran charge_depletion integ i(vgatedepletion) from=50n to=1150n
let c_inversion = -charge_inversion/0.02
let c_slope = -charge_slope/0.02
let c_depletion = -charge_depletion/0.02
echo "charge -2.3 $&c_inversion"
echo "charge -0.7 $&c_slope"
echo "charge -0.45 $&c_depletion"
.endc
.end
