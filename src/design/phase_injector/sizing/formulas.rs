use std::f64::consts::{PI, SQRT_2};

use super::{finite, non_negative, positive, CvTable, Mos};
use crate::Error;

/// Series value of two capacitors.
pub fn series(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

fn degrees(radians: f64) -> f64 {
    radians * 180.0 / PI
}

// phase at INJ

/// Phase of a source resistance into a capacitance, atan(omega R C), in degrees.
pub fn phase_deg(frequency: f64, resistance: f64, capacitance: f64) -> Result<f64, Error> {
    let omega = 2.0 * PI * positive("frequency", frequency)?;
    Ok(degrees((omega * positive("resistance", resistance)? * positive("capacitance", capacitance)?).atan()))
}

/// Change of C above `base` that moves the phase by `target` degrees.
pub fn change_for_phase(frequency: f64, resistance: f64, base: f64, target: f64) -> Result<f64, Error> {
    let start = phase_deg(frequency, resistance, base)?;
    let target = positive("target phase", target)?;
    let end = start + target;
    if end >= 90.0 {
        return Err(Error::parameter(
            "target phase",
            target,
            format!(
                "the base of {:.3} pF already gives {:.2} degrees, and no capacitance reaches 90",
                base * 1e12,
                start
            ),
        ));
    }
    let omega_r = 2.0 * PI * frequency * resistance;
    Ok((end * PI / 180.0).tan() / omega_r - base)
}

/// Degrees bought by a change of C above `base`.
pub fn degrees_for_change(frequency: f64, resistance: f64, base: f64, change: f64) -> Result<f64, Error> {
    let change = non_negative("change of capacitance", change)?;
    Ok(phase_deg(frequency, resistance, base + change)? - phase_deg(frequency, resistance, base)?)
}

/// One corner and carrier of the varactor unit's C-V table.
#[derive(Clone, Copy, Debug)]
pub struct Varactor<'a> {
    pub table: &'a CvTable,
    pub corner: &'a str,
    pub carrier_ghz: f64,
}

impl Varactor<'_> {
    pub fn unit(&self, v_gw: f64) -> Result<f64, Error> {
        self.table.capacitance(self.corner, self.carrier_ghz, v_gw)
    }
}

/// V_GW at the states of the control window.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    /// no input
    pub quiescent: f64,
    /// A_hi / sqrt(10), the bottom of the top 10 dB
    pub lower: f64,
    /// A_hi
    pub upper: f64,
    /// overdrive, vy held by the clamp or Ml's limit
    pub clamp: f64,
}

/// The phase target and the drive around the varactor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PhaseTarget {
    pub frequency: f64,
    pub source_resistance: f64,
    pub gate_capacitance: f64,
    pub degrees: f64,
    /// Cbyp over CV,max
    pub bypass_ratio: f64,
    pub max_units: u32,
}

/// A unit count and what it buys. Capacitances in F, each seen at INJ with Cbyp in series.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct UnitCount {
    pub units: u32,
    pub degrees: f64,
    /// change of C at INJ needed for the target from the gate plus CV,min
    pub needed_change: f64,
    pub change_per_unit: f64,
    pub cv_min: f64,
    pub cv_max: f64,
    pub bypass: f64,
}

/// Phase bought by `units` varactor units over the top 10 dB of the input range.
pub fn degrees_for_units(
    varactor: Varactor,
    window: Window,
    target: PhaseTarget,
    units: u32,
) -> Result<UnitCount, Error> {
    if units == 0 {
        return Err(Error::parameter("units", units, "must be at least 1"));
    }
    positive("bypass ratio", target.bypass_ratio)?;
    positive("gate capacitance", target.gate_capacitance)?;

    // CV,min and CV,max over the whole window, which may turn back up at its end
    let (least, greatest) =
        varactor.table.extremes(varactor.corner, varactor.carrier_ghz, window.quiescent, window.clamp)?;
    let bypass_per_unit = target.bypass_ratio * greatest;
    let seen = |c: f64| series(c, bypass_per_unit);
    let change_per_unit = seen(varactor.unit(window.lower)?) - seen(varactor.unit(window.upper)?);
    if change_per_unit <= 0.0 {
        return Err(Error::parameter(
            "window",
            format!("{} V to {} V", window.lower, window.upper),
            "C must fall from the bottom to the top of the input range",
        ));
    }

    let n = units as f64;
    let base = target.gate_capacitance + n * seen(least);
    let change = n * change_per_unit;
    let degrees = degrees_for_change(target.frequency, target.source_resistance, base, change)?;
    let needed_change = change_for_phase(target.frequency, target.source_resistance, base, target.degrees)?;
    Ok(UnitCount {
        units,
        degrees,
        needed_change,
        change_per_unit,
        cv_min: n * seen(least),
        cv_max: n * greatest,
        bypass: n * bypass_per_unit,
    })
}

/// The least unit count that buys the target phase.
pub fn units_for_phase(varactor: Varactor, window: Window, target: PhaseTarget) -> Result<UnitCount, Error> {
    for units in 1..=target.max_units {
        let count = degrees_for_units(varactor, window, target, units)?;
        if count.degrees >= target.degrees {
            return Ok(count);
        }
    }
    Err(Error::parameter("degrees", target.degrees, format!("not reached with {} units", target.max_units)))
}

/// C(INJ) at the quiescent vy over C(INJ) at the clamp, Cbyp in series and the INJ wiring added.
pub fn port_ratio(varactor: Varactor, units: u32, bypass: f64, wiring: f64, window: Window) -> Result<f64, Error> {
    if units == 0 {
        return Err(Error::parameter("units", units, "must be at least 1"));
    }
    let bypass = positive("bypass", bypass)?;
    let wiring = non_negative("wiring", wiring)?;
    let at = |v_gw: f64| -> Result<f64, Error> { Ok(series(units as f64 * varactor.unit(v_gw)?, bypass) + wiring) };
    Ok(at(window.quiescent)? / at(window.clamp)?)
}

// envelope step delay

/// Which half cycle the amplitude step starts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Crossing {
    Conducting,
    Blocking,
}

/// First-order sections in cascade, unity gain each, advanced with the input linear over a step.
struct Cascade {
    decay: Vec<f64>,
    ramp: Vec<f64>,
    states: Vec<f64>,
}

impl Cascade {
    fn new(poles: &[f64], step: f64, start: f64) -> Cascade {
        let taus: Vec<f64> = poles.iter().map(|f| 1.0 / (2.0 * PI * f)).collect();
        Cascade {
            decay: taus.iter().map(|tau| (-step / tau).exp()).collect(),
            ramp: taus.iter().map(|tau| 1.0 - tau * (1.0 - (-step / tau).exp()) / step).collect(),
            states: vec![start; poles.len()],
        }
    }

    /// Advances one step with the input going from `u0` to `u1`; returns the output.
    fn advance(&mut self, mut u0: f64, mut u1: f64) -> f64 {
        for k in 0..self.states.len() {
            let before = self.states[k];
            let (e, r) = (self.decay[k], self.ramp[k]);
            let after = e * before + u0 * (1.0 - e) + (u1 - u0) * r;
            self.states[k] = after;
            u0 = before;
            u1 = after;
        }
        u1
    }
}

fn check_poles(poles: &[f64]) -> Result<f64, Error> {
    if poles.is_empty() || poles.len() > 2 {
        return Err(Error::parameter("poles", poles.len(), "one or two real poles"));
    }
    for pole in poles {
        positive("pole", *pole)?;
    }
    Ok(poles.iter().map(|f| 1.0 / (2.0 * PI * f)).fold(0.0, f64::max))
}

