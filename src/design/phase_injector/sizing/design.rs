use std::f64::consts::PI;

use super::formulas::*;
use super::{positive, CvTable, DeviceTable, Mos, MosKind};
use crate::Error;

/// The corners of the sizing report.
pub const REPORT_CORNERS: [&str; 4] = ["tt", "ss_rwcs_cwcs", "ss_rbcs_cbcs", "ff_rbcs_cbcs"];

/// Operating conditions and the targets the sizing holds the design to.
#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    pub rfin_resistance: f64,
    pub v_inj: f64,
    pub inj_resistance: f64,
    pub gate_capacitance: f64,
    pub inj_wiring: f64,
    pub carriers_ghz: [f64; 2],
    /// peak carrier amplitude at RFIN at the top of the input range
    pub a_hi: f64,
    pub range_db: f64,
    pub overdrive_db: f64,
    pub phase_target_deg: f64,
    pub bypass_ratio: f64,
    pub drift_bound: f64,
}

impl Conditions {
    pub fn reference() -> Conditions {
        Conditions {
            vdd: 3.3,
            rfin_resistance: 50.0,
            v_inj: 1.0,
            inj_resistance: 50.0,
            gate_capacitance: 2e-12,
            inj_wiring: 0.0,
            carriers_ghz: [0.9, 1.88],
            a_hi: 0.5,
            range_db: 20.5,
            overdrive_db: 10.0,
            phase_target_deg: 3.0,
            bypass_ratio: 5.0,
            drift_bound: 2e-3,
        }
    }

    pub fn a_lo(&self) -> f64 {
        self.a_hi / 10f64.powf(self.range_db / 20.0)
    }

    pub fn a_overdrive(&self) -> f64 {
        self.a_hi * 10f64.powf(self.overdrive_db / 20.0)
    }
}

/// A primitive of the block and its area with its own ring.
#[derive(Clone, Debug, PartialEq)]
pub struct Primitive {
    pub name: String,
    pub area_um2: f64,
}

/// A design point under the devices' schematic names. Resistances and capacitances are typical
/// values, scaled at each corner by the corner's rppd sheet resistance and cap_cmim capacitance
/// per area; widths and lengths are in um, and a matched pair's width is that of each device.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    // detector and its bias
    pub cin: f64,
    pub riso: f64,
    pub w_m1: f64,
    pub w_mb: f64,
    pub l_mb_m1: f64,
    pub rref: f64,
    pub cf: f64,
    pub rf: f64,
    pub limit_ratio: f64,
    pub w_mlr: f64,
    pub l_ml_mlr: f64,

    // bias line
    pub rbias: f64,
    pub w_mr: f64,
    pub w_mlp: f64,
    pub w_mt: f64,
    pub l_mr_mt: f64,

    // shaper
    pub w_mp: f64,
    pub l_mp: f64,
    pub w_mn: f64,
    pub l_mn: f64,
    pub w_m2: f64,
    pub l_m2: f64,
    pub w_m3: f64,
    pub l_m3: f64,
    pub cac: f64,
    pub rb3: f64,
    pub cc: f64,
    pub rz: f64,
    pub rt: f64,
    pub rq: f64,
    pub rv1: f64,
    pub rv2: f64,

    // varactor and bypass
    pub cv_units: u32,
    pub cbyp: f64,
    pub well_area_um2: f64,
    pub well_perimeter_um: f64,

    pub primitives: Vec<Primitive>,
    pub overhead: f64,
}

/// The quantity a figure belongs to; one report table each.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Section {
    Bias,
    Window,
    Phase,
    PortRatio,
    Detector,
    Delay,
    Loop,
    Slew,
    Supply,
    Ripple,
    Transfer,
    Well,
    Settling,
    Stress,
    Mismatch,
    Area,
}

impl Section {
    pub fn title(self) -> &'static str {
        match self {
            Section::Bias => "Bias and quiescent point",
            Section::Window => "Control window",
            Section::Phase => "Phase and varactor units",
            Section::PortRatio => "Port ratio",
            Section::Detector => "Detector pole and envelope bandwidth",
            Section::Delay => "Envelope step delay",
            Section::Loop => "Shaper loop",
            Section::Slew => "Slew",
            Section::Supply => "Supply",
            Section::Ripple => "Carrier ripple on vy",
            Section::Transfer => "Transfer over the input range",
            Section::Well => "Varactor well capacitance",
            Section::Settling => "Settling of the slow nodes",
            Section::Stress => "Device voltages under the overdrive",
            Section::Mismatch => "Quiescent mismatch",
            Section::Area => "Area",
        }
    }
}

