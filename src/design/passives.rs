use crate::geom::Nm;
use crate::prim::{CapArray, Connection, ResString};
use crate::tech::sg13g2::*;
use crate::Error;

/// Largest relative error of a drawn resistor against its value.
pub const RESISTOR_TOLERANCE: f64 = 0.01;

/// Largest relative error of a drawn capacitor against its value.
pub const CAPACITOR_TOLERANCE: f64 = 0.02;

/// Longest rppd body of a resistor; a longer one is folded into more series segments.
pub const SEGMENT_LENGTH_LIMIT: Nm = 50_000;

/// Side of the largest square cap_cmim unit; a larger capacitor is split into a square array.
pub const UNIT_SIDE_LIMIT: Nm = 20_000;

/// Resistance in ohms of one rppd body at the typical corner, both end resistances included.
pub fn segment_resistance(width: Nm, length: Nm) -> f64 {
    let effective = (width + RPPD_WEFF_OFFSET + RPPD_XW) as f64;
    RPPD_SHEET_RESISTANCE * length as f64 / effective + 2.0 * end_resistance(width)
}

fn end_resistance(width: Nm) -> f64 {
    RPPD_END_RESISTANCE / (width as f64 * 1e-9)
}

pub fn string_resistance(string: &ResString) -> f64 {
    let one = segment_resistance(string.width(), string.length());
    match string.connection() {
        Connection::Series => one * string.segments() as f64,
        Connection::Parallel => one / string.segments() as f64,
    }
}

/// Capacitance in farads of a cap_cmim unit of square side `side`, area and perimeter terms.
fn square_unit(side: Nm) -> f64 {
    let side = side as f64 * 1e-3;
    (CMIM_AREA_CAP as f64 * side * side + CMIM_PERIMETER_CAP as f64 * 4.0 * side) * 1e-18
}

/// A series string of rppd bodies of width `width` that comes within the tolerance of
/// `ohms`, in as few segments as keep every body within the segment length limit.
pub fn resistor(ohms: f64, width: Nm) -> Result<ResString, Error> {
    positive("resistance", ohms, "ohm")?;
    let effective = (width + RPPD_WEFF_OFFSET + RPPD_XW) as f64;
    let body =
        |segments: u32| (ohms / segments as f64 - 2.0 * end_resistance(width)) * effective / RPPD_SHEET_RESISTANCE;
    let mut segments = 1;
    while segments < RPPD_MAX_SEGMENTS && body(segments) > SEGMENT_LENGTH_LIMIT as f64 {
        segments += 1;
    }

    let string = ResString::new(width, on_grid(body(segments), GRID), segments, Connection::Series)?;
    check_resistance(&string, ohms)?;
    Ok(string)
}

/// A square array of square cap_cmim units that comes within the tolerance of `farads`, in as
/// few units as keep every unit within the unit side limit.
pub fn capacitor(farads: f64) -> Result<CapArray, Error> {
    positive("capacitance", farads, "F")?;
    let per_side = (farads / square_unit(UNIT_SIDE_LIMIT)).sqrt().ceil().max(1.0).min(u32::MAX as f64) as u32;
    let unit = farads / (per_side as f64 * per_side as f64);

    // area term a s^2 plus perimeter term 4 p s, solved for s in um
    let area = CMIM_AREA_CAP as f64 * 1e-18;
    let perimeter = 4.0 * CMIM_PERIMETER_CAP as f64 * 1e-18;
    let side = (-perimeter + (perimeter * perimeter + 4.0 * area * unit).sqrt()) / (2.0 * area);

    let array = CapArray::new(on_grid(side * 1e3, 2 * GRID), on_grid(side * 1e3, 2 * GRID), per_side, per_side)?;
    check_capacitance(&array, farads)?;
    Ok(array)
}

/// Refuses a string whose resistance misses `ohms` by more than the tolerance.
pub fn check_resistance(string: &ResString, ohms: f64) -> Result<(), Error> {
    positive("resistance", ohms, "ohm")?;
    let drawn = string_resistance(string);
    let error = drawn / ohms - 1.0;
    if error.abs() > RESISTOR_TOLERANCE {
        return Err(Error::parameter(
            "resistance",
            format!("{} ohm", ohms),
            format!(
                "{} rppd segments of {} x {} nm make {:.1} ohm, {:+.2}% off, beyond the {}% tolerance",
                string.segments(),
                string.width(),
                string.length(),
                drawn,
                error * 100.0,
                RESISTOR_TOLERANCE * 100.0
            ),
        ));
    }
    Ok(())
}

/// Refuses an array whose capacitance misses `farads` by more than the tolerance.
pub fn check_capacitance(array: &CapArray, farads: f64) -> Result<(), Error> {
    positive("capacitance", farads, "F")?;
    let drawn = array.capacitance() * 1e-15;
    let error = drawn / farads - 1.0;
    if error.abs() > CAPACITOR_TOLERANCE {
        return Err(Error::parameter(
            "capacitance",
            format!("{:e} F", farads),
            format!(
                "{} cap_cmim units of {} x {} nm make {:e} F, {:+.2}% off, beyond the {}% tolerance",
                array.units(),
                array.unit_width(),
                array.unit_length(),
                drawn,
                error * 100.0,
                CAPACITOR_TOLERANCE * 100.0
            ),
        ));
    }
    Ok(())
}

fn positive(name: &str, value: f64, unit: &str) -> Result<(), Error> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(Error::parameter(name, format!("{} {}", value, unit), "must be a finite value above zero"))
    }
}

/// Nearest multiple of `step`, held within the range of a layout coordinate so that an
/// absurd value reaches the primitive's own check instead of wrapping.
fn on_grid(nm: f64, step: Nm) -> Nm {
    let limit = 1e15;
    (nm / step as f64).round().clamp(-limit, limit) as Nm * step
}