/// 50% delay of the plain unit step through the poles (Hz).
pub fn step_delay(poles: &[f64]) -> Result<f64, Error> {
    let slowest = check_poles(poles)?;
    let fastest = poles.iter().map(|f| 1.0 / (2.0 * PI * f)).fold(f64::INFINITY, f64::min);
    let step = fastest / 4000.0;
    let mut cascade = Cascade::new(poles, step, 0.0);
    let mut previous = 0.0;
    let limit = (60.0 * slowest / step) as usize;
    for k in 1..=limit {
        let output = cascade.advance(1.0, 1.0);
        if output >= 0.5 {
            return Ok(step * ((k - 1) as f64 + (0.5 - previous) / (output - previous)));
        }
        previous = output;
    }
    Err(Error::Input("the step never reaches half".to_string()))
}

/// 50% delay of an amplitude step of a half-wave rectified carrier through the poles (Hz), the
/// step falling on the zero crossing that starts the given half cycle. The 50% level lies
/// halfway between the settled averages, A/pi before and after, and the delay runs to its first
/// crossing in the direction of the step.
pub fn rectified_step_delay(poles: &[f64], carrier: f64, crossing: Crossing, from: f64, to: f64) -> Result<f64, Error> {
    let slowest = check_poles(poles)?;
    let carrier = positive("carrier", carrier)?;
    let from = non_negative("amplitude before the step", from)?;
    let to = non_negative("amplitude after the step", to)?;
    if from == to {
        return Err(Error::parameter("amplitude after the step", to, "must differ from the amplitude before"));
    }

    // 512 points a period put every zero crossing on the grid
    let period = 1.0 / carrier;
    let per_period = 512usize;
    let step = period / per_period as f64;
    let phase = match crossing {
        Crossing::Conducting => 0.0,
        Crossing::Blocking => PI,
    };
    let input = |k: i64, amplitude: f64| amplitude * (2.0 * PI * k as f64 / per_period as f64 + phase).sin().max(0.0);

    // settle on the old amplitude from its average, then step at k = 0
    let lead = ((40.0 * slowest / period).ceil() as i64).max(1) * per_period as i64;
    let mut cascade = Cascade::new(poles, step, from / PI);
    for k in -lead..0 {
        cascade.advance(input(k, from), input(k + 1, from));
    }

    let middle = (from + to) / (2.0 * PI);
    let rising = to > from;
    let mut previous = *cascade.states.last().unwrap_or(&0.0);
    let limit = ((80.0 * slowest + 4.0 * period) / step) as i64;
    for k in 0..limit {
        let output = cascade.advance(input(k, to), input(k + 1, to));
        let crossed = if rising { output >= middle } else { output <= middle };
        if crossed {
            return Ok(step * (k as f64 + (middle - previous) / (output - previous)));
        }
        previous = output;
    }
    Err(Error::Input("the output never crosses the 50% level".to_string()))
}

/// The four delays of a step between two amplitudes: rising and falling, each at both crossings.
pub fn step_delays(poles: &[f64], carrier: f64, low: f64, high: f64) -> Result<Vec<(String, f64)>, Error> {
    let mut delays = Vec::new();
    for (edge, from, to) in [("rising", low, high), ("falling", high, low)] {
        for (name, crossing) in [("conducting", Crossing::Conducting), ("blocking", Crossing::Blocking)] {
            delays
                .push((format!("{}, {} half", edge, name), rectified_step_delay(poles, carrier, crossing, from, to)?));
        }
    }
    Ok(delays)
}

/// The greatest of labelled values, the first of equals.
pub fn worst(values: &[(String, f64)]) -> Result<(String, f64), Error> {
    let mut best: Option<&(String, f64)> = None;
    for value in values {
        finite(&value.0, value.1)?;
        if best.is_none_or(|b| value.1 > b.1) {
            best = Some(value);
        }
    }
    best.cloned().ok_or_else(|| Error::Input("no values to choose the worst of".to_string()))
}

/// The least of labelled values, the first of equals.
pub fn least(values: &[(String, f64)]) -> Result<(String, f64), Error> {
    let negated: Vec<(String, f64)> = values.iter().map(|(name, value)| (name.clone(), -value)).collect();
    worst(&negated).map(|(name, value)| (name, -value))
}

// detector

/// f_d = 1 / (2 pi (CF + Cdb,M1 + C at n2) (RF + r_Ml)), every capacitance lumped at vx.
pub fn detector_pole(cf: f64, cdb_m1: f64, c_n2: f64, rf: f64, r_ml: f64) -> Result<f64, Error> {
    let c = positive("CF", cf)? + non_negative("Cdb,M1", cdb_m1)? + non_negative("C at n2", c_n2)?;
    let r = positive("RF", rf)? + non_negative("r_Ml", r_ml)?;
    Ok(1.0 / (2.0 * PI * r * c))
}

/// The same ladder by open-circuit time constants: C at n2 sees r_Ml alone.
pub fn detector_pole_ladder(cf: f64, cdb_m1: f64, c_n2: f64, rf: f64, r_ml: f64) -> Result<f64, Error> {
    let c_vx = positive("CF", cf)? + non_negative("Cdb,M1", cdb_m1)?;
    let r_ml = non_negative("r_Ml", r_ml)?;
    let tau = c_vx * (positive("RF", rf)? + r_ml) + non_negative("C at n2", c_n2)? * r_ml;
    Ok(1.0 / (2.0 * PI * tau))
}

/// -3 dB frequency of two real poles.
pub fn two_pole_bandwidth(f1: f64, f2: f64) -> Result<f64, Error> {
    let (a, b) = (positive("f1", f1)?.powi(2), positive("f2", f2)?.powi(2));
    Ok(((((a + b).powi(2) + 4.0 * a * b).sqrt() - (a + b)) / 2.0).sqrt())
}

/// Average and fundamental amplitude of the detector current when the gate swings by
/// `amplitude` around the quiescent V_SG. Ml bounds the average only: CF and M1's drain hold the
/// carrier's peaks, so vx rises and M1 leaves saturation once the average reaches `limit`.
pub fn detector_current(mos: &Mos, w_um: f64, quiescent: f64, amplitude: f64, limit: f64) -> Result<(f64, f64), Error> {
    let quiescent = positive("quiescent current", quiescent)?;
    let amplitude = non_negative("amplitude", amplitude)?;
    let limit = positive("limit", limit)?;
    let vsg = mos.vgs(quiescent, w_um, 0.0)?;
    let points = 720;
    let (mut average, mut fundamental) = (0.0, 0.0);
    for k in 0..points {
        let theta = 2.0 * PI * (k as f64 + 0.5) / points as f64;
        let current = device_current(mos, w_um, vsg + amplitude * theta.sin())?;
        average += current / points as f64;
        fundamental += 2.0 * current * theta.sin() / points as f64;
    }
    Ok((average.min(limit), fundamental))
}

