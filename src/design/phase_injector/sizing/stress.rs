use super::bias::Quiescent;
use super::design::{Conditions, Parts, Section, Table};
use super::shaper::Amplifier;
use super::{finite, positive, Design};
use crate::Error;

/// Settling of M3's gate behind Rb3 and of the detector gate behind Riso.
pub(super) fn settling(
    design: &Design,
    conditions: &Conditions,
    parts: &Parts,
    amplifier: &Amplifier,
    cg1: f64,
) -> Result<Table, Error> {
    let Amplifier { cg3, follow, vgs2, i_m2_hi, .. } = *amplifier;
    let tau_g3 = parts.r(design.rb3) * (parts.c(design.cac) + cg3);
    let step_g2 = parts.output_n.vgs(positive("M2 current at A_hi", i_m2_hi)?, design.w_m2, 0.0)? - vgs2;

    let mut table = Table::new(Section::Settling);
    table.add("tau_g3_ns", "M3 gate, Rb3 (Cac + Cg,M3)", "ns", tau_g3 * 1e9);
    table.add("step_g3_mv", "M3 gate step, no input to A_hi", "mV", step_g2 * follow * 1e3);
    table.add(
        "settle_g3_ns",
        "M3 gate within the drift bound",
        "ns",
        settling_time(tau_g3, step_g2 * follow, conditions.drift_bound)? * 1e9,
    );
    let tau_g1 = parts.r(design.riso) * (parts.c(design.cin) + cg1);
    table.add("tau_g1_ns", "detector gate, Riso (Cin + Cgg,M1)", "ns", tau_g1 * 1e9);
    Ok(table)
}

/// Device voltages under the overdrive. g1 swings about Mb's gate, and while Ml holds its limit
/// M1 sits in triode with vx near VDD, lifted further through M1's gate-drain overlap whenever
/// g1 rises past VDD and M1 turns off.
pub(super) fn voltages(
    design: &Design,
    conditions: &Conditions,
    parts: &Parts,
    vdd: f64,
    point: &Quiescent,
    coupling: f64,
    cdb_m1: f64,
) -> Result<Table, Error> {
    let (cf, rf) = (parts.c(design.cf), parts.r(design.rf));
    let g1_q = vdd - point.vsd_b;
    let swing_g1 = coupling * conditions.a_overdrive();
    let cgd_m1 = parts.detector.gate_drain_overlap(design.w_m1)?;
    let lift = swing_g1 * cgd_m1 / (cgd_m1 + cf + cdb_m1);
    let vx_peak = vdd + lift;
    let gate_drain = (g1_q + swing_g1 - (point.v_ref + point.i_m1 * rf)).max(vx_peak - (g1_q - swing_g1));

    let mut table = Table::new(Section::Stress);
    table.add("g1_high_v", "g1 at the top of the overdrive swing", "V", g1_q + swing_g1);
    table.add("g1_low_v", "g1 at the bottom of the overdrive swing", "V", g1_q - swing_g1);
    table.add("vx_peak_v", "vx peak, across CF and Ml's drain to bulk", "V", vx_peak);
    table.add("m1_gate_drain_v", "M1 gate to drain", "V", gate_drain);
    table.add("max_v", "largest MOS or MIM terminal pair", "V", vx_peak.max(gate_drain));
    table.add("riso_body_v", "Riso's g1 end to its substrate terminal", "V", g1_q + swing_g1);
    Ok(table)
}

/// Time for a node of time constant `tau` to come within `bound` of its end after a step.
pub fn settling_time(tau: f64, step: f64, bound: f64) -> Result<f64, Error> {
    let tau = positive("time constant", tau)?;
    let step = finite("step", step)?.abs();
    let bound = positive("bound", bound)?;
    Ok(if step <= bound { 0.0 } else { tau * (step / bound).ln() })
}

#[cfg(test)]
mod tests {
    use super::super::common::tests::close;
    use super::*;

    #[test]
    fn settling_by_hand() {
        // 50 ns from 100 mV to 2 mV: 50 ns ln 50 = 195.6 ns
        assert!(close(settling_time(50e-9, 0.1, 2e-3).unwrap(), 195.60e-9, 1e-4));
        assert!(close(settling_time(50e-9, -0.1, 2e-3).unwrap(), 195.60e-9, 1e-4));
        assert_eq!(settling_time(50e-9, 1e-3, 2e-3).unwrap(), 0.0);
        assert!(settling_time(50e-9, 0.1, 0.0).is_err());
    }
}
