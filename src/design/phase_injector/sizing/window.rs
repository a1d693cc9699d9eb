use std::f64::consts::PI;

use super::bias::Quiescent;
use super::common::{degrees, series};
use super::design::{megahertz, Conditions, Parts, Section, Table};
use super::detector::detector_current;
use super::{non_negative, positive, CvTable, Design, DeviceTable, Mos};
use crate::Error;

/// vy against the carrier amplitude at RFIN, through the detector's average current into RT.
pub(super) struct Levels<'a> {
    detector: &'a Mos,
    w_m1: f64,
    i_m1: f64,
    coupling: f64,
    i_limit: f64,
    vy_q: f64,
    rt: f64,
}

/// vy at one amplitude with the detector current's average and fundamental.
pub(super) struct Level {
    pub vy: f64,
    pub average: f64,
    pub fundamental: f64,
}

impl Levels<'_> {
    pub fn at(&self, amplitude: f64) -> Result<Level, Error> {
        let (average, fundamental) =
            detector_current(self.detector, self.w_m1, self.i_m1, amplitude * self.coupling, self.i_limit)?;
        Ok(Level { vy: self.vy_q - self.rt * (average - self.i_m1), average, fundamental })
    }
}

/// The detector's transfer and the window it sets.
pub(super) struct Control<'a> {
    pub levels: Levels<'a>,
    pub window: Window,
    pub cg1: f64,
    pub coupling: f64,
    pub average_lo: f64,
    pub average_hi: f64,
    pub fundamental_hi: f64,
    pub vy_hi: f64,
    pub vy_od: f64,
}

pub(super) fn control<'a>(
    design: &Design,
    conditions: &Conditions,
    parts: &'a Parts,
    point: &Quiescent,
) -> Result<(Table, Control<'a>), Error> {
    let cin = parts.c(design.cin);
    let cg1 = parts.detector.cgg(point.i_m1, design.w_m1, 0.0)?;
    let coupling = cin / (cin + cg1);
    let levels = Levels {
        detector: &parts.detector,
        w_m1: design.w_m1,
        i_m1: point.i_m1,
        coupling,
        i_limit: point.i_limit,
        vy_q: point.vy_q,
        rt: parts.r(design.rt),
    };
    let lo = levels.at(conditions.a_lo())?;
    let lower = levels.at(conditions.a_hi / 10f64.sqrt())?;
    let hi = levels.at(conditions.a_hi)?;
    let vy_od = levels.at(conditions.a_overdrive())?.vy;
    let window = Window {
        quiescent: conditions.v_inj - point.vy_q,
        lower: conditions.v_inj - lower.vy,
        upper: conditions.v_inj - hi.vy,
        clamp: conditions.v_inj - vy_od,
    };

    let mut table = Table::new(Section::Window);
    table.add("i_hi_ua", "detector current at A_hi", "uA", hi.average * 1e6);
    table.add("limit_margin", "Ml's limit over the detector current at A_hi", "", point.i_limit / hi.average);
    table.add("coupling", "RFIN to g1, Cin / (Cin + Cgg,M1)", "", coupling);
    table.add("vgw_q_v", "V_GW, no input", "V", window.quiescent);
    table.add("vgw_lo_v", "V_GW at A_lo", "V", conditions.v_inj - lo.vy);
    table.add("vgw_lower_v", "V_GW at A_hi / sqrt(10)", "V", window.lower);
    table.add("vgw_hi_v", "V_GW at A_hi", "V", window.upper);
    table.add("vy_od_detector_v", "vy under overdrive, held by Ml's limit", "V", vy_od);
    table.add("vgw_od_v", "V_GW under overdrive", "V", window.clamp);

    let control = Control {
        levels,
        window,
        cg1,
        coupling,
        average_lo: lo.average,
        average_hi: hi.average,
        fundamental_hi: hi.fundamental,
        vy_hi: hi.vy,
        vy_od,
    };
    Ok((table, control))
}

/// Phase and unit count at the upper carrier, and the phase of the same units at the lower.
pub(super) fn phase(
    design: &Design,
    conditions: &Conditions,
    cv: &CvTable,
    corner: &str,
    parts: &Parts,
    window: Window,
) -> Result<Table, Error> {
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

    let mut table = Table::new(Section::Phase);
    table.add("change_per_unit_ff", "change of C per unit, Cbyp in series", "fF", bought.change_per_unit * 1e15);
    match units_for_phase(varactor(upper_ghz), window, target) {
        Ok(needed) => {
            table.add("change_needed_pf", "change of C needed for the target", "pF", needed.needed_change * 1e12);
            table.add("units_needed", "units for the target", "", needed.units as f64);
        }
        // a window too narrow for the target is a finding of the report, not a failure
        Err(Error::Parameter { .. }) => {
            table.add("change_needed_pf", "change of C needed for the target", "pF", f64::NAN);
            table.add("units_needed", "units for the target", "", f64::NAN);
        }
        Err(error) => return Err(error),
    }
    table.add(
        &format!("degrees_bought_{}mhz_deg", megahertz(upper_ghz)),
        &format!("degrees bought by the design's units, {} GHz", upper_ghz),
        "deg",
        bought.degrees,
    );

    let lower_ghz = conditions.carriers_ghz[0];
    let lower_carrier = degrees_for_units(
        varactor(lower_ghz),
        window,
        PhaseTarget { frequency: lower_ghz * 1e9, ..target },
        design.cv_units,
    )?;
    table.add(
        &format!("degrees_bought_{}mhz_deg", megahertz(lower_ghz)),
        &format!("the same at {} GHz", lower_ghz),
        "deg",
        lower_carrier.degrees,
    );
    table.add("cbyp_ratio", "Cbyp over CV,max", "", parts.c(design.cbyp) / bought.cv_max);
    Ok(table)
}