/// Drain current at a gate voltage, inverted from the table; exponential below its first
/// point and square law above its last.
pub fn device_current(mos: &Mos, w_um: f64, vgs: f64) -> Result<f64, Error> {
    let vgs = finite("vgs", vgs)?;
    let squares = positive("width", w_um)? / mos.l_um;
    let (currents, points) = mos.curve(0.0)?;
    let first = points[0];
    if vgs <= first.vgs {
        return Ok(currents[0] * squares * (first.gm_id * (vgs - first.vgs)).exp());
    }
    for k in 1..currents.len() {
        if vgs <= points[k].vgs {
            let share = (vgs - points[k - 1].vgs) / (points[k].vgs - points[k - 1].vgs);
            let log = currents[k - 1].ln() + share * (currents[k].ln() - currents[k - 1].ln());
            return Ok(log.exp() * squares);
        }
    }
    let last = points[points.len() - 1];
    let top = currents[currents.len() - 1] * squares;
    let vov = 2.0 / last.gm_id;
    Ok(top * ((vgs - last.vgs + vov) / vov).powi(2))
}

// quiescent point

/// vy_q = V_ref (1 + RT/Rq) - RT I_m, with every quiescent current into m.
pub fn quiescent_output(v_ref: f64, rt: f64, rq: f64, currents_into_m: &[f64]) -> Result<f64, Error> {
    let v_ref = positive("V_ref", v_ref)?;
    let (rt, rq) = (positive("RT", rt)?, positive("Rq", rq)?);
    let mut total = 0.0;
    for current in currents_into_m {
        total += finite("current into m", *current)?;
    }
    Ok(v_ref * (1.0 + rt / rq) - rt * total)
}

/// Mismatch of one device: threshold sigma (V), relative current-factor sigma, and gm/Id (1/V).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Matched {
    pub sigma_vt: f64,
    pub sigma_beta: f64,
    pub gm_id: f64,
}

impl Matched {
    fn input_variance(&self) -> f64 {
        self.sigma_vt.powi(2) + (self.sigma_beta / self.gm_id).powi(2)
    }

    fn current_variance(&self) -> f64 {
        (self.gm_id * self.sigma_vt).powi(2) + self.sigma_beta.powi(2)
    }

    fn check(&self) -> Result<(), Error> {
        non_negative("sigma_vt", self.sigma_vt)?;
        non_negative("sigma_beta", self.sigma_beta)?;
        positive("gm/Id", self.gm_id)?;
        Ok(())
    }
}

/// Input offset sigma of a pair with a mirror load: both pair devices, and both load devices
/// referred to the input through gm_load / gm_pair.
pub fn pair_offset_sigma(pair: Matched, load: Matched, gm_ratio: f64) -> Result<f64, Error> {
    pair.check()?;
    load.check()?;
    let gm_ratio = non_negative("gm ratio", gm_ratio)?;
    Ok((2.0 * pair.input_variance() + 2.0 * gm_ratio.powi(2) * load.input_variance()).sqrt())
}

/// Current sigma at the output of a mirror of `current`.
pub fn mirror_sigma(current: f64, reference: Matched, output: Matched) -> Result<f64, Error> {
    reference.check()?;
    output.check()?;
    Ok(non_negative("current", current)? * (reference.current_variance() + output.current_variance()).sqrt())
}

/// Sigma of vy_q: the offset times the noise gain 1 + RT/Rq and RT times the current sigmas,
/// root-sum-square.
pub fn quiescent_sigma(offset: f64, rt: f64, rq: f64, current_sigmas: &[f64]) -> Result<f64, Error> {
    let offset = non_negative("offset sigma", offset)?;
    let (rt, rq) = (positive("RT", rt)?, positive("Rq", rq)?);
    let mut variance = (offset * (1.0 + rt / rq)).powi(2);
    for sigma in current_sigmas {
        variance += (rt * non_negative("current sigma", *sigma)?).powi(2);
    }
    Ok(variance.sqrt())
}

// shaper loop

#[derive(Clone, Copy, Debug, PartialEq)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }

    fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }

    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }

    fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
}

/// The two-stage Miller shaper around its feedback pair RT, Rq. Cc_eff holds Cc and the output
/// devices' gate-drain capacitance, C1 everything on the first stage's output g2, C_vy
/// everything on vy, C_m everything on m.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shaper {
    pub gm1: f64,
    pub cc: f64,
    pub rz: f64,
    pub cc_eff: f64,
    pub gm_out: f64,
    pub c1: f64,
    pub c_vy: f64,
    pub rt: f64,
    pub rq: f64,
    pub c_m: f64,
}

/// Loop figures; the zero is negative when it lies in the right half plane. The output pole is
/// given as gm_out / C_vy and with C1, gm_out Cc_eff / (C1 C_vy + Cc_eff (C1 + C_vy)); the
/// crossover and the phase margin use the second.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopFigures {
    pub beta: f64,
    pub unity_hz: f64,
    pub output_pole_hz: f64,
    pub output_pole_c1_hz: f64,
    pub m_pole_hz: f64,
    pub zero_hz: f64,
    pub crossover_hz: f64,
    pub phase_margin_deg: f64,
}

impl Shaper {
    fn check(&self) -> Result<(), Error> {
        for (name, value) in [
            ("gm1", self.gm1),
            ("Cc", self.cc),
            ("Cc_eff", self.cc_eff),
            ("gm_out", self.gm_out),
            ("C_vy", self.c_vy),
            ("RT", self.rt),
            ("Rq", self.rq),
        ] {
            positive(name, value)?;
        }
        non_negative("Rz", self.rz)?;
        non_negative("C_m", self.c_m)?;
        non_negative("C1", self.c1)?;
        if self.cc_eff < self.cc {
            return Err(Error::parameter("Cc_eff", self.cc_eff, "must hold Cc"));
        }
        Ok(())
    }

    pub fn beta(&self) -> f64 {
        self.rq / (self.rq + self.rt)
    }

    /// Output pole with the first stage's node, rad/s.
    fn output_pole(&self) -> f64 {
        self.gm_out * self.cc_eff / (self.c1 * self.c_vy + self.cc_eff * (self.c1 + self.c_vy))
    }

    /// Open-loop gain of the amplifier alone, vy over the differential input, as an integrator
    /// with the output pole and the nulling zero.
    fn amplifier(&self, frequency: f64) -> Complex {
        let omega = 2.0 * PI * frequency;
        let integrator = Complex::new(0.0, -self.gm1 / (self.cc_eff * omega));
        let zero = Complex::new(1.0, omega * self.cc * (self.rz - 1.0 / self.gm_out));
        let pole = Complex::new(1.0, omega / self.output_pole());
        integrator.mul(zero).div(pole)
    }

    /// Closed-loop vy per ampere into m, normalised to -RT at DC. The node m carries Rq, RT
    /// and C_m, and the amplifier drives vy.
    fn transfer(&self, frequency: f64) -> Complex {
        let omega = 2.0 * PI * frequency;
        let a = self.amplifier(frequency);
        let y_m = Complex::new(1.0 / self.rq + 1.0 / self.rt, omega * self.c_m);
        let z = a.div(y_m.add(a.mul(Complex::new(1.0 / self.rt, 0.0))));
        Complex::new(z.re / self.rt, z.im / self.rt)
    }

    /// |vy| per ampere into m at `frequency`, ohm.
    pub fn transimpedance(&self, frequency: f64) -> Result<f64, Error> {
        self.check()?;
        Ok(self.transfer(positive("frequency", frequency)?).abs() * self.rt)
    }

