use std::f64::consts::{PI, SQRT_2};

use super::bias::{pair_bias, Quiescent};
use super::common::{bisect_down, degrees, series, Complex};
use super::design::{Parts, Section, Table};
use super::detector::Nodes;
use super::window::Well;
use super::{non_negative, positive, Design};
use crate::Error;

/// The shaper's devices at their bias: the pair Mp1, Mp2 on its load Mn1, Mn2, and the output
/// stage M2 with M3, whose gate follows g2 through Cac.
pub(super) struct Amplifier {
    pub half_tail: f64,
    pub pair_vsb: f64,
    pub gm1: f64,
    pub gm_load: f64,
    pub i_m2: f64,
    pub i_m2_hi: f64,
    pub vgs2: f64,
    pub cg3: f64,
    /// share of g2's swing that reaches M3's gate
    pub follow: f64,
    pub gm_out: f64,
    pub cc_eff: f64,
    pub drains: f64,
    pub c1: f64,
}

pub(super) fn amplifier(
    design: &Design,
    parts: &Parts,
    vdd: f64,
    point: &Quiescent,
    vy_hi: f64,
) -> Result<Amplifier, Error> {
    let (pair, load, output_n, output_p) = (&parts.pair, &parts.load, &parts.output_n, &parts.output_p);
    let (rt, cc, cac) = (parts.r(design.rt), parts.c(design.cc), parts.c(design.cac));
    let Quiescent { v_ref, vy_q, i_m3, .. } = *point;

    // input pair and load
    let half_tail = point.i_tail / 2.0;
    let pair_vsb = pair_bias(pair, design, half_tail, vdd, v_ref)?;
    let gm1 = pair.gm(half_tail, design.w_mp, pair_vsb)?;
    let gm_load = load.gm(half_tail, design.w_mn, 0.0)?;

    // output stage
    let i_rt_q = (vy_q - v_ref) / rt;
    let i_m2 = i_m3 - i_rt_q;
    let i_m2_hi = i_m3 - (vy_hi - v_ref) / rt;
    let gm2 = output_n.gm(positive("M2 current", i_m2)?, design.w_m2, 0.0)?;
    let gm3 = output_p.gm(i_m3, design.w_m3, 0.0)?;
    let cg3 = output_p.cgg(i_m3, design.w_m3, 0.0)?;
    let follow = cac / (cac + cg3);
    let gm_out = gm2 + gm3 * follow;
    let vgs2 = output_n.vgs(i_m2, design.w_m2, 0.0)?;

    // capacitances on g2 and vy
    let cc_eff = cc + output_n.gate_drain_overlap(design.w_m2)? + output_p.gate_drain_overlap(design.w_m3)? * follow;
    let drains = output_n.drain_junction(design.w_m2)? + output_p.drain_junction(design.w_m3)?;
    let c1 = output_n.cgg(i_m2, design.w_m2, 0.0)?
        + series(cac, cg3)
        + pair.drain_junction(design.w_mp)?
        + load.drain_junction(design.w_mn)?;

    Ok(Amplifier { half_tail, pair_vsb, gm1, gm_load, i_m2, i_m2_hi, vgs2, cg3, follow, gm_out, cc_eff, drains, c1 })
}

/// The closed loop with vy loaded at envelope rates, and what else sits on vy besides the
/// varactor.
pub(super) struct Closed {
    pub shaper: Shaper,
    pub bandwidth: f64,
    cbyp: f64,
    well: f64,
    drains: f64,
}

impl Closed {
    /// The same loop with the varactor units at `cv` in place of their envelope-rate value.
    pub fn with_varactor(&self, cv: f64) -> Shaper {
        Shaper { c_vy: c_vy(self.cbyp, cv, self.well, self.drains), ..self.shaper }
    }
}

/// Everything on vy: Cbyp, the varactor units, their well and the output drains.
fn c_vy(cbyp: f64, cv: f64, well: f64, drains: f64) -> f64 {
    cbyp + cv + well + drains
}

pub(super) fn closed_loop(
    design: &Design,
    parts: &Parts,
    amplifier: &Amplifier,
    nodes: &Nodes,
    well: &Well,
) -> Result<(Table, Closed), Error> {
    let Amplifier { gm1, cc_eff, gm_out, c1, drains, .. } = *amplifier;
    let (cc, rz, rt, rq) = (parts.c(design.cc), parts.r(design.rz), parts.r(design.rt), parts.r(design.rq));
    let cbyp = parts.c(design.cbyp);
    let c_vy = c_vy(cbyp, well.cv_max_envelope, well.used, drains);
    let c_m = nodes.c_m;

    let shaper = Shaper { gm1, cc, rz, cc_eff, gm_out, c1, c_vy, rt, rq, c_m };
    let figures = shaper.loop_figures()?;
    let bandwidth = shaper.bandwidth()?;

    let mut table = Table::new(Section::Loop);
    table.add("gm1_ms", "gm1, Mp1 and Mp2", "mS", gm1 * 1e3);
    table.add("gm_out_ms", "gm_out, M2 and M3 through Cac", "mS", gm_out * 1e3);
    table.add("cc_eff_ff", "Cc_eff", "fF", cc_eff * 1e15);
    table.add("c_vy_pf", "C_vy at envelope rates", "pF", c_vy * 1e12);
    table.add("c_m_ff", "C_m", "fF", c_m * 1e15);
    table.add("beta", "beta = Rq / (Rq + RT)", "", figures.beta);
    table.add("unity_mhz", "beta gm1 / (2 pi Cc_eff)", "MHz", figures.unity_hz / 1e6);
    table.add("c1_ff", "C1 at g2", "fF", c1 * 1e15);
    table.add("output_pole_mhz", "output pole gm_out / (2 pi C_vy)", "MHz", figures.output_pole_hz / 1e6);
    table.add("output_pole_c1_mhz", "output pole with C1", "MHz", figures.output_pole_c1_hz / 1e6);
    table.add("m_pole_mhz", "m-node pole", "MHz", figures.m_pole_hz / 1e6);
    table.add("zero_mhz", "nulling zero (negative: right half plane)", "MHz", figures.zero_hz / 1e6);
    table.add("crossover_mhz", "loop crossover", "MHz", figures.crossover_hz / 1e6);
    table.add("phase_margin_deg", "phase margin", "deg", figures.phase_margin_deg);
    table.add("closed_loop_mhz", "closed-loop -3 dB", "MHz", bandwidth / 1e6);
    table.add("peaking_db", "closed-loop peaking", "dB", 20.0 * shaper.peaking()?.log10());

    Ok((table, Closed { shaper, bandwidth, cbyp, well: well.used, drains }))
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
    pub(super) fn check(&self) -> Result<(), Error> {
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
    pub(super) fn transfer(&self, frequency: f64) -> Complex {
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

#[cfg(test)]
pub(super) mod tests {
    use super::super::common::tests::close;
    use super::*;

    pub fn shaper() -> Shaper {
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

        assert!(Shaper { cc_eff: 70e-15, ..shaper() }.loop_figures().unwrap_err().to_string().contains("must hold Cc"));
        assert!(Shaper { gm1: 0.0, ..shaper() }.bandwidth().is_err());
    }
}
