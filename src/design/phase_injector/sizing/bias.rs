use super::design::{Parts, Section, Table};
use super::shaper::Amplifier;
use super::{finite, non_negative, positive, Design, Mos};
use crate::Error;

/// Bias currents and the quiescent point.
pub(super) struct Quiescent {
    pub i_ref: f64,
    pub i_bias: f64,
    pub v_ref: f64,
    /// Mb's V_SD, which sets the detector gate's bias
    pub vsd_b: f64,
    pub n2: f64,
    pub i_m1: f64,
    pub i_lr: f64,
    pub i_m3: f64,
    pub i_tail: f64,
    pub i_limit: f64,
    pub w_ml: f64,
    pub vy_q: f64,
}

pub(super) fn quiescent(design: &Design, parts: &Parts, vdd: f64) -> Result<(Table, Quiescent), Error> {
    let (detector, mirror, limiter) = (&parts.detector, &parts.mirror, &parts.limiter);
    let (rt, rq, rf) = (parts.r(design.rt), parts.r(design.rq), parts.r(design.rf));

    // bias currents
    let i_ref = diode_current(detector, design.w_mb, vdd, parts.r(design.rref))?;
    let i_bias = diode_current(mirror, design.w_mr, vdd, parts.r(design.rbias))?;
    let per_um = i_bias / design.w_mr;
    let v_ref = vdd * design.rv2 / (design.rv1 + design.rv2);

    // mirror outputs, corrected once for their drain voltages against the diode's
    let vsd_b = detector.vgs(i_ref, design.w_mb, 0.0)?;
    let vsd_r = mirror.vgs(i_bias, design.w_mr, 0.0)?;
    let modulated = |mos: &Mos, current: f64, w: f64, diode: f64, drain: f64| -> Result<f64, Error> {
        Ok(current * (1.0 + mos.point(current, w, 0.0)?.gds_id * (drain - diode)))
    };
    let ideal_m1 = i_ref * design.w_m1 / design.w_mb;
    let ideal_lr = per_um * design.w_mlp;
    let vy_ideal = quiescent_output(v_ref, rt, rq, &[ideal_m1, ideal_lr])?;
    let n2 = v_ref + (ideal_m1 + ideal_lr) * rf;
    let gl = n2 + limiter.vgs(ideal_lr, design.w_mlr, n2)?;
    let i_m1 = modulated(detector, ideal_m1, design.w_m1, vsd_b, vdd - v_ref - ideal_m1 * rf)?;
    let i_lr = modulated(mirror, ideal_lr, design.w_mlp, vsd_r, vdd - gl)?;
    let i_m3 = modulated(&parts.output_p, per_um * design.w_m3, design.w_m3, vsd_r, vdd - vy_ideal)?;
    let tail_vsd = pair_bias(&parts.pair, design, per_um * design.w_mt / 2.0, vdd, v_ref)?;
    let i_tail = modulated(mirror, per_um * design.w_mt, design.w_mt, vsd_r, tail_vsd)?;
    let i_limit = design.limit_ratio * i_lr;
    let w_ml = design.limit_ratio * design.w_mlr;

    // quiescent point
    let vy_q = quiescent_output(v_ref, rt, rq, &[i_m1, i_lr])?;
    let mut table = Table::new(Section::Bias);
    table.add("i_ref_ua", "I_ref (Mb, Rref)", "uA", i_ref * 1e6);
    table.add("i_bias_ua", "I_bias (Mr, Rbias)", "uA", i_bias * 1e6);
    table.add("i_tail_ua", "I_tail, Mt", "uA", i_tail * 1e6);
    table.add("i_m3_ua", "M3 current", "uA", i_m3 * 1e6);
    table.add("i_m1_ua", "M1 quiescent current", "uA", i_m1 * 1e6);
    table.add("i_lr_ua", "I_lr, Mlp into Mlr", "uA", i_lr * 1e6);
    table.add("i_limit_ua", "Ml limit, N I_lr", "uA", i_limit * 1e6);
    table.add("v_ref_v", "V_ref", "V", v_ref);
    table.add("vy_q_v", "vy_q", "V", vy_q);

    let point = Quiescent { i_ref, i_bias, v_ref, vsd_b, n2, i_m1, i_lr, i_m3, i_tail, i_limit, w_ml, vy_q };
    Ok((table, point))
}