    pub fn loop_figures(&self) -> Result<LoopFigures, Error> {
        self.check()?;
        let beta = self.beta();
        let unity = beta * self.gm1 / (2.0 * PI * self.cc_eff);
        let output_pole = self.output_pole() / (2.0 * PI);
        let r_m = self.rt * self.rq / (self.rt + self.rq);
        let m_pole = if self.c_m > 0.0 { 1.0 / (2.0 * PI * r_m * self.c_m) } else { f64::INFINITY };
        let lever = self.cc * (self.rz - 1.0 / self.gm_out);
        let zero = if lever == 0.0 { f64::INFINITY } else { 1.0 / (2.0 * PI * lever) };

        let gain = |f: f64| {
            let phase_term = |pole: f64| (1.0 + (f / pole).powi(2)).sqrt();
            unity / f * phase_term(zero) / (phase_term(output_pole) * phase_term(m_pole))
        };
        let crossover = bisect_down(gain, 1.0, unity * 1e3, 1.0)?;
        let phase = -90.0 - degrees((crossover / output_pole).atan()) - degrees((crossover / m_pole).atan())
            + degrees((crossover / zero).atan());
        Ok(LoopFigures {
            beta,
            unity_hz: unity,
            output_pole_hz: self.gm_out / (2.0 * PI * self.c_vy),
            output_pole_c1_hz: output_pole,
            m_pole_hz: m_pole,
            zero_hz: zero,
            crossover_hz: crossover,
            phase_margin_deg: 180.0 + phase,
        })
    }

    /// Largest closed-loop transimpedance over RT, scanned from 1 kHz to 100 GHz.
    pub fn peaking(&self) -> Result<f64, Error> {
        self.check()?;
        let mut peak: f64 = 1.0;
        for k in 0..=800 {
            let frequency = 1e3 * 10f64.powf(k as f64 / 100.0);
            peak = peak.max(self.transfer(frequency).abs());
        }
        Ok(peak)
    }

    /// -3 dB frequency of the closed loop alone.
    pub fn bandwidth(&self) -> Result<f64, Error> {
        self.check()?;
        bisect_down(|f| self.transfer(f).abs(), 1.0, 1e13, 1.0 / SQRT_2)
    }
}

/// -3 dB frequency of the detector pole followed by the closed shaper loop.
pub fn envelope_bandwidth(detector_pole: f64, shaper: &Shaper) -> Result<f64, Error> {
    let pole = positive("detector pole", detector_pole)?;
    shaper.check()?;
    let magnitude = |f: f64| shaper.transfer(f).abs() / (1.0 + (f / pole).powi(2)).sqrt();
    bisect_down(magnitude, 1.0, 1e13, 1.0 / SQRT_2)
}

/// First frequency on a log scan from `low` to `high` where `magnitude` falls through `level`,
/// refined by bisection.
fn bisect_down(magnitude: impl Fn(f64) -> f64, low: f64, high: f64, level: f64) -> Result<f64, Error> {
    let steps = 2000;
    let ratio = (high / low).powf(1.0 / steps as f64);
    let mut a = low;
    if magnitude(a) < level {
        return Err(Error::Input(format!("the response starts below {} at {} Hz", level, low)));
    }
    for _ in 0..steps {
        let b = a * ratio;
        if magnitude(b) < level {
            let (mut lo, mut hi) = (a, b);
            for _ in 0..100 {
                let mid = (lo * hi).sqrt();
                if magnitude(mid) >= level {
                    lo = mid;
                } else {
                    hi = mid;
                }
            }
            return Ok((lo * hi).sqrt());
        }
        a = b;
    }
    Err(Error::Input(format!("the response stays above {} up to {} Hz", level, high)))
}

// slew

/// Slew of vy on each edge and the time to move half the swing.
#[derive(Clone, Debug, PartialEq)]
pub struct Slew {
    pub falling_rate: f64,
    pub rising_rate: f64,
    pub falling_limit: String,
    pub rising_limit: String,
    pub falling_half_time: f64,
    pub rising_half_time: f64,
}

/// Each edge moves at I_tail / Cc_eff unless the output device can not feed C_vy that fast;
/// `falling_current` is what M2 can sink and `rising_current` what M3 can source.
pub fn slew(
    i_tail: f64,
    cc_eff: f64,
    c_vy: f64,
    falling_current: f64,
    rising_current: f64,
    swing: f64,
) -> Result<Slew, Error> {
    let tail_rate = positive("I_tail", i_tail)? / positive("Cc_eff", cc_eff)?;
    let c_vy = positive("C_vy", c_vy)?;
    let swing = positive("swing", swing)?;
    let edge = |current: f64, device: &str| -> Result<(String, f64), Error> {
        let output_rate = positive(&format!("{} current", device), current)? / c_vy;
        let choices = [("the tail into Cc_eff".to_string(), tail_rate), (format!("{} into C_vy", device), output_rate)];
        least(&choices)
    };
    let (falling_limit, falling_rate) = edge(falling_current, "M2")?;
    let (rising_limit, rising_rate) = edge(rising_current, "M3")?;
    Ok(Slew {
        falling_rate,
        rising_rate,
        falling_limit,
        rising_limit,
        falling_half_time: swing / 2.0 / falling_rate,
        rising_half_time: swing / 2.0 / rising_rate,
    })
}

/// Square-law current of a device biased at `quiescent` when its gate moves `step` further on.
pub fn square_law_peak(mos: &Mos, w_um: f64, quiescent: f64, step: f64) -> Result<f64, Error> {
    let quiescent = positive("quiescent current", quiescent)?;
    let step = non_negative("gate step", step)?;
    let factor = mos.current_factor(0.0)? * positive("width", w_um)? / mos.l_um;
    let overdrive = (2.0 * quiescent / factor).sqrt();
    Ok(factor / 2.0 * (overdrive + step).powi(2))
}

// supply, ripple, well, settling, area

/// Sum of the branch currents drawn from VDD.
pub fn supply(branches: &[(String, f64)]) -> Result<f64, Error> {
    let mut total = 0.0;
    for (name, current) in branches {
        total += non_negative(name, *current)?;
    }
    Ok(total)
}

/// Peak carrier ripple on vy: the detector current's fundamental through the detector pole
/// and the closed loop, the loop's output pole set by C_vy at the carrier.
pub fn carrier_ripple(fundamental: f64, carrier: f64, detector_pole: f64, shaper: &Shaper) -> Result<f64, Error> {
    let fundamental = non_negative("fundamental", fundamental)?;
    let carrier = positive("carrier", carrier)?;
    let pole = positive("detector pole", detector_pole)?;
    let through_rc = fundamental / (1.0 + (carrier / pole).powi(2)).sqrt();
    Ok(through_rc * shaper.transimpedance(carrier)?)
}

/// Estimate of the varactor well capacitance, 50 fF to 70 fF per 200 fF of CV.
pub fn well_estimate(cv_max: f64) -> Result<(f64, f64), Error> {
    let cv_max = positive("CV,max", cv_max)?;
    Ok((cv_max * 50.0 / 200.0, cv_max * 70.0 / 200.0))
}

/// Time for a node of time constant `tau` to come within `bound` of its end after a step.
pub fn settling_time(tau: f64, step: f64, bound: f64) -> Result<f64, Error> {
    let tau = positive("time constant", tau)?;
    let step = finite("step", step)?.abs();
    let bound = positive("bound", bound)?;
    Ok(if step <= bound { 0.0 } else { tau * (step / bound).ln() })
}

/// Block area from its primitives' areas (um2) and a ring and routing overhead factor.
pub fn area(primitives: &[(String, f64)], overhead: f64) -> Result<f64, Error> {
    if overhead.is_nan() || overhead < 1.0 {
        return Err(Error::parameter("overhead", overhead, "must be 1 or more"));
    }
    if primitives.is_empty() {
        return Err(Error::Input("no primitive areas to add".to_string()));
    }
    let mut total = 0.0;
    for (name, value) in primitives {
        total += positive(name, *value)?;
    }
    Ok(total * overhead)
}

