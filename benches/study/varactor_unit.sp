varactor unit c-v at 0.9 ghz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param width=9.5u length=1u fingers=8

vgate inj 0 dc 1.0 ac 1
vy vy 0 dc 3.0
xunit vy inj vy vy sg13_hv_pmos w={width} l={length} ng={fingers}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_set num_threads=1
pre_set rndseed=1
set curplot = new
set scratch = $curplot
let omega = 2*pi*0.9e9
let inj = 1.0

* c at the plan points
let points = vector(3)
let points[0] = -2.0
let points[1] = -0.75
let points[2] = -0.45
let cap = vector(3)
let quality = vector(3)
let k = 0
while k < 3
  let well = inj - points[k]
  alter vy dc = well
  ac lin 1 0.9e9 0.9e9
  set ac = $curplot
  setplot $scratch
  let y = -{$ac}.vgate#branch
  destroy $ac
  let cap[k] = imag(y)/omega
  let quality[k] = imag(y)/real(y)
  let k = k + 1
end
let c_minus_2v0 = cap[0]
let c_minus_0v75 = cap[1]
let c_minus_0v45 = cap[2]
let c_change = cap[0] - cap[2]
let quality_minus_2v0 = quality[0]
let quality_minus_0v45 = quality[2]
echo "c_minus_2v0 = $&c_minus_2v0"
echo "c_minus_0v75 = $&c_minus_0v75"
echo "c_minus_0v45 = $&c_minus_0v45"
echo "c_change = $&c_change"
echo "quality_minus_2v0 = $&quality_minus_2v0"
echo "quality_minus_0v45 = $&quality_minus_0v45"

* gate-to-well voltage at half and nine tenths of the change
let fraction = vector(2)
let fraction[0] = 0.5
let fraction[1] = 0.9
let j = 0
while j < 2
  let target = cap[0] - fraction[j]*c_change
  let lower = -1.0
  let upper = -0.45
  let n = 0
  while n < 12
    let middle = (lower + upper)/2
    let well = inj - middle
    alter vy dc = well
    ac lin 1 0.9e9 0.9e9
    set ac = $curplot
    setplot $scratch
    let c_now = -imag({$ac}.vgate#branch)/omega
    destroy $ac
    if c_now > target
      let lower = middle
    else
      let upper = middle
    end
    let n = n + 1
  end
  let vgw = (lower + upper)/2
  if j = 0
    echo "vgw_half_change = $&vgw"
  else
    echo "vgw_ninety_change = $&vgw"
  end
  let j = j + 1
end
.endc
.end