pub(super) fn mismatch(
    design: &Design,
    parts: &Parts,
    point: &Quiescent,
    amplifier: &Amplifier,
) -> Result<Table, Error> {
    let (detector, mirror) = (&parts.detector, &parts.mirror);
    let (half_tail, pair_vsb) = (amplifier.half_tail, amplifier.pair_vsb);
    let matched = |mos: &Mos, current: f64, w: f64, vsb: f64| -> Result<Matched, Error> {
        Ok(Matched {
            sigma_vt: mos.sigma_vt(w)?,
            sigma_beta: mos.sigma_beta(w)?,
            gm_id: mos.point(current, w, vsb)?.gm_id,
        })
    };
    let offset = pair_offset_sigma(
        matched(&parts.pair, half_tail, design.w_mp, pair_vsb)?,
        matched(&parts.load, half_tail, design.w_mn, 0.0)?,
        amplifier.gm_load / amplifier.gm1,
    )?;
    let sigma_m1 = mirror_sigma(
        point.i_m1,
        matched(detector, point.i_ref, design.w_mb, 0.0)?,
        matched(detector, point.i_m1, design.w_m1, 0.0)?,
    )?;
    let sigma_lr = mirror_sigma(
        point.i_lr,
        matched(mirror, point.i_bias, design.w_mr, 0.0)?,
        matched(mirror, point.i_lr, design.w_mlp, 0.0)?,
    )?;

    let mut table = Table::new(Section::Mismatch);
    table.add("offset_sigma_mv", "Mp1 and Mp2 offset sigma, the kit's Pelgrom coefficients", "mV", offset * 1e3);
    table.add("i_m1_sigma_ua", "M1 current sigma", "uA", sigma_m1 * 1e6);
    table.add("i_lr_sigma_ua", "I_lr sigma", "uA", sigma_lr * 1e6);
    let (rt, rq) = (parts.r(design.rt), parts.r(design.rq));
    table.add("vy_q_sigma_mv", "vy_q sigma", "mV", quiescent_sigma(offset, rt, rq, &[sigma_m1, sigma_lr])? * 1e3);
    Ok(table)
}

/// Current I that satisfies I = (VDD - V_SG(I)) / R for a diode-connected device.
fn diode_current(mos: &Mos, w_um: f64, vdd: f64, resistance: f64) -> Result<f64, Error> {
    let mut current = (vdd - 0.7) / resistance;
    for _ in 0..200 {
        let next = (vdd - mos.vgs(current, w_um, 0.0)?) / resistance;
        if (next - current).abs() < 1e-12 {
            return Ok(next);
        }
        current = 0.5 * (current + next);
    }
    Err(Error::Input(format!("the diode current through {} ohm does not settle", resistance)))
}

/// The pair's source-to-bulk bias: the tail sits one V_SG above V_ref, the bulk on VDD.
pub(super) fn pair_bias(pair: &Mos, design: &Design, current: f64, vdd: f64, v_ref: f64) -> Result<f64, Error> {
    let mut vsb = 0.0;
    for _ in 0..100 {
        let next = (vdd - v_ref - pair.vgs(current, design.w_mp, vsb)?).max(0.0);
        if (next - vsb).abs() < 1e-9 {
            return Ok(next);
        }
        vsb = 0.5 * (vsb + next);
    }
    Err(Error::Input("the pair's tail voltage does not settle".to_string()))
}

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

#[cfg(test)]
mod tests {
    use super::super::common::tests::close;
    use super::*;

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
}