/// Least-squares power law of `changes` against `amplitudes`, in dB against dB: the exponent and
/// the largest absolute residual (dB).
pub fn power_law_fit(amplitudes: &[f64], changes: &[f64]) -> Result<(f64, f64), Error> {
    if amplitudes.len() != changes.len() || amplitudes.len() < 3 {
        return Err(Error::Input(format!(
            "a power law needs three or more amplitude and change pairs, not {} and {}",
            amplitudes.len(),
            changes.len()
        )));
    }
    let mut points = Vec::new();
    for (amplitude, change) in amplitudes.iter().zip(changes) {
        let x = 20.0 * positive("amplitude", *amplitude)?.log10();
        let y = 20.0 * positive("change", change.abs())?.log10();
        points.push((x, y));
    }

    let n = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / n;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    if sxx == 0.0 {
        return Err(Error::Input("the amplitudes of a power law must differ".to_string()));
    }
    let exponent = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum::<f64>() / sxx;
    let deviation = points.iter().map(|p| (p.1 - mean_y - exponent * (p.0 - mean_x)).abs()).fold(0.0, f64::max);
    Ok((exponent, deviation))
}

#[cfg(test)]
mod tests {
    use super::super::device_table::tests::small_table;
    use super::super::{DeviceTable, MosKind};
    use super::*;
    use std::f64::consts::LN_2;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    fn staircase() -> Vec<f64> {
        (0..11).map(|k| 0.04 * 10f64.powf(2.05 * k as f64 / 20.0)).collect()
    }

    #[test]
    fn an_exact_power_law_has_no_residual() {
        let amplitudes = staircase();
        let changes: Vec<f64> = amplitudes.iter().map(|a| -3.0 * a.powf(1.7)).collect();
        let (exponent, deviation) = power_law_fit(&amplitudes, &changes).unwrap();
        assert!(close(exponent, 1.7, 1e-9));
        assert!(deviation < 1e-9);
    }

    #[test]
    fn a_kink_of_the_top_three_levels_leaves_27_55_of_it() {
        // a step of h on the top three of eleven points x = 0..10: the fitted line's residual at
        // x = 7 is h (1 - 3/11 - (7 - 5) 27/110) = 27 h / 55
        let amplitudes = staircase();
        for (kink, order) in [(1.5, 1.0), (1.5, -1.0)] {
            let changes: Vec<f64> = amplitudes
                .iter()
                .enumerate()
                .map(|(k, a)| a * a * if k >= 8 { 10f64.powf(order * kink / 20.0) } else { 1.0 })
                .collect();
            let (_, deviation) = power_law_fit(&amplitudes, &changes).unwrap();
            assert!(close(deviation, 27.0 * kink / 55.0, 1e-9), "{} {}", order, deviation);
        }
    }

    #[test]
    fn a_power_law_needs_three_positive_points() {
        assert!(power_law_fit(&[0.1, 0.2], &[1.0, 2.0]).is_err());
        assert!(power_law_fit(&[0.1, 0.2, 0.3], &[1.0, 2.0]).is_err());
        assert!(power_law_fit(&[0.1, 0.2, 0.3], &[1.0, 0.0, 2.0]).is_err());
        assert!(power_law_fit(&[0.1, 0.1, 0.1], &[1.0, 2.0, 3.0]).is_err());
    }

    fn cv(rows: &[(f64, f64)]) -> CvTable {
        let mut text = String::from("corner,carrier_ghz,v_gw,c_ff\n");
        for carrier in ["0.9", "1.88"] {
            for (v, c) in rows {
                text += &format!("tt,{},{},{}\n", carrier, v, c);
            }
        }
        CvTable::parse(&text, "cv.csv").unwrap()
    }

    // phase

    #[test]
    fn phase_of_a_source_into_a_capacitance() {
        // omega R C = 2 pi 1.88 GHz 50 ohm 2 pF = 1.18124, atan 49.75 degrees
        let phase = phase_deg(1.88e9, 50.0, 2e-12).unwrap();
        assert!(close(phase, 49.7495, 1e-4), "{}", phase);

        // 3 degrees on from 2 pF: tan(52.7498 deg) / (2 pi 1.88e9 50) - 2 pF = 0.22657 pF
        let change = change_for_phase(1.88e9, 50.0, 2e-12, 3.0).unwrap();
        assert!(close(change, 0.22657e-12, 1e-4), "{}", change);
        assert!(close(degrees_for_change(1.88e9, 50.0, 2e-12, change).unwrap(), 3.0, 1e-9));

        let text = change_for_phase(1.88e9, 50.0, 2e-12, 41.0).unwrap_err().to_string();
        assert!(text.contains("target phase = 41"), "{}", text);
        assert!(phase_deg(1.88e9, 0.0, 2e-12).is_err());
        assert!(degrees_for_change(1.88e9, 50.0, 2e-12, -1e-15).is_err());
    }

    fn window() -> Window {
        Window { quiescent: -2.0, lower: -1.0, upper: -0.5, clamp: -0.25 }
    }

    fn target(degrees: f64) -> PhaseTarget {
        PhaseTarget {
            frequency: 1.88e9,
            source_resistance: 50.0,
            gate_capacitance: 2e-12,
            degrees,
            bypass_ratio: 5.0,
            max_units: 100,
        }
    }

    #[test]
    fn phase_target_just_short_of_and_past_ninety_degrees() {
        let start = phase_deg(1.88e9, 50.0, 2e-12).unwrap();

        assert!(change_for_phase(1.88e9, 50.0, 2e-12, 90.0 - start - 1e-6).is_ok());
        assert!(change_for_phase(1.88e9, 50.0, 2e-12, 90.0 - start + 1e-6).is_err());
    }

    #[test]
    fn units_by_hand() {
        // 40 fF at -1 V, 20 fF from -0.5 V, Cbyp 5 x 40 fF per unit in series
        let table = cv(&[(-2.0, 40.0), (-1.0, 40.0), (-0.5, 20.0), (0.0, 20.0)]);
        let varactor = Varactor { table: &table, corner: "tt", carrier_ghz: 1.88 };

        let count = degrees_for_units(varactor, window(), target(3.0), 10).unwrap();

        let high = 40.0 * 200.0 / 240.0;
        let low = 20.0 * 200.0 / 220.0;
        assert!(close(count.change_per_unit, (high - low) * 1e-15, 1e-9));
        assert!(close(count.cv_min, 10.0 * low * 1e-15, 1e-9));
        assert!(close(count.bypass, 2e-12, 1e-9));
        let base = 2e-12 + 10.0 * low * 1e-15;
        let by_hand = phase_deg(1.88e9, 50.0, base + 10.0 * (high - low) * 1e-15).unwrap()
            - phase_deg(1.88e9, 50.0, base).unwrap();
        assert!(close(count.degrees, by_hand, 1e-12));
    }

    #[test]
    fn unit_count_just_past_an_integer() {
        let table = cv(&[(-2.0, 40.0), (-1.0, 40.0), (-0.5, 20.0), (0.0, 20.0)]);
        let varactor = Varactor { table: &table, corner: "tt", carrier_ghz: 1.88 };
        let exactly = degrees_for_units(varactor, window(), target(3.0), 12).unwrap().degrees;

        let at = units_for_phase(varactor, window(), target(exactly)).unwrap();
        let past = units_for_phase(varactor, window(), target(exactly * (1.0 + 1e-9))).unwrap();
        let short = units_for_phase(varactor, window(), target(exactly * (1.0 - 1e-9))).unwrap();

        assert_eq!((short.units, at.units, past.units), (12, 12, 13));
        assert!(past.needed_change > 12.0 * past.change_per_unit);
    }