/// One predicted figure: its key (the name simulated figures use), its label, its unit and its
/// value in that unit.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub section: Section,
    pub key: String,
    pub label: String,
    pub unit: &'static str,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Predictions {
    pub corner: String,
    pub figures: Vec<Figure>,
}

impl Predictions {
    fn add(&mut self, section: Section, key: &str, label: &str, unit: &'static str, value: f64) {
        self.figures.push(Figure { section, key: key.to_string(), label: label.to_string(), unit, value });
    }

    pub fn get(&self, key: &str) -> Option<f64> {
        self.figures.iter().find(|figure| figure.key == key).map(|figure| figure.value)
    }
}

/// A carrier in whole MHz, the form that keys and raw file names carry.
pub fn megahertz(ghz: f64) -> u32 {
    (ghz * 1000.0).round() as u32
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
fn pair_bias(pair: &Mos, design: &Design, current: f64, vdd: f64, v_ref: f64) -> Result<f64, Error> {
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

/// Predictions of every figure at one corner.
pub fn predict(
    design: &Design,
    conditions: &Conditions,
    devices: &DeviceTable,
    cv: &CvTable,
    corner: &str,
) -> Result<Predictions, Error> {
    let mut out = Predictions { corner: corner.to_string(), figures: Vec::new() };
    let vdd = positive("vdd", conditions.vdd)?;
    if design.cv_units == 0 {
        return Err(Error::parameter("cv_units", design.cv_units, "must be at least 1"));
    }

    // corner values of the passives
    let typical = devices.passives("tt")?;
    let passives = devices.passives(corner)?;
    let r = |value: f64| value * passives.rsh / typical.rsh;
    let c = |value: f64| value * passives.cmim_area / typical.cmim_area;
    let (rt, rq, rf, rz) = (r(design.rt), r(design.rq), r(design.rf), r(design.rz));
    let (cf, cc, cac, cbyp, cin) = (c(design.cf), c(design.cc), c(design.cac), c(design.cbyp), c(design.cin));

    let pmos = |l: f64| devices.mos(corner, MosKind::HvPmos, l);
    let nmos = |l: f64| devices.mos(corner, MosKind::HvNmos, l);
    let detector = pmos(design.l_mb_m1)?;
    let mirror = pmos(design.l_mr_mt)?;
    let pair = pmos(design.l_mp)?;
    let output_p = pmos(design.l_m3)?;
    let output_n = nmos(design.l_m2)?;
    let load = nmos(design.l_mn)?;
    let limiter = nmos(design.l_ml_mlr)?;

    // bias currents
    let i_ref = diode_current(&detector, design.w_mb, vdd, r(design.rref))?;
    let i_bias = diode_current(&mirror, design.w_mr, vdd, r(design.rbias))?;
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
    let i_m1 = modulated(&detector, ideal_m1, design.w_m1, vsd_b, vdd - v_ref - ideal_m1 * rf)?;
    let i_lr = modulated(&mirror, ideal_lr, design.w_mlp, vsd_r, vdd - gl)?;
    let i_m3 = modulated(&output_p, per_um * design.w_m3, design.w_m3, vsd_r, vdd - vy_ideal)?;
    let tail_vsd = pair_bias(&pair, design, per_um * design.w_mt / 2.0, vdd, v_ref)?;
    let i_tail = modulated(&mirror, per_um * design.w_mt, design.w_mt, vsd_r, tail_vsd)?;
    let i_limit = design.limit_ratio * i_lr;
    let w_ml = design.limit_ratio * design.w_mlr;

    // quiescent point
    let vy_q = quiescent_output(v_ref, rt, rq, &[i_m1, i_lr])?;
    out.add(Section::Bias, "i_ref_ua", "I_ref (Mb, Rref)", "uA", i_ref * 1e6);
    out.add(Section::Bias, "i_bias_ua", "I_bias (Mr, Rbias)", "uA", i_bias * 1e6);
    out.add(Section::Bias, "i_tail_ua", "I_tail, Mt", "uA", i_tail * 1e6);
    out.add(Section::Bias, "i_m3_ua", "M3 current", "uA", i_m3 * 1e6);
    out.add(Section::Bias, "i_m1_ua", "M1 quiescent current", "uA", i_m1 * 1e6);
    out.add(Section::Bias, "i_lr_ua", "I_lr, Mlp into Mlr", "uA", i_lr * 1e6);
    out.add(Section::Bias, "i_limit_ua", "Ml limit, N I_lr", "uA", i_limit * 1e6);
    out.add(Section::Bias, "v_ref_v", "V_ref", "V", v_ref);
    out.add(Section::Bias, "vy_q_v", "vy_q", "V", vy_q);

    // detector transfer and the window
    let cg1 = detector.cgg(i_m1, design.w_m1, 0.0)?;
    let coupling = cin / (cin + cg1);
    let level = |amplitude: f64| -> Result<(f64, f64, f64), Error> {
        let (average, fundamental) = detector_current(&detector, design.w_m1, i_m1, amplitude * coupling, i_limit)?;
        Ok((vy_q - rt * (average - i_m1), average, fundamental))
    };
    let (vy_lo, average_lo, _) = level(conditions.a_lo())?;
    let (vy_lower, _, _) = level(conditions.a_hi / 10f64.sqrt())?;
    let (vy_hi, average_hi, fundamental_hi) = level(conditions.a_hi)?;
    let (vy_detector_od, _, _) = level(conditions.a_overdrive())?;
    let vy_od = vy_detector_od;
    let window = Window {
        quiescent: conditions.v_inj - vy_q,
        lower: conditions.v_inj - vy_lower,
        upper: conditions.v_inj - vy_hi,
        clamp: conditions.v_inj - vy_od,
    };
    out.add(Section::Window, "i_hi_ua", "detector current at A_hi", "uA", average_hi * 1e6);
    out.add(Section::Window, "limit_margin", "Ml's limit over the detector current at A_hi", "", i_limit / average_hi);
    out.add(Section::Window, "coupling", "RFIN to g1, Cin / (Cin + Cgg,M1)", "", coupling);
    out.add(Section::Window, "vgw_q_v", "V_GW, no input", "V", window.quiescent);
    out.add(Section::Window, "vgw_lo_v", "V_GW at A_lo", "V", conditions.v_inj - vy_lo);
    out.add(Section::Window, "vgw_lower_v", "V_GW at A_hi / sqrt(10)", "V", window.lower);
    out.add(Section::Window, "vgw_hi_v", "V_GW at A_hi", "V", window.upper);
    out.add(Section::Window, "vy_od_detector_v", "vy under overdrive, held by Ml's limit", "V", vy_detector_od);
    out.add(Section::Window, "vgw_od_v", "V_GW under overdrive", "V", window.clamp);

    // phase and units at the upper carrier
    let upper_ghz = conditions.carriers_ghz[1];
    let target = PhaseTarget {
        frequency: upper_ghz * 1e9,
        source_resistance: conditions.inj_resistance,
        gate_capacitance: conditions.gate_capacitance,
        degrees: conditions.phase_target_deg,
        bypass_ratio: conditions.bypass_ratio,
        max_units: 200,
    };
    let varactor = |carrier_ghz: f64| Varactor { table: cv, corner, carrier_ghz };
    let bought = degrees_for_units(varactor(upper_ghz), window, target, design.cv_units)?;
    out.add(
        Section::Phase,
        "change_per_unit_ff",
        "change of C per unit, Cbyp in series",
        "fF",
        bought.change_per_unit * 1e15,
    );
    match units_for_phase(varactor(upper_ghz), window, target) {
        Ok(needed) => {
            out.add(
                Section::Phase,
                "change_needed_pf",
                "change of C needed for the target",
                "pF",
                needed.needed_change * 1e12,
            );
            out.add(Section::Phase, "units_needed", "units for the target", "", needed.units as f64);
        }
        // a window too narrow for the target is a finding of the report, not a failure
        Err(Error::Parameter { .. }) => {
            out.add(Section::Phase, "change_needed_pf", "change of C needed for the target", "pF", f64::NAN);
            out.add(Section::Phase, "units_needed", "units for the target", "", f64::NAN);
        }
        Err(error) => return Err(error),
    }
    out.add(
        Section::Phase,
        &format!("degrees_bought_{}mhz_deg", megahertz(upper_ghz)),
        &format!("degrees bought by the design's units, {} GHz", upper_ghz),
        "deg",
        bought.degrees,
    );
    let lower_carrier = degrees_for_units(
        varactor(conditions.carriers_ghz[0]),
        window,
        PhaseTarget { frequency: conditions.carriers_ghz[0] * 1e9, ..target },
        design.cv_units,
    )?;
    out.add(
        Section::Phase,
        &format!("degrees_bought_{}mhz_deg", megahertz(conditions.carriers_ghz[0])),
        &format!("the same at {} GHz", conditions.carriers_ghz[0]),
        "deg",
        lower_carrier.degrees,
    );
    out.add(Section::Phase, "cbyp_ratio", "Cbyp over CV,max", "", cbyp / bought.cv_max);

    for carrier in &conditions.carriers_ghz {
        let ratio = port_ratio(varactor(*carrier), design.cv_units, cbyp, conditions.inj_wiring, window)?;
        let key = format!("cv_ratio_{}mhz", megahertz(*carrier));
        out.add(Section::PortRatio, &key, &format!("C(INJ) no input over overdrive, {} GHz", carrier), "", ratio);
    }

    // devices of the loop
    let half_tail = i_tail / 2.0;
    let pair_vsb = pair_bias(&pair, design, half_tail, vdd, v_ref)?;
    let gm1 = pair.gm(half_tail, design.w_mp, pair_vsb)?;
    let gm_load = load.gm(half_tail, design.w_mn, 0.0)?;
    let i_rt_q = (vy_q - v_ref) / rt;
    let i_m2 = i_m3 - i_rt_q;
    let i_m2_hi = i_m3 - (vy_hi - v_ref) / rt;
    let gm2 = output_n.gm(positive("M2 current", i_m2)?, design.w_m2, 0.0)?;
    let gm3 = output_p.gm(i_m3, design.w_m3, 0.0)?;
    let cg3 = output_p.cgg(i_m3, design.w_m3, 0.0)?;
    let follow = cac / (cac + cg3);
    let gm_out = gm2 + gm3 * follow;
    let cc_eff = cc + output_n.gate_drain_overlap(design.w_m2)? + output_p.gate_drain_overlap(design.w_m3)? * follow;
    let drains = output_n.drain_junction(design.w_m2)? + output_p.drain_junction(design.w_m3)?;
    let c1 = output_n.cgg(i_m2, design.w_m2, 0.0)?
        + series(cac, cg3)
        + pair.drain_junction(design.w_mp)?
        + load.drain_junction(design.w_mn)?;

    // detector node capacitances and Ml's resistance at its limit
    let ml_vsb = n2;
    let r_ml = 1.0 / limiter.gm(i_limit, w_ml, ml_vsb)?;
    let cgg_ml = limiter.cgg(i_limit, w_ml, ml_vsb)?;
    let cdb_m1 = detector.drain_junction(design.w_m1)?;
    let c_n2 = limiter.drain_junction(w_ml)? + cgg_ml / 2.0;
    let c_m = pair.cgg(half_tail, design.w_mp, pair_vsb)? / 2.0
        + cgg_ml
        + limiter.drain_junction(2.0 * w_ml + design.w_mlr)?;

    // well on vy and the envelope-rate load, INJ at AC ground
    let cv_max_envelope =
        design.cv_units as f64 * cv.capacitance(corner, conditions.carriers_ghz[0], window.quiescent)?;
    let well_kit = devices.well(corner)?.capacitance(design.well_area_um2, design.well_perimeter_um, vy_q)?;
    let (estimate_low, estimate_high) = well_estimate(cv_max_envelope)?;
    out.add(Section::Well, "well_area_um2", "varactor well area", "um2", design.well_area_um2);
    out.add(Section::Well, "well_perimeter_um", "varactor well perimeter", "um", design.well_perimeter_um);
    out.add(
        Section::Well,
        "well_kit_ff",
        "kit's isolation-box n-well junction (ddnwpsub) at vy_q",
        "fF",
        well_kit * 1e15,
    );
    out.add(
        Section::Well,
        "well_estimate_low_ff",
        "50 fF per 200 fF of CV (design review, row 10)",
        "fF",
        estimate_low * 1e15,
    );
    out.add(
        Section::Well,
        "well_estimate_high_ff",
        "70 fF per 200 fF of CV (design review, row 10)",
        "fF",
        estimate_high * 1e15,
    );

    // the kit's junction where the well outline is known, else the upper estimate
    let well = if design.well_area_um2 > 0.0 { well_kit } else { estimate_high };
    out.add(Section::Well, "well_used_ff", "on vy in the loop and ripple figures", "fF", well * 1e15);
    let c_vy = cbyp + cv_max_envelope + well + drains;

    let shaper = Shaper { gm1, cc, rz, cc_eff, gm_out, c1, c_vy, rt, rq, c_m };
    let figures = shaper.loop_figures()?;
    let loop_bandwidth = shaper.bandwidth()?;
    out.add(Section::Loop, "gm1_ms", "gm1, Mp1 and Mp2", "mS", gm1 * 1e3);
    out.add(Section::Loop, "gm_out_ms", "gm_out, M2 and M3 through Cac", "mS", gm_out * 1e3);
    out.add(Section::Loop, "cc_eff_ff", "Cc_eff", "fF", cc_eff * 1e15);
    out.add(Section::Loop, "c_vy_pf", "C_vy at envelope rates", "pF", c_vy * 1e12);
    out.add(Section::Loop, "c_m_ff", "C_m", "fF", c_m * 1e15);
    out.add(Section::Loop, "beta", "beta = Rq / (Rq + RT)", "", figures.beta);
    out.add(Section::Loop, "unity_mhz", "beta gm1 / (2 pi Cc_eff)", "MHz", figures.unity_hz / 1e6);
    out.add(Section::Loop, "c1_ff", "C1 at g2", "fF", c1 * 1e15);
    out.add(Section::Loop, "output_pole_mhz", "output pole gm_out / (2 pi C_vy)", "MHz", figures.output_pole_hz / 1e6);
    out.add(Section::Loop, "output_pole_c1_mhz", "output pole with C1", "MHz", figures.output_pole_c1_hz / 1e6);
    out.add(Section::Loop, "m_pole_mhz", "m-node pole", "MHz", figures.m_pole_hz / 1e6);
    out.add(Section::Loop, "zero_mhz", "nulling zero (negative: right half plane)", "MHz", figures.zero_hz / 1e6);
    out.add(Section::Loop, "crossover_mhz", "loop crossover", "MHz", figures.crossover_hz / 1e6);
    out.add(Section::Loop, "phase_margin_deg", "phase margin", "deg", figures.phase_margin_deg);
    out.add(Section::Loop, "closed_loop_mhz", "closed-loop -3 dB", "MHz", loop_bandwidth / 1e6);
    out.add(Section::Loop, "peaking_db", "closed-loop peaking", "dB", 20.0 * shaper.peaking()?.log10());

    // detector pole and bandwidth, also with RF four times longer
    let f_d = detector_pole(cf, cdb_m1, c_n2, rf, r_ml)?;
    let f_d_ladder = detector_pole_ladder(cf, cdb_m1, c_n2, rf, r_ml)?;
    let f_d_long = detector_pole(cf, cdb_m1, c_n2, 4.0 * rf, r_ml)?;
    out.add(Section::Detector, "r_ml_ohm", "r_Ml at Ml's limit", "ohm", r_ml);
    out.add(Section::Detector, "c_n2_ff", "C at n2", "fF", c_n2 * 1e15);
    out.add(Section::Detector, "f_d_mhz", "f_d, lumped", "MHz", f_d / 1e6);
    out.add(Section::Detector, "f_d_ladder_mhz", "f_d, open-circuit time constants", "MHz", f_d_ladder / 1e6);
    out.add(
        Section::Detector,
        "bw_two_pole_mhz",
        "f_d with the closed loop as two real poles",
        "MHz",
        two_pole_bandwidth(f_d, loop_bandwidth)? / 1e6,
    );
    out.add(Section::Detector, "envelope_bw_mhz", "envelope bandwidth", "MHz", envelope_bandwidth(f_d, &shaper)? / 1e6);
    out.add(Section::Detector, "f_d_rf4_mhz", "f_d with RF x 4", "MHz", f_d_long / 1e6);
    out.add(
        Section::Detector,
        "envelope_bw_rf4_mhz",
        "envelope bandwidth with RF x 4",
        "MHz",
        envelope_bandwidth(f_d_long, &shaper)? / 1e6,
    );
    let drop = |rf: f64| vdd - v_ref - i_limit * (rf + r_ml);
    let vdsat = 2.0 / detector.point(i_limit, design.w_m1, 0.0)?.gm_id;
    out.add(Section::Detector, "m1_vsd_v", "M1 V_SD at Ml's limit", "V", drop(rf));
    out.add(Section::Detector, "m1_vsd_rf4_v", "M1 V_SD at Ml's limit, RF x 4", "V", drop(4.0 * rf));
    out.add(Section::Detector, "m1_vdsat_v", "M1 saturation voltage at Ml's limit, 2 Id / gm", "V", vdsat);

    // step delay between A_lo and A_hi, as half-wave peaks over the quiescent current
    let from = PI * (average_lo - i_m1);
    let to = PI * (average_hi - i_m1);
    let poles = [f_d, loop_bandwidth];
    out.add(
        Section::Delay,
        "plain_step_ns",
        "plain step through f_d and the closed loop",
        "ns",
        step_delay(&poles)? * 1e9,
    );
    for carrier in &conditions.carriers_ghz {
        let delays = step_delays(&poles, carrier * 1e9, from, to)?;
        let (name, value) = worst(&delays)?;
        out.add(
            Section::Delay,
            &format!("step_delay_{}mhz_ns", megahertz(*carrier)),
            &format!("worst at {} GHz ({})", carrier, name),
            "ns",
            value * 1e9,
        );
    }

    // slew over the whole swing
    let swing = vy_q - vy_od;
    let vgs2 = output_n.vgs(i_m2, design.w_m2, 0.0)?;
    let tail_node = vdd - pair_vsb;
    let m2_peak = square_law_peak(&output_n, design.w_m2, i_m2, (tail_node - 0.2 - vgs2).max(0.0))?;
    let m3_peak = square_law_peak(&output_p, design.w_m3, i_m3, (vgs2 - 0.2).max(0.0) * follow)?;
    let slew = slew(i_tail, cc_eff, c_vy, (m2_peak - i_m3).max(1e-9), m3_peak, positive("swing", swing)?)?;
    out.add(
        Section::Slew,
        "falling_v_ns",
        &format!("falling, {}", slew.falling_limit),
        "V/ns",
        slew.falling_rate / 1e9,
    );
    out.add(Section::Slew, "rising_v_ns", &format!("rising, {}", slew.rising_limit), "V/ns", slew.rising_rate / 1e9);
    out.add(Section::Slew, "swing_v", "vy swing, no input to overdrive", "V", swing);
    out.add(Section::Slew, "falling_half_ns", "half the swing, falling", "ns", slew.falling_half_time * 1e9);
    out.add(Section::Slew, "rising_half_ns", "half the swing, rising", "ns", slew.rising_half_time * 1e9);

    // supply at three states
    let branches = |m1: f64| -> Vec<(String, f64)> {
        vec![
            ("Mb and Rref".to_string(), i_ref),
            ("M1".to_string(), m1),
            ("Mr and Rbias".to_string(), i_bias),
            ("Mlp".to_string(), i_lr),
            ("Mt".to_string(), i_tail),
            ("M3".to_string(), i_m3),
            ("Rv1 and Rv2".to_string(), vdd / (r(design.rv1) + r(design.rv2))),
        ]
    };
    out.add(Section::Supply, "idd_q_ma", "no input", "mA", supply(&branches(i_m1))? * 1e3);
    out.add(Section::Supply, "idd_hi_ma", "at A_hi", "mA", supply(&branches(average_hi))? * 1e3);
    out.add(Section::Supply, "idd_od_ma", "overdrive, detector at Ml's limit", "mA", supply(&branches(i_limit))? * 1e3);

    // ripple at A_hi, vy loaded at the carrier by Cbyp and CV to an RF-grounded INJ
    for carrier in &conditions.carriers_ghz {
        let cv_hi = design.cv_units as f64 * cv.capacitance(corner, *carrier, window.upper)?;
        let at_carrier = Shaper { c_vy: cbyp + cv_hi + well + drains, ..shaper };
        let ripple = carrier_ripple(fundamental_hi, carrier * 1e9, f_d, &at_carrier)?;
        out.add(
            Section::Ripple,
            &format!("ripple_{}mhz_mv", megahertz(*carrier)),
            &format!("peak at A_hi, {} GHz", carrier),
            "mV",
            ripple * 1e3,
        );
    }

    // transfer over the bench's eleven levels, the detector's average through RT
    let mut amplitudes = Vec::new();
    let mut changes = Vec::new();
    for k in 0..11 {
        let amplitude = conditions.a_lo() * 10f64.powf(k as f64 * conditions.range_db / 10.0 / 20.0);
        amplitudes.push(amplitude);
        changes.push(level(amplitude)?.0 - vy_q);
    }
    let (exponent, deviation) = power_law_fit(&amplitudes, &changes)?;
    out.add(Section::Transfer, "transfer_exponent", "power-law exponent of vy's change", "", exponent);
    out.add(Section::Transfer, "transfer_dev_db", "largest residual", "dB", deviation);
    out.add(Section::Transfer, "transfer_lo_mv", "vy's change at A_lo", "mV", changes[0] * 1e3);
    out.add(Section::Transfer, "transfer_hi_mv", "vy's change at A_hi", "mV", changes[10] * 1e3);

    // slow nodes
    let tau_g3 = r(design.rb3) * (cac + cg3);
    let step_g2 = output_n.vgs(positive("M2 current at A_hi", i_m2_hi)?, design.w_m2, 0.0)? - vgs2;
    out.add(Section::Settling, "tau_g3_ns", "M3 gate, Rb3 (Cac + Cg,M3)", "ns", tau_g3 * 1e9);
    out.add(Section::Settling, "step_g3_mv", "M3 gate step, no input to A_hi", "mV", step_g2 * follow * 1e3);
    out.add(
        Section::Settling,
        "settle_g3_ns",
        "M3 gate within the drift bound",
        "ns",
        settling_time(tau_g3, step_g2 * follow, conditions.drift_bound)? * 1e9,
    );
    let tau_g1 = r(design.riso) * (cin + cg1);
    out.add(Section::Settling, "tau_g1_ns", "detector gate, Riso (Cin + Cgg,M1)", "ns", tau_g1 * 1e9);

    // device voltages under the overdrive: g1 swings about Mb's gate, and while Ml holds its
    // limit M1 sits in triode with vx near VDD, lifted further through M1's gate-drain overlap
    // whenever g1 rises past VDD and M1 turns off
    let g1_q = vdd - vsd_b;
    let swing_g1 = coupling * conditions.a_overdrive();
    let cgd_m1 = detector.gate_drain_overlap(design.w_m1)?;
    let lift = swing_g1 * cgd_m1 / (cgd_m1 + cf + cdb_m1);
    let vx_peak = vdd + lift;
    let gate_drain = (g1_q + swing_g1 - (v_ref + i_m1 * rf)).max(vx_peak - (g1_q - swing_g1));
    out.add(Section::Stress, "g1_high_v", "g1 at the top of the overdrive swing", "V", g1_q + swing_g1);
    out.add(Section::Stress, "g1_low_v", "g1 at the bottom of the overdrive swing", "V", g1_q - swing_g1);
    out.add(Section::Stress, "vx_peak_v", "vx peak, across CF and Ml's drain to bulk", "V", vx_peak);
    out.add(Section::Stress, "m1_gate_drain_v", "M1 gate to drain", "V", gate_drain);
    out.add(Section::Stress, "max_v", "largest MOS or MIM terminal pair", "V", vx_peak.max(gate_drain));
    out.add(Section::Stress, "riso_body_v", "Riso's g1 end to its substrate terminal", "V", g1_q + swing_g1);

    // quiescent mismatch
    let matched = |mos: &Mos, current: f64, w: f64, vsb: f64| -> Result<Matched, Error> {
        Ok(Matched {
            sigma_vt: mos.sigma_vt(w)?,
            sigma_beta: mos.sigma_beta(w)?,
            gm_id: mos.point(current, w, vsb)?.gm_id,
        })
    };
    let offset = pair_offset_sigma(
        matched(&pair, half_tail, design.w_mp, pair_vsb)?,
        matched(&load, half_tail, design.w_mn, 0.0)?,
        gm_load / gm1,
    )?;
    let sigma_m1 =
        mirror_sigma(i_m1, matched(&detector, i_ref, design.w_mb, 0.0)?, matched(&detector, i_m1, design.w_m1, 0.0)?)?;
    let sigma_lr =
        mirror_sigma(i_lr, matched(&mirror, i_bias, design.w_mr, 0.0)?, matched(&mirror, i_lr, design.w_mlp, 0.0)?)?;
    out.add(
        Section::Mismatch,
        "offset_sigma_mv",
        "Mp1 and Mp2 offset sigma, the kit's Pelgrom coefficients",
        "mV",
        offset * 1e3,
    );
    out.add(Section::Mismatch, "i_m1_sigma_ua", "M1 current sigma", "uA", sigma_m1 * 1e6);
    out.add(Section::Mismatch, "i_lr_sigma_ua", "I_lr sigma", "uA", sigma_lr * 1e6);
    out.add(
        Section::Mismatch,
        "vy_q_sigma_mv",
        "vy_q sigma",
        "mV",
        quiescent_sigma(offset, rt, rq, &[sigma_m1, sigma_lr])? * 1e3,
    );

    // area
    if !design.primitives.is_empty() {
        let parts: Vec<(String, f64)> = design.primitives.iter().map(|p| (p.name.clone(), p.area_um2)).collect();
        out.add(Section::Area, "primitives_um2", "primitives with their rings", "um2", parts.iter().map(|p| p.1).sum());
        out.add(
            Section::Area,
            "area_um2",
            &format!("block, overhead x {}", design.overhead),
            "um2",
            area(&parts, design.overhead)?,
        );
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::phase_injector::sizing::design_of;
    use crate::design::phase_injector::{Injector, Values};

    /// The block's own design point, the one the report sizes.
    fn block() -> Design {
        let values = Values::reference();
        design_of(&values, &Injector::new(&values).unwrap()).unwrap()
    }

    fn tables() -> (DeviceTable, CvTable) {
        (
            DeviceTable::parse(include_str!("../devices.csv"), "devices.csv").unwrap(),
            CvTable::parse(include_str!("../varactor_cv.csv"), "varactor_cv.csv").unwrap(),
        )
    }

    #[test]
    fn predicts_every_report_corner() {
        let (devices, cv) = tables();
        let design = block();
        for corner in REPORT_CORNERS {
            let predictions = predict(&design, &Conditions::reference(), &devices, &cv, corner).unwrap();
            // only a target out of reach is left without a value
            let open = ["change_needed_pf", "units_needed"];
            for figure in &predictions.figures {
                assert!(
                    figure.value.is_finite() || (figure.value.is_nan() && open.contains(&figure.key.as_str())),
                    "{} {}",
                    corner,
                    figure.key
                );
            }
        }
    }

    #[test]
    fn quiescent_point_agrees_with_the_hand_formula() {
        let (devices, cv) = tables();
        let design = block();
        let predictions = predict(&design, &Conditions::reference(), &devices, &cv, "tt").unwrap();

        // vy_q = V_ref (1 + RT / Rq) - RT (I_M1 + I_lr) with the predicted currents, the strings
        // at their typical values at tt
        let v_ref = predictions.get("v_ref_v").unwrap();
        let currents = (predictions.get("i_m1_ua").unwrap() + predictions.get("i_lr_ua").unwrap()) * 1e-6;
        let vy_q = v_ref * (1.0 + design.rt / design.rq) - design.rt * currents;
        assert!((predictions.get("vy_q_v").unwrap() - vy_q).abs() < 1e-9);
        assert!((v_ref - 3.3 * design.rv2 / (design.rv1 + design.rv2)).abs() < 1e-12);
        assert!((v_ref - 1.0).abs() < 0.01);
    }

    #[test]
    fn a_corner_missing_from_a_table_fails() {
        let (devices, cv) = tables();
        let text = predict(&block(), &Conditions::reference(), &devices, &cv, "nokit").unwrap_err().to_string();
        assert!(text.contains("no rows for corner nokit"), "{}", text);

        let zero = Design { cv_units: 0, ..block() };
        assert!(predict(&zero, &Conditions::reference(), &devices, &cv, "tt").is_err());
    }
}
