use std::f64::consts::{PI, SQRT_2};

use super::bias::Quiescent;
use super::common::bisect_down;
use super::design::{Parts, Section, Table};
use super::shaper::{Amplifier, Closed, Shaper};
use super::{finite, non_negative, positive, Design, Mos};
use crate::Error;

/// Capacitances at the detector's nodes and Ml's resistance at its limit.
pub(super) struct Nodes {
    pub r_ml: f64,
    pub cdb_m1: f64,
    pub c_n2: f64,
    pub c_m: f64,
}

pub(super) fn nodes(design: &Design, parts: &Parts, point: &Quiescent, amplifier: &Amplifier) -> Result<Nodes, Error> {
    let limiter = &parts.limiter;
    let (w_ml, ml_vsb) = (point.w_ml, point.n2);
    let r_ml = 1.0 / limiter.gm(point.i_limit, w_ml, ml_vsb)?;
    let cgg_ml = limiter.cgg(point.i_limit, w_ml, ml_vsb)?;
    let cdb_m1 = parts.detector.drain_junction(design.w_m1)?;
    let c_n2 = limiter.drain_junction(w_ml)? + cgg_ml / 2.0;
    let c_m = parts.pair.cgg(amplifier.half_tail, design.w_mp, amplifier.pair_vsb)? / 2.0
        + cgg_ml
        + limiter.drain_junction(2.0 * w_ml + design.w_mlr)?;
    Ok(Nodes { r_ml, cdb_m1, c_n2, c_m })
}

/// Detector pole and envelope bandwidth, also with RF four times longer; hands back f_d.
pub(super) fn envelope(
    design: &Design,
    parts: &Parts,
    vdd: f64,
    point: &Quiescent,
    nodes: &Nodes,
    closed: &Closed,
) -> Result<(Table, f64), Error> {
    let (cf, rf) = (parts.c(design.cf), parts.r(design.rf));
    let Nodes { r_ml, cdb_m1, c_n2, .. } = *nodes;
    let f_d = detector_pole(cf, cdb_m1, c_n2, rf, r_ml)?;
    let f_d_ladder = detector_pole_ladder(cf, cdb_m1, c_n2, rf, r_ml)?;
    let f_d_long = detector_pole(cf, cdb_m1, c_n2, 4.0 * rf, r_ml)?;

    let mut table = Table::new(Section::Detector);
    table.add("r_ml_ohm", "r_Ml at Ml's limit", "ohm", r_ml);
    table.add("c_n2_ff", "C at n2", "fF", c_n2 * 1e15);
    table.add("f_d_mhz", "f_d, lumped", "MHz", f_d / 1e6);
    table.add("f_d_ladder_mhz", "f_d, open-circuit time constants", "MHz", f_d_ladder / 1e6);
    table.add(
        "bw_two_pole_mhz",
        "f_d with the closed loop as two real poles",
        "MHz",
        two_pole_bandwidth(f_d, closed.bandwidth)? / 1e6,
    );
    table.add("envelope_bw_mhz", "envelope bandwidth", "MHz", envelope_bandwidth(f_d, &closed.shaper)? / 1e6);
    table.add("f_d_rf4_mhz", "f_d with RF x 4", "MHz", f_d_long / 1e6);
    table.add(
        "envelope_bw_rf4_mhz",
        "envelope bandwidth with RF x 4",
        "MHz",
        envelope_bandwidth(f_d_long, &closed.shaper)? / 1e6,
    );

    // M1's headroom at Ml's limit
    let drop = |rf: f64| vdd - point.v_ref - point.i_limit * (rf + r_ml);
    let vdsat = 2.0 / parts.detector.point(point.i_limit, design.w_m1, 0.0)?.gm_id;
    table.add("m1_vsd_v", "M1 V_SD at Ml's limit", "V", drop(rf));
    table.add("m1_vsd_rf4_v", "M1 V_SD at Ml's limit, RF x 4", "V", drop(4.0 * rf));
    table.add("m1_vdsat_v", "M1 saturation voltage at Ml's limit, 2 Id / gm", "V", vdsat);
    Ok((table, f_d))
}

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

/// -3 dB frequency of the detector pole followed by the closed shaper loop.
pub fn envelope_bandwidth(detector_pole: f64, shaper: &Shaper) -> Result<f64, Error> {
    let pole = positive("detector pole", detector_pole)?;
    shaper.check()?;
    let magnitude = |f: f64| shaper.transfer(f).abs() / (1.0 + (f / pole).powi(2)).sqrt();
    bisect_down(magnitude, 1.0, 1e13, 1.0 / SQRT_2)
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

#[cfg(test)]
mod tests {
    use super::super::common::tests::{close, small_nmos};
    use super::super::shaper::tests::shaper;
    use super::*;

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

    #[test]
    fn envelope_bandwidth_against_the_loop_alone() {
        // a detector pole far above the loop leaves the loop's bandwidth
        let loaded = Shaper { c_m: 110e-15, ..shaper() };
        let alone = envelope_bandwidth(1e12, &loaded).unwrap();
        assert!(close(alone, loaded.bandwidth().unwrap(), 1e-3));

        // a well-damped loop only narrows a slow detector pole; a peaking one can widen it
        let damped = shaper();
        let slow = envelope_bandwidth(50e6, &damped).unwrap();
        assert!(
            slow < 50e6 && slow > two_pole_bandwidth(50e6, damped.bandwidth().unwrap()).unwrap() * 0.98,
            "{}",
            slow
        );
        assert!(envelope_bandwidth(0.0, &damped).is_err());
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
}