    #[test]
    fn unit_count_at_and_just_below_the_largest_count() {
        let table = cv(&[(-2.0, 40.0), (-1.0, 40.0), (-0.5, 20.0), (0.0, 20.0)]);
        let varactor = Varactor { table: &table, corner: "tt", carrier_ghz: 1.88 };
        let needed = units_for_phase(varactor, window(), target(3.0)).unwrap().units;

        let at = PhaseTarget { max_units: needed, ..target(3.0) };
        let below = PhaseTarget { max_units: needed - 1, ..target(3.0) };

        assert_eq!(units_for_phase(varactor, window(), at).unwrap().units, needed);
        assert!(units_for_phase(varactor, window(), below).is_err());
    }

    #[test]
    fn unit_count_refusals() {
        let table = cv(&[(-2.0, 40.0), (-1.0, 40.0), (-0.5, 20.0), (0.0, 20.0)]);
        let varactor = Varactor { table: &table, corner: "tt", carrier_ghz: 1.88 };

        let mut few = target(3.0);
        few.max_units = 2;
        assert!(units_for_phase(varactor, window(), few).unwrap_err().to_string().contains("not reached with 2 units"));
        assert!(degrees_for_units(varactor, window(), target(3.0), 0).is_err());
        let backwards = Window { lower: -0.5, upper: -1.0, ..window() };
        assert!(degrees_for_units(varactor, backwards, target(3.0), 4).unwrap_err().to_string().contains("must fall"));
        let outside = Window { clamp: 0.25, ..window() };
        assert!(degrees_for_units(varactor, outside, target(3.0), 4).is_err());
    }

    #[test]
    fn cv_min_is_the_least_inside_the_window() {
        // the curve turns back up at its end, so CV,min lies inside the window
        let table = cv(&[(-2.0, 40.0), (-1.0, 40.0), (-0.5, 15.0), (0.0, 25.0)]);
        let varactor = Varactor { table: &table, corner: "tt", carrier_ghz: 1.88 };
        let reversed = Window { quiescent: -0.25, clamp: -2.0, ..window() };

        let count = degrees_for_units(varactor, window(), target(3.0), 1).unwrap();
        let other = degrees_for_units(varactor, reversed, target(3.0), 1).unwrap();

        assert!(close(count.cv_min, series(15e-15, 200e-15), 1e-9), "{}", count.cv_min);
        assert_eq!(count, other);
    }

    #[test]
    fn port_ratio_by_hand() {
        let table = cv(&[(-2.0, 40.0), (-1.0, 40.0), (-0.5, 20.0), (0.0, 20.0)]);
        let varactor = Varactor { table: &table, corner: "tt", carrier_ghz: 1.88 };

        // 6 units: 240 fF and 120 fF, each in series with 1.2 pF, 10 fF of wiring
        let ratio = port_ratio(varactor, 6, 1.2e-12, 10e-15, window()).unwrap();

        let high = 240.0 * 1200.0 / 1440.0 + 10.0;
        let low = 120.0 * 1200.0 / 1320.0 + 10.0;
        assert!(close(ratio, high / low, 1e-9), "{}", ratio);
        assert!(port_ratio(varactor, 6, 0.0, 0.0, window()).is_err());
        assert!(port_ratio(varactor, 0, 1e-12, 0.0, window()).is_err());
    }

    // step delay

    #[test]
    fn plain_step_delays() {
        // 150 MHz and 100 MHz: 2.21 ns
        let delay = step_delay(&[150e6, 100e6]).unwrap();
        assert!(close(delay, 2.21e-9, 2e-3), "{}", delay);
        assert!(close(step_delay(&[100e6, 150e6]).unwrap(), delay, 1e-6));

        // one pole: ln 2 tau
        let tau = 1.0 / (2.0 * PI * 100e6);
        assert!(close(step_delay(&[100e6]).unwrap(), LN_2 * tau, 1e-5));
        assert!(step_delay(&[]).is_err());
        assert!(step_delay(&[1e6, 2e6, 3e6]).is_err());
        assert!(step_delay(&[0.0]).is_err());
    }

    #[test]
    fn rectified_step_approaches_the_plain_step_at_a_fast_carrier() {
        let plain = step_delay(&[150e6, 100e6]).unwrap();
        for crossing in [Crossing::Conducting, Crossing::Blocking] {
            let rising = rectified_step_delay(&[150e6, 100e6], 100e9, crossing, 0.1, 1.0).unwrap();
            let falling = rectified_step_delay(&[150e6, 100e6], 100e9, crossing, 1.0, 0.1).unwrap();
            assert!(close(rising, plain, 3e-3), "{:?} {}", crossing, rising);
            assert!(close(falling, plain, 3e-3), "{:?} {}", crossing, falling);
        }
        let tau = 1.0 / (2.0 * PI * 100e6);
        let single = rectified_step_delay(&[100e6], 100e9, Crossing::Conducting, 0.0, 1.0).unwrap();
        assert!(close(single, LN_2 * tau, 3e-3), "{}", single);
    }

    #[test]
    fn rectified_step_at_the_carrier() {
        // a conducting half first pushes the output up early, a blocking half holds it back
        let conducting = rectified_step_delay(&[150e6, 100e6], 0.9e9, Crossing::Conducting, 0.0, 1.0).unwrap();
        let blocking = rectified_step_delay(&[150e6, 100e6], 0.9e9, Crossing::Blocking, 0.0, 1.0).unwrap();
        let plain = step_delay(&[150e6, 100e6]).unwrap();

        assert!(conducting < plain && plain < blocking, "{} {} {}", conducting, plain, blocking);
        // the blocking half delays the current by a half period at most
        assert!(blocking - conducting < 0.5 / 0.9e9, "{} {}", conducting, blocking);

        let delays = step_delays(&[150e6, 100e6], 0.9e9, 0.1, 1.0).unwrap();
        assert_eq!(delays.len(), 4);
        let (name, value) = worst(&delays).unwrap();
        assert!(delays.iter().all(|(_, d)| *d <= value));
        assert!(name.contains("blocking"), "{}", name);

        assert!(rectified_step_delay(&[150e6], 0.9e9, Crossing::Blocking, 1.0, 1.0).is_err());
        assert!(rectified_step_delay(&[150e6], 0.0, Crossing::Blocking, 0.0, 1.0).is_err());
        assert!(rectified_step_delay(&[150e6], 0.9e9, Crossing::Blocking, -1.0, 1.0).is_err());
    }

    #[test]
    fn worst_and_least_in_both_orders() {
        let a = vec![("a".to_string(), 1.0), ("b".to_string(), 2.0)];
        let b = vec![("b".to_string(), 2.0), ("a".to_string(), 1.0)];

        assert_eq!(worst(&a).unwrap(), ("b".to_string(), 2.0));
        assert_eq!(worst(&b).unwrap(), ("b".to_string(), 2.0));
        assert_eq!(least(&a).unwrap(), ("a".to_string(), 1.0));
        assert_eq!(least(&b).unwrap(), ("a".to_string(), 1.0));
        assert!(worst(&[]).is_err());
        assert!(worst(&[("nan".to_string(), f64::NAN)]).is_err());
    }

    // detector

