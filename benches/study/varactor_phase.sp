varactor phase step on a resistive source
vsource source 0 dc 0 ac 1
rlow source low 50
cgatelow low 0 2p
cvarlow low vylow 17.7f
cbypasslow vylow 0 1
rleaklow vylow 0 1g
rhigh source high 50
cgatehigh high 0 2p
cvarhigh high vyhigh 45.7f
cbypasshigh vyhigh 0 1
rleakhigh vyhigh 0 1g

.control
set num_threads=1
set rndseed=1
set curplot = new
set scratch = $curplot
let cgate = 2p
let driver_source = 50
let target = 3
let swing = 0.775
let slew_time = 1.4n
let supply_limit = 1.5m
* unit from varactor_unit.sp at tt
let unit_max = 45.0f
let unit_min = 17.7f
let unit_step = 28f
let frequencies = vector(2)
let frequencies[0] = 0.9e9
let frequencies[1] = 1.88e9

* one unit over source resistance
* the shift depends only on f*r, so a frequency sweep at fixed r stands in for an r sweep
alter cvarlow = unit_min
alter cvarhigh = unit_min + unit_step
alter rlow = 100
alter rhigh = 100
ac dec 200 1e7 1e11
set ac = $curplot
setplot $scratch
let shift = (ph({$ac}.low) - ph({$ac}.high))*180/pi
let unit_shift_best = vecmax(shift)
let peak = shift ge unit_shift_best
let peak_freq = vecmax(peak*real({$ac}.frequency))
destroy $ac
echo "unit_shift_best = $&unit_shift_best"
let k = 0
while k < 2
  let f = frequencies[k]
  let r_best = 100*peak_freq/f
  let sources = vector(2)
  let sources[0] = r_best
  let sources[1] = driver_source
  let j = 0
  while j < 2
    let r = sources[j]
    alter rlow = r
    alter rhigh = r
    ac lin 1 $&f $&f
    set ac = $curplot
    setplot $scratch
    let unit_shift = (ph({$ac}.low) - ph({$ac}.high))*180/pi
    destroy $ac
    echo "freq = $&f source_r = $&r unit_shift = $&unit_shift"
    let j = j + 1
  end
  let k = k + 1
end

* units for the target shift
let condition_freq = vector(3)
let condition_freq[0] = 0.9e9
let condition_freq[1] = 0.9e9
let condition_freq[2] = 1.88e9
* zero source resistance means the optimum for that size
let condition_source = vector(3)
let condition_source[0] = 0
let condition_source[1] = driver_source
let condition_source[2] = driver_source
let ratios = vector(3)
let ratios[0] = 0
let ratios[1] = 5
let ratios[2] = 2
let i = 0
while i < 3
  let f = condition_freq[i]
  let omega = 2*pi*f
  let m = 0
  while m < 3
    let ratio = ratios[m]
    let units_previous = 0
    let shift_previous = 0
    let units_current = 0
    let shift_current = 0
    let iteration = 0
    while iteration < 8
      if iteration = 0
        let units = 6
      end
      if iteration = 1
        let units = 12
      end
      if iteration > 1
        if abs(shift_current - shift_previous) > 1e-9
          let units = units_current + (target - shift_current)*(units_current - units_previous)/(shift_current - shift_previous)
        end
      end
      let cv_low = units*unit_min
      let cv_high = units*unit_max
      * 1 f bypass holds vy at ac ground
      let bypass = 1
      if ratio > 0
        let bypass = ratio*cv_high
      end
      let node_low = cgate + cv_low*bypass/(cv_low + bypass)
      let node_high = cgate + cv_high*bypass/(cv_high + bypass)
      let r = condition_source[i]
      if r = 0
        let r = 1/(omega*sqrt(node_low*node_high))
      end
      alter cvarlow = cv_low
      alter cvarhigh = cv_high
      alter cbypasslow = bypass
      alter cbypasshigh = bypass
      alter rlow = r
      alter rhigh = r
      ac lin 1 $&f $&f
      set ac = $curplot
      setplot $scratch
      let shift = (ph({$ac}.low) - ph({$ac}.high))*180/pi
      destroy $ac
      let units_previous = units_current
      let shift_previous = shift_current
      let units_current = units
      let shift_current = shift
      let iteration = iteration + 1
    end
    let change = units*(unit_max - unit_min)
    echo "freq = $&f source_r = $&r bypass_ratio = $&ratio"
    echo "units = $&units"
    echo "shift = $&shift_current"
    echo "change = $&change"
    echo "cv_max = $&cv_high"
    if ratio > 0
      let c_vy = cv_high + bypass
      let slew_current = c_vy*swing/slew_time
      echo "c_vy = $&c_vy"
      echo "slew_current = $&slew_current"
    end
    let m = m + 1
  end
  let i = i + 1
end

* shift the supply limit allows
let ratio = 5
let units = supply_limit*slew_time/swing/(unit_max*(1 + ratio))
echo "units_at_limit = $&units"
let i = 0
while i < 3
  let f = condition_freq[i]
  let omega = 2*pi*f
  let cv_low = units*unit_min
  let cv_high = units*unit_max
  let bypass = ratio*cv_high
  let node_low = cgate + cv_low*bypass/(cv_low + bypass)
  let node_high = cgate + cv_high*bypass/(cv_high + bypass)
  let r = condition_source[i]
  if r = 0
    let r = 1/(omega*sqrt(node_low*node_high))
  end
  alter cvarlow = cv_low
  alter cvarhigh = cv_high
  alter cbypasslow = bypass
  alter cbypasshigh = bypass
  alter rlow = r
  alter rhigh = r
  ac lin 1 $&f $&f
  set ac = $curplot
  setplot $scratch
  let shift = (ph({$ac}.low) - ph({$ac}.high))*180/pi
  destroy $ac
  echo "freq = $&f source_r = $&r shift_at_limit = $&shift"
  let i = i + 1
end
.endc
.end
