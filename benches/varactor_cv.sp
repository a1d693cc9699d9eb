varactor unit c-v at the phase injector carriers
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

vgate inj 0 dc 1.0 ac 1
vwell vy 0 dc 1.0
xunit vy inj vy vy sg13_hv_pmos w=10u l=1u ng=4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set rndseed=1
set curplot = new
set scratch = $curplot
let inj = 1.0
let carriers = vector(2)
let carriers[0] = 0.9e9
let carriers[1] = 1.88e9

* v_gw from -2.5 v to 0.5 v in 0.05 v steps
* a failed analysis leaves the previous c in place, so the generator rejects any output on stderr
let j = 0
while j < 2
  let f = carriers[j]
  let omega = 2*pi*f
  let k = 0
  while k < 61
    let vgw = -2.5 + 0.05*k
    let well = inj - vgw
    alter vwell dc = well
    ac lin 1 $&f $&f
    set ac = $curplot
    setplot $scratch
    let c = -imag({$ac}.vgate#branch)/omega
    destroy $ac
    echo "cv $&f $&vgw $&c"
    let k = k + 1
  end
  let j = j + 1
end
.endc
.end