    #[test]
    fn detector_pole_by_hand() {
        // (50 + 5 + 45) fF into (3 k + 400) ohm: 1 / (2 pi 340 ps) = 468.1 MHz
        let pole = detector_pole(50e-15, 5e-15, 45e-15, 3e3, 400.0).unwrap();
        assert!(close(pole, 468.10e6, 1e-4), "{}", pole);

        // the ladder: 55 fF into 3.4 k plus 45 fF into 400 ohm, 205 ps, 776.4 MHz
        let ladder = detector_pole_ladder(50e-15, 5e-15, 45e-15, 3e3, 400.0).unwrap();
        assert!(close(ladder, 776.37e6, 1e-4), "{}", ladder);

        assert!(detector_pole(0.0, 5e-15, 45e-15, 3e3, 400.0).is_err());
        assert!(detector_pole(50e-15, -1e-15, 45e-15, 3e3, 400.0).is_err());
    }

    #[test]
    fn two_pole_bandwidth_by_hand() {
        // equal poles: f sqrt(sqrt(2) - 1)
        assert!(close(two_pole_bandwidth(100e6, 100e6).unwrap(), 100e6 * (SQRT_2 - 1.0).sqrt(), 1e-12));
        // a far second pole leaves the first
        assert!(close(two_pole_bandwidth(100e6, 1e12).unwrap(), 100e6, 1e-6));
        assert_eq!(two_pole_bandwidth(50e6, 80e6).unwrap(), two_pole_bandwidth(80e6, 50e6).unwrap());
    }

    fn small_nmos() -> Mos {
        let table = DeviceTable::parse(&small_table(), "devices.csv").unwrap();
        table.mos("tt", MosKind::HvNmos, 0.5).unwrap()
    }

    #[test]
    fn device_current_inverts_the_table() {
        let nmos = small_nmos();

        // 10 um at 0.5 um: 1 uA per square at 0.7 V is 20 uA, 10 uA per square at 1.0 V is 200 uA
        assert!(close(device_current(&nmos, 10.0, 0.7).unwrap(), 20e-6, 1e-9));
        assert!(close(device_current(&nmos, 10.0, 1.0).unwrap(), 200e-6, 1e-9));
        // halfway in voltage is halfway in log current
        assert!(close(device_current(&nmos, 10.0, 0.85).unwrap(), 20e-6 * 10f64.sqrt(), 1e-9));
        // 0.1 V below the first point at gm/Id 20: e^-2
        assert!(close(device_current(&nmos, 10.0, 0.6).unwrap(), 20e-6 * (-2.0f64).exp(), 1e-9));
        // above the last point: square law with an overdrive of 2 / (gm/Id) = 0.2 V, so 0.1 V more is 2.25 times
        assert!(close(device_current(&nmos, 10.0, 1.1).unwrap(), 200e-6 * 2.25, 1e-9));
    }

    #[test]
    fn detector_current_by_hand() {
        let nmos = small_nmos();

        // no swing: the quiescent current and no fundamental
        let (average, fundamental) = detector_current(&nmos, 10.0, 20e-6, 0.0, 1.0).unwrap();
        assert!(close(average, 20e-6, 1e-9) && fundamental.abs() < 1e-15);

        // a small swing between table points: fundamental gm a, the table's slope there being
        // ln(10) / 0.3 V per volt
        let middle = 20e-6 * 10f64.sqrt();
        let (_, fundamental) = detector_current(&nmos, 10.0, middle, 1e-4, 1.0).unwrap();
        assert!(close(fundamental, 10f64.ln() / 0.3 * middle * 1e-4, 1e-3), "{}", fundamental);

        // the limit bounds the average, not the carrier's peaks: a limit just above the
        // unbounded average leaves it alone, one just below holds it
        let (free, _) = detector_current(&nmos, 10.0, 20e-6, 0.2, 1.0).unwrap();
        let (above, _) = detector_current(&nmos, 10.0, 20e-6, 0.2, free * 1.001).unwrap();
        let (below, _) = detector_current(&nmos, 10.0, 20e-6, 0.2, free * 0.999).unwrap();
        assert!(close(above, free, 1e-15) && close(below, free * 0.999, 1e-15));
        assert!(detector_current(&nmos, 10.0, 20e-6, -0.1, 1.0).is_err());
    }

    #[test]
    fn square_law_peak_by_hand() {
        let nmos = small_nmos();

        // kp 100 uA/V2 over 20 squares: 40 uA is an overdrive of 0.2 V, and 0.1 V more gives 90 uA
        assert!(close(square_law_peak(&nmos, 10.0, 40e-6, 0.1).unwrap(), 90e-6, 1e-9));
        assert!(square_law_peak(&nmos, 10.0, 40e-6, -0.1).is_err());
    }

    // quiescent point

    #[test]
    fn quiescent_point_by_hand() {
        // 1.0 V (1 + 10 k / 6.25 k) - 10 k (10 uA + 10 uA) = 2.4 V
        let vy = quiescent_output(1.0, 10e3, 6.25e3, &[10e-6, 10e-6]).unwrap();
        assert!(close(vy, 2.4, 1e-12), "{}", vy);
        assert!(quiescent_output(1.0, 10e3, 0.0, &[]).is_err());
        assert!(quiescent_output(1.0, 10e3, 6.25e3, &[f64::NAN]).is_err());
    }

    #[test]
    fn mismatch_by_hand() {
        let pair = Matched { sigma_vt: 1e-3, sigma_beta: 0.01, gm_id: 10.0 };
        let load = Matched { sigma_vt: 2e-3, sigma_beta: 0.0, gm_id: 8.0 };

        // 2 (1 mV^2 + 1 mV^2) + 2 0.5^2 (2 mV)^2 = 6 mV^2
        let offset = pair_offset_sigma(pair, load, 0.5).unwrap();
        assert!(close(offset, 6e-6f64.sqrt(), 1e-9), "{}", offset);

        // 10 uA, (10 x 1 mV)^2 + 0.01^2 on each side: 10 uA x sqrt(4e-4) = 0.2 uA
        let sigma = mirror_sigma(10e-6, pair, pair).unwrap();
        assert!(close(sigma, 0.2e-6, 1e-9), "{}", sigma);

        // (2 mV x 2.6)^2 + (10 k x 0.3 uA)^2 + (10 k x 0.4 uA)^2 = 5.2^2 + 3^2 + 4^2 mV^2
        let vy = quiescent_sigma(2e-3, 10e3, 6.25e3, &[0.3e-6, 0.4e-6]).unwrap();
        assert!(close(vy, (5.2f64.powi(2) + 25.0).sqrt() * 1e-3, 1e-9), "{}", vy);
        assert!(quiescent_sigma(-1e-3, 10e3, 6.25e3, &[]).is_err());
        assert!(pair_offset_sigma(Matched { gm_id: 0.0, ..pair }, load, 0.5).is_err());
    }

    // shaper loop

    fn shaper() -> Shaper {
        Shaper {
            gm1: 1e-3,
            cc: 80e-15,
            rz: 300.0,
            cc_eff: 180e-15,
            gm_out: 12e-3,
            c1: 0.0,
            c_vy: 1.8e-12,
            rt: 10e3,
            rq: 6.25e3,
            c_m: 0.0,
        }
    }