#[cfg(test)]
mod tests {
    use super::*;

    // operating points of the kit's rppd at res_typ and 27 C in ngspice, 10 mV across
    const KIT_RPPD: [(Nm, Nm, f64); 6] = [
        (500, 500, 393.906),
        (500, 10_000, 5218.125),
        (500, 100_000, 50_921.25),
        (1000, 10_000, 2639.170),
        (2000, 500, 99.612),
        (5000, 100_000, 5201.550),
    ];

    fn relative(a: f64, b: f64) -> f64 {
        (a / b - 1.0).abs()
    }

    #[test]
    fn segment_resistance_follows_the_kit_model() {
        for (width, length, kit) in KIT_RPPD {
            let computed = segment_resistance(width, length);
            assert!(relative(computed, kit) < 1e-5, "{} x {} nm: {} against {}", width, length, computed, kit);
        }
    }

    #[test]
    fn unit_capacitance_follows_the_kit_model() {
        // 1.5e-3 F/m2 over the area and 40 aF/um along the edge, 151.6 fF in ngspice at 10 x 10 um
        assert!(relative(square_unit(10_000), 151.6e-15) < 1e-9);
        let array = CapArray::new(10_000, 10_000, 1, 1).unwrap();
        assert!(relative(array.capacitance() * 1e-15, square_unit(10_000)) < 1e-12);
    }

    #[test]
    fn resistors_land_within_tolerance() {
        for (ohms, width) in [(300.0, 2000), (3e3, 1000), (6.25e3, 500), (50e3, 500), (270e3, 500), (2e6, 500)] {
            let string = resistor(ohms, width).unwrap();
            assert!(relative(string_resistance(&string), ohms) <= RESISTOR_TOLERANCE, "{}", ohms);
            assert!(string.length() <= SEGMENT_LENGTH_LIMIT, "{}", ohms);
            assert_eq!(string.connection(), Connection::Series);
            assert_eq!(string.width(), width);
        }
    }

    #[test]
    fn a_resistor_folds_only_past_the_segment_limit() {
        let full = segment_resistance(500, SEGMENT_LENGTH_LIMIT);
        assert_eq!(resistor(full * 0.999, 500).unwrap().segments(), 1);
        assert_eq!(resistor(full * 1.001, 500).unwrap().segments(), 2);
        assert_eq!(resistor(2.0 * full * 1.001, 500).unwrap().segments(), 3);
    }

    #[test]
    fn capacitors_land_within_tolerance() {
        for farads in [50e-15, 80e-15, 0.5e-12, 1.42e-12, 1.5e-12, 20e-12] {
            let array = capacitor(farads).unwrap();
            assert!(relative(array.capacitance() * 1e-15, farads) <= CAPACITOR_TOLERANCE, "{}", farads);
            assert!(array.unit_width() <= UNIT_SIDE_LIMIT + 2 * GRID, "{}", farads);
            assert_eq!((array.unit_width(), array.rows()), (array.unit_length(), array.columns()));
        }
    }

    #[test]
    fn a_capacitor_splits_only_past_the_unit_limit() {
        let full = square_unit(UNIT_SIDE_LIMIT);
        assert_eq!(capacitor(full * 0.999).unwrap().units(), 1);
        assert_eq!(capacitor(full * 1.001).unwrap().units(), 4);
        assert_eq!(capacitor(4.0 * full * 1.001).unwrap().units(), 9);
    }

    #[test]
    fn resistance_tolerance_edges_on_both_sides() {
        let string = ResString::new(500, 20_000, 3, Connection::Series).unwrap();
        let drawn = string_resistance(&string);
        for inside in [0.0099, -0.0099] {
            assert!(check_resistance(&string, drawn / (1.0 + inside)).is_ok(), "{}", inside);
        }
        for past in [0.0101, -0.0101] {
            let text = check_resistance(&string, drawn / (1.0 + past)).unwrap_err().to_string();
            assert!(text.starts_with("resistance = ") && text.contains("beyond the 1% tolerance"), "{}", text);
        }
    }

    #[test]
    fn capacitance_tolerance_edges_on_both_sides() {
        let array = CapArray::new(7000, 7000, 2, 2).unwrap();
        let drawn = array.capacitance() * 1e-15;
        for inside in [0.0199, -0.0199] {
            assert!(check_capacitance(&array, drawn / (1.0 + inside)).is_ok(), "{}", inside);
        }
        for past in [0.0201, -0.0201] {
            let text = check_capacitance(&array, drawn / (1.0 + past)).unwrap_err().to_string();
            assert!(text.starts_with("capacitance = ") && text.contains("beyond the 2% tolerance"), "{}", text);
        }
    }

    #[test]
    fn values_the_kit_cannot_draw_name_their_parameter() {
        let text = resistor(80.0, 2000).unwrap_err().to_string();
        assert!(text.starts_with("length = ") && text.contains("Rppd.e"), "{}", text);
        let text = resistor(1e3, 400).unwrap_err().to_string();
        assert!(text.starts_with("width = 400 nm") && text.contains("Rppd.a"), "{}", text);
        let text = capacitor(1e-15).unwrap_err().to_string();
        assert!(text.starts_with("unit_width = ") && text.contains("MIM.a"), "{}", text);
    }

    #[test]
    fn missing_and_garbled_values_are_refused() {
        for value in [0.0, -50e3, f64::NAN, f64::INFINITY] {
            let text = resistor(value, 500).unwrap_err().to_string();
            assert!(text.starts_with("resistance = ") && text.contains("above zero"), "{}", text);
            let text = capacitor(value).unwrap_err().to_string();
            assert!(text.starts_with("capacitance = ") && text.contains("above zero"), "{}", text);
        }
    }
}
