inj kick from the vy step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param width=9.5u length=1u fingers=8 units=11

vbias bias 0 dc 1.0
rfeed bias feed 10k
lfeed feed inj 1p
cgate inj 0 2p
vy vy 0 pwl(0 3.0 5n 3.0 7n 1.45)
xvaractor vy inj vy vy sg13_hv_pmos w={width} l={length} ng={fingers} m={units}

* single unit for c at a given gate-to-well voltage
vprobe probe 0 dc 1.0 ac 1
vwell well 0 dc 3.0
xprobe well probe well well sg13_hv_pmos w={width} l={length} ng={fingers}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_set num_threads=1
pre_set rndseed=1
set curplot = new
set scratch = $curplot
let step_start = 5n

* feeds: plan, 1k, 100 ohm, gate choke
* 8.8 ohm is the loss of a q=10 choke at 0.9 ghz, 1 ph stands for no choke
let resistance = vector(4)
let resistance[0] = 10k
let resistance[1] = 1k
let resistance[2] = 100
let resistance[3] = 8.8
let inductance = vector(4)
let inductance[0] = 1p
let inductance[1] = 1p
let inductance[2] = 1p
let inductance[3] = 15.6n

let k = 0
while k < 4
  let r = resistance[k]
  let l = inductance[k]
  alter rfeed = r
  alter lfeed = l
  tran 5p 300n 0 20p
  set tran = $curplot
  let vgw = v(inj) - v(vy)
  let charge = integ(i(vy))
  let outside = abs(v(inj) - 1.0) gt 0.01
  let last_outside = vecmax(outside*time)
  let inj_min = vecmin(v(inj))
  meas tran vgw_after find vgw at=8n
  meas tran charge_step find charge at=7n
  meas tran vy_half when v(vy)=2.225 fall=1
  meas tran vgw_half when vgw=-1.225 rise=1
  * thresholds from varactor_unit.sp
  meas tran c_half when vgw=-0.662 rise=1
  meas tran c_ninety when vgw=-0.549 rise=1

  * c per unit just after the step
  let well_level = 1.0 - vgw_after
  alter vwell dc = well_level
  ac lin 1 0.9e9 0.9e9
  set ac = $curplot
  setplot $scratch
  let c_unit_after = -imag({$ac}.vprobe#branch)/(2*pi*0.9e9)
  alter vwell dc = 3.0

  let inj_min = {$tran}.inj_min
  let vgw_after = {$tran}.vgw_after
  let charge_step = {$tran}.charge_step
  let recover = {$tran}.last_outside - step_start
  if recover < 0
    let recover = 0
  end
  let delay_vy_half = {$tran}.vy_half - step_start
  let delay_vgw_half = {$tran}.vgw_half - step_start
  let delay_c_half = {$tran}.c_half - step_start
  let delay_c_ninety = {$tran}.c_ninety - step_start
  destroy $tran
  destroy $ac
  echo "feed_resistance = $&r"
  echo "feed_inductance = $&l"
  echo "inj_min = $&inj_min"
  echo "vgw_after = $&vgw_after"
  echo "c_unit_after = $&c_unit_after"
  echo "charge_step = $&charge_step"
  echo "recover = $&recover"
  echo "delay_vy_half = $&delay_vy_half"
  echo "delay_vgw_half = $&delay_vgw_half"
  echo "delay_c_half = $&delay_c_half"
  echo "delay_c_ninety = $&delay_c_ninety"
  let k = k + 1
end
.endc
.end
