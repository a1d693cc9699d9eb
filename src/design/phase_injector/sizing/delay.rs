use std::f64::consts::PI;

use super::bias::Quiescent;
use super::common::{least, worst};
use super::design::{megahertz, Conditions, Parts, Section, Table};
use super::shaper::{Amplifier, Shaper};
use super::window::Control;
use super::{non_negative, positive, Design, Mos};
use crate::Error;

/// Step delay between A_lo and A_hi, as half-wave peaks over the quiescent current.
pub(super) fn step(
    conditions: &Conditions,
    point: &Quiescent,
    control: &Control,
    f_d: f64,
    loop_bandwidth: f64,
    slew_rate: f64,
) -> Result<Table, Error> {
    let from = PI * (control.average_lo - point.i_m1);
    let to = PI * (control.average_hi - point.i_m1);
    let poles = [f_d, loop_bandwidth];

    let mut table = Table::new(Section::Delay);
    table.add("plain_step_ns", "plain step through f_d and the closed loop", "ns", step_delay(&poles)? * 1e9);
    for carrier in &conditions.carriers_ghz {
        let delays = step_delays(&poles, carrier * 1e9, from, to)?;
        let (name, value) = worst(&delays)?;
        table.add(
            &format!("step_delay_{}mhz_ns", megahertz(*carrier)),
            &format!("worst at {} GHz ({})", carrier, name),
            "ns",
            value * 1e9,
        );
    }

    // parts of a step at a rising zero crossing, the one that waits a blocking half, with the
    // slower edge over half of the step's own swing
    let slew_half = (point.vy_q - control.vy_hi) / 2.0 / positive("slew rate", slew_rate)?;
    for carrier in &conditions.carriers_ghz {
        let mhz = megahertz(*carrier);
        let parts = step_parts(carrier * 1e9, f_d, loop_bandwidth, slew_half)?;
        let label = |part: &str| format!("{} part at {} GHz, rising crossing", part, carrier);
        table.add(&format!("rectifier_{}mhz_ns", mhz), &label("rectifier"), "ns", parts.rectifier * 1e9);
        table.add(&format!("filter_{}mhz_ns", mhz), &label("filter"), "ns", parts.filter * 1e9);
        table.add(&format!("loop_{}mhz_ns", mhz), &label("loop"), "ns", parts.shaper * 1e9);
    }
    Ok(table)
}

/// A step's delay in the three parts the step bench reads from its labelled nets.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DelayParts {
    pub rectifier: f64,
    pub filter: f64,
    pub shaper: f64,
}

/// The rectifier waits half a period for its first conducting half. The one-period mean of the
/// half-wave current, centred as the bench takes it, holds half of that first pulse a quarter
/// period before the pulse starts, so the filter part is the pole's 50% time less a quarter
/// period and can be negative. The loop part is the closed loop's 50% time as one pole plus the
/// slower edge's time over half the swing.
pub fn step_parts(carrier: f64, f_d: f64, loop_bandwidth: f64, slew_half: f64) -> Result<DelayParts, Error> {
    let period = 1.0 / positive("carrier", carrier)?;
    let pole_half = (2.0f64).ln() / (2.0 * PI * positive("f_d", f_d)?);
    Ok(DelayParts {
        rectifier: period / 2.0,
        filter: pole_half - period / 4.0,
        shaper: step_delay(&[loop_bandwidth])? + non_negative("slew time", slew_half)?,
    })
}

/// Slew over the whole swing, no input to overdrive.
pub(super) fn slew_rates(
    design: &Design,
    parts: &Parts,
    vdd: f64,
    point: &Quiescent,
    control: &Control,
    amplifier: &Amplifier,
    shaper: &Shaper,
) -> Result<(Table, f64), Error> {
    let Amplifier { i_m2, vgs2, pair_vsb, follow, cc_eff, .. } = *amplifier;
    let swing = point.vy_q - control.vy_od;
    let tail_node = vdd - pair_vsb;
    let m2_peak = square_law_peak(&parts.output_n, design.w_m2, i_m2, (tail_node - 0.2 - vgs2).max(0.0))?;
    // on the rising edge g2 falls only until M2 cuts off, so M3's gate moves by M2's overdrive
    // through Cac (0.15 V at g2 in the step-nodes study deck at ss_rwcs_cwcs)
    let m2_overdrive = (vgs2 - parts.output_n.threshold(0.0)?).max(0.0);
    let m3_peak = square_law_peak(&parts.output_p, design.w_m3, point.i_m3, m2_overdrive * follow)?;
    let rates =
        slew(point.i_tail, cc_eff, shaper.c_vy, (m2_peak - point.i_m3).max(1e-9), m3_peak, positive("swing", swing)?)?;

    let mut table = Table::new(Section::Slew);
    table.add("falling_v_ns", &format!("falling, {}", rates.falling_limit), "V/ns", rates.falling_rate / 1e9);
    table.add("rising_v_ns", &format!("rising, {}", rates.rising_limit), "V/ns", rates.rising_rate / 1e9);
    table.add("swing_v", "vy swing, no input to overdrive", "V", swing);
    table.add("falling_half_ns", "half the swing, falling", "ns", rates.falling_half_time * 1e9);
    table.add("rising_half_ns", "half the swing, rising", "ns", rates.rising_half_time * 1e9);
    Ok((table, rates.rising_rate.min(rates.falling_rate)))
}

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

#[cfg(test)]
mod tests {
    use super::super::common::tests::{close, small_nmos};
    use super::*;
    use std::f64::consts::LN_2;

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
    fn step_parts_by_hand() {
        // 0.9 GHz, a 400 MHz pole and a 200 MHz loop with 0.3 ns of slew
        let parts = step_parts(0.9e9, 400e6, 200e6, 0.3e-9).unwrap();
        assert!((parts.rectifier - 0.5555556e-9).abs() < 1e-15);
        assert!((parts.filter - (0.27579e-9 - 0.27778e-9)).abs() < 1e-14);
        assert!((parts.shaper - (0.55159e-9 + 0.3e-9)).abs() < 1e-14);

        // a faster carrier leaves a shorter wait and a later filter part
        let fast = step_parts(1.88e9, 400e6, 200e6, 0.3e-9).unwrap();
        assert!(fast.rectifier < parts.rectifier && fast.filter > parts.filter);
        assert_eq!(fast.shaper, parts.shaper);
        assert!(step_parts(0.9e9, 0.0, 200e6, 0.3e-9).is_err());
        assert!(step_parts(0.9e9, 400e6, 200e6, -1e-9).is_err());
    }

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

    #[test]
    fn square_law_peak_by_hand() {
        let nmos = small_nmos();

        // kp 100 uA/V2 over 20 squares: 40 uA is an overdrive of 0.2 V, and 0.1 V more gives 90 uA
        assert!(close(square_law_peak(&nmos, 10.0, 40e-6, 0.1).unwrap(), 90e-6, 1e-9));
        assert!(square_law_peak(&nmos, 10.0, 40e-6, -0.1).is_err());
    }
}