    #[test]
    fn loop_figures_by_hand() {
        let figures = shaper().loop_figures().unwrap();

        // beta 6.25 / 16.25, unity 0.3846 x 1 mS / (2 pi 180 fF) = 340.1 MHz
        assert!(close(figures.beta, 0.384615, 1e-5));
        assert!(close(figures.unity_hz, 340.07e6, 1e-4), "{}", figures.unity_hz);
        // 12 mS / (2 pi 1.8 pF) = 1.061 GHz
        assert!(close(figures.output_pole_hz, 1.0610e9, 1e-4), "{}", figures.output_pole_hz);
        // 80 fF (300 - 83.3) ohm: 9.182 GHz in the left half plane
        assert!(close(figures.zero_hz, 9.1820e9, 1e-4), "{}", figures.zero_hz);
        assert!(figures.m_pole_hz.is_infinite());

        // the crossover by hand: |L| = 1 at f, then the phase margin there
        let f = figures.crossover_hz;
        let gain = 340.07e6 / f * (1.0 + (f / 9.1820e9).powi(2)).sqrt() / (1.0 + (f / 1.0610e9).powi(2)).sqrt();
        assert!(close(gain, 1.0, 1e-3), "{}", gain);
        let margin = 90.0 - degrees((f / 1.0610e9).atan()) + degrees((f / 9.1820e9).atan());
        assert!(close(figures.phase_margin_deg, margin, 1e-3));
        assert!(figures.phase_margin_deg > 70.0 && figures.phase_margin_deg < 80.0);
    }

    #[test]
    fn the_first_stage_node_lowers_the_output_pole() {
        // 12 mS 180 fF / (0.5 pF 1.8 pF + 180 fF 2.3 pF) = 2.16e-15 / 1.314e-24: 261.6 MHz
        let loaded = Shaper { c1: 0.5e-12, ..shaper() }.loop_figures().unwrap();

        assert!(close(loaded.output_pole_c1_hz, 261.63e6, 1e-4), "{}", loaded.output_pole_c1_hz);
        assert!(close(loaded.output_pole_hz, 1.0610e9, 1e-4));
        assert!(loaded.phase_margin_deg < shaper().loop_figures().unwrap().phase_margin_deg - 20.0);
        assert_eq!(shaper().loop_figures().unwrap().output_pole_c1_hz, shaper().loop_figures().unwrap().output_pole_hz);
    }

    #[test]
    fn the_m_pole_costs_phase() {
        // 3.846 k with 110 fF: 376.2 MHz
        let loaded = Shaper { c_m: 110e-15, ..shaper() }.loop_figures().unwrap();
        let bare = shaper().loop_figures().unwrap();

        assert!(close(loaded.m_pole_hz, 376.2e6, 1e-3), "{}", loaded.m_pole_hz);
        assert!(loaded.phase_margin_deg < bare.phase_margin_deg - 20.0);
    }

    #[test]
    fn a_small_nulling_resistor_puts_the_zero_right() {
        let figures = Shaper { rz: 0.0, ..shaper() }.loop_figures().unwrap();
        assert!(figures.zero_hz < 0.0);
        assert!(figures.phase_margin_deg < shaper().loop_figures().unwrap().phase_margin_deg);
    }

    #[test]
    fn the_closed_loop_holds_rt_at_low_frequency() {
        let loaded = Shaper { c_m: 110e-15, ..shaper() };

        assert!(close(loaded.transimpedance(1e3).unwrap(), 10e3, 1e-4));
        let bandwidth = loaded.bandwidth().unwrap();
        assert!(close(loaded.transimpedance(bandwidth).unwrap(), 10e3 / SQRT_2, 1e-6));
        assert!(bandwidth > 100e6 && bandwidth < 1e9, "{}", bandwidth);

        // a detector pole far above the loop leaves the loop's bandwidth
        let alone = envelope_bandwidth(1e12, &loaded).unwrap();
        assert!(close(alone, bandwidth, 1e-3));
        // a well-damped loop only narrows a slow detector pole; a peaking one can widen it
        let damped = shaper();
        let slow = envelope_bandwidth(50e6, &damped).unwrap();
        assert!(
            slow < 50e6 && slow > two_pole_bandwidth(50e6, damped.bandwidth().unwrap()).unwrap() * 0.98,
            "{}",
            slow
        );

        assert!(Shaper { cc_eff: 70e-15, ..shaper() }.loop_figures().unwrap_err().to_string().contains("must hold Cc"));
        assert!(Shaper { gm1: 0.0, ..shaper() }.bandwidth().is_err());
    }

    // slew

    #[test]
    fn slew_takes_the_lesser_rate_in_both_orders() {
        // tail: 200 uA / 200 fF = 1 V/ns; M2 with 1 mA into 2 pF = 0.5 V/ns; M3 with 4 mA, 2 V/ns
        let result = slew(200e-6, 200e-15, 2e-12, 1e-3, 4e-3, 1.0).unwrap();

        assert!(close(result.falling_rate, 0.5e9, 1e-12) && result.falling_limit.contains("M2"));
        assert!(close(result.rising_rate, 1e9, 1e-12) && result.rising_limit.contains("tail"));
        assert!(close(result.falling_half_time, 1e-9, 1e-12));
        assert!(close(result.rising_half_time, 0.5e-9, 1e-12));

        let swapped = slew(200e-6, 200e-15, 2e-12, 4e-3, 1e-3, 1.0).unwrap();
        assert!(swapped.falling_limit.contains("tail") && swapped.rising_limit.contains("M3"));
        assert!(slew(0.0, 200e-15, 2e-12, 1e-3, 1e-3, 1.0).is_err());
    }

    // supply, settling, area, well

    #[test]
    fn supply_settling_area_and_well_by_hand() {
        let branches = vec![("tail".to_string(), 200e-6), ("M3".to_string(), 600e-6)];
        assert!(close(supply(&branches).unwrap(), 800e-6, 1e-12));
        assert!(supply(&[("M3".to_string(), -1e-6)]).unwrap_err().to_string().contains("M3"));

        // 50 ns from 100 mV to 2 mV: 50 ns ln 50 = 195.6 ns
        assert!(close(settling_time(50e-9, 0.1, 2e-3).unwrap(), 195.60e-9, 1e-4));
        assert!(close(settling_time(50e-9, -0.1, 2e-3).unwrap(), 195.60e-9, 1e-4));
        assert_eq!(settling_time(50e-9, 1e-3, 2e-3).unwrap(), 0.0);
        assert!(settling_time(50e-9, 0.1, 0.0).is_err());

        let parts = vec![("m1".to_string(), 100.0), ("cbyp".to_string(), 1000.0)];
        assert!(close(area(&parts, 1.5).unwrap(), 1650.0, 1e-12));
        assert!(area(&parts, 0.9).is_err());
        assert!(area(&[], 1.5).is_err());

        let (low, high) = well_estimate(400e-15).unwrap();
        assert!(close(low, 100e-15, 1e-12) && close(high, 140e-15, 1e-12));
    }

    #[test]
    fn ripple_by_hand_at_a_low_loop_gain() {
        // a tiny gm1 leaves the loop open: vy barely moves and the ripple tends to zero
        let open = Shaper { gm1: 1e-12, ..shaper() };
        assert!(carrier_ripple(100e-6, 0.9e9, 400e6, &open).unwrap() < 1e-9);

        // a wide loop holds RT: 100 uA through a pole at the carrier, 1/sqrt(2), into 10 k
        let wide = Shaper { gm1: 1e3, gm_out: 1e3, ..shaper() };
        let ripple = carrier_ripple(100e-6, 0.9e9, 0.9e9, &wide).unwrap();
        assert!(close(ripple, 100e-6 / SQRT_2 * 10e3, 1e-3), "{}", ripple);
    }
}