pub(super) fn ports(
    design: &Design,
    conditions: &Conditions,
    cv: &CvTable,
    corner: &str,
    parts: &Parts,
    window: Window,
) -> Result<Table, Error> {
    let cbyp = parts.c(design.cbyp);
    let mut table = Table::new(Section::PortRatio);
    for carrier in &conditions.carriers_ghz {
        let varactor = Varactor { table: cv, corner, carrier_ghz: *carrier };
        let ratio = port_ratio(varactor, design.cv_units, cbyp, conditions.inj_wiring, window)?;
        let key = format!("cv_ratio_{}mhz", megahertz(*carrier));
        table.add(&key, &format!("C(INJ) no input over overdrive, {} GHz", carrier), "", ratio);
    }
    for carrier in &conditions.carriers_ghz {
        let varactor = Varactor { table: cv, corner, carrier_ghz: *carrier };
        let wiring = conditions.inj_wiring + conditions.inj_wiring_extracted;
        let ratio = port_ratio(varactor, design.cv_units, cbyp, wiring, window)?;
        let label = format!("the same with {:.0} fF of extracted INJ wiring, {} GHz", wiring * 1e15, carrier);
        table.add(&format!("cv_ratio_wired_{}mhz", megahertz(*carrier)), &label, "", ratio);
    }
    Ok(table)
}

/// The varactor at envelope rates and its well, both on vy with INJ at AC ground.
pub(super) struct Well {
    pub cv_max_envelope: f64,
    pub used: f64,
}

pub(super) fn well(
    design: &Design,
    conditions: &Conditions,
    devices: &DeviceTable,
    cv: &CvTable,
    corner: &str,
    window: Window,
    vy_q: f64,
) -> Result<(Table, Well), Error> {
    let cv_max_envelope =
        design.cv_units as f64 * cv.capacitance(corner, conditions.carriers_ghz[0], window.quiescent)?;
    let well_kit = devices.well(corner)?.capacitance(design.well_area_um2, design.well_perimeter_um, vy_q)?;
    let (estimate_low, estimate_high) = well_estimate(cv_max_envelope)?;

    let mut table = Table::new(Section::Well);
    table.add("well_area_um2", "varactor well area", "um2", design.well_area_um2);
    table.add("well_perimeter_um", "varactor well perimeter", "um", design.well_perimeter_um);
    table.add("well_kit_ff", "kit's isolation-box n-well junction (ddnwpsub) at vy_q", "fF", well_kit * 1e15);
    table.add("well_estimate_low_ff", "50 fF per 200 fF of CV (design review, row 10)", "fF", estimate_low * 1e15);
    table.add("well_estimate_high_ff", "70 fF per 200 fF of CV (design review, row 10)", "fF", estimate_high * 1e15);

    // the kit's junction where the well outline is known, else the upper estimate
    let used = if design.well_area_um2 > 0.0 { well_kit } else { estimate_high };
    table.add("well_used_ff", "on vy in the loop and ripple figures", "fF", used * 1e15);
    Ok((table, Well { cv_max_envelope, used }))
}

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

/// Estimate of the varactor well capacitance, 50 fF to 70 fF per 200 fF of CV.
pub fn well_estimate(cv_max: f64) -> Result<(f64, f64), Error> {
    let cv_max = positive("CV,max", cv_max)?;
    Ok((cv_max * 50.0 / 200.0, cv_max * 70.0 / 200.0))
}

#[cfg(test)]
mod tests {
    use super::super::common::tests::close;
    use super::*;

    fn cv(rows: &[(f64, f64)]) -> CvTable {
        let mut text = String::from("corner,carrier_ghz,v_gw,c_ff\n");
        for carrier in ["0.9", "1.88"] {
            for (v, c) in rows {
                text += &format!("tt,{},{},{}\n", carrier, v, c);
            }
        }
        CvTable::parse(&text, "cv.csv").unwrap()
    }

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

    #[test]
    fn well_estimate_by_hand() {
        let (low, high) = well_estimate(400e-15).unwrap();
        assert!(close(low, 100e-15, 1e-12) && close(high, 140e-15, 1e-12));
    }
}
