injector staircase of amplitudes and the overdrive
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include injector.lib
.param fc=0.9e9
vamp amp 0 pwl(0 0 100n 0 100.1n 0.35 250n 0.35 250.1n 0.4 400n 0.4 400.1n 0.45 550n 0.45 550.1n 0.5 700n 0.5 700.1n 1.3 850n 1.3 850.1n 1.6 1000n 1.6)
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
tran 20p 1000n
let ends = vector(7)
let ends[0] = 100n
let ends[1] = 250n
let ends[2] = 400n
let ends[3] = 550n
let ends[4] = 700n
let ends[5] = 850n
let ends[6] = 1000n
let k = 0
while k < 7
  let t1 = ends[k] - 10n
  let t2 = ends[k] - 0.1n
  let t3 = t1 - 20n
  meas tran vy avg v(ctl) from=$&t1 to=$&t2
  meas tran before avg v(ctl) from=$&t3 to=$&t1
  meas tran idd avg i(vdd) from=$&t1 to=$&t2
  let drift = (vy - before)*1000
  let supply = -idd*1000
  echo "level $&k vy $&vy drift_mv $&drift idd_ma $&supply"
  let k = k + 1
end
.endc
.end
