mod area;
mod bias;
mod block;
mod common;
mod cv_table;
mod delay;
mod design;
mod detector;
mod device_table;
mod report;
mod ripple;
mod shaper;
mod stress;
mod supply;
mod window;

pub use area::area;
pub use bias::{mirror_sigma, pair_offset_sigma, quiescent_output, quiescent_sigma, Matched};
pub use block::{choose_a_hi, design_of, size, Sized, LIMIT_MARGIN};
pub use common::{least, series, worst};
pub use cv_table::CvTable;
pub use delay::{rectified_step_delay, slew, square_law_peak, step_delay, step_delays, Crossing, Slew};
pub use design::{megahertz, predict, Conditions, Design, Figure, Predictions, Primitive, Section, REPORT_CORNERS};
pub use detector::{
    detector_current, detector_pole, detector_pole_ladder, device_current, envelope_bandwidth, two_pole_bandwidth,
};
pub use device_table::{DeviceTable, Mos, MosKind, Passives, WellJunction};
pub use report::{read_simulated, report, Simulated};
pub use ripple::{carrier_ripple, power_law_fit};
pub use shaper::{LoopFigures, Shaper};
pub use stress::settling_time;
pub use supply::supply;
pub use window::{
    change_for_phase, degrees_for_change, degrees_for_units, phase_deg, port_ratio, units_for_phase, well_estimate,
    PhaseTarget, UnitCount, Varactor, Window,
};

use std::path::Path;

use crate::Error;

fn finite(name: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(Error::parameter(name, value, "must be a finite number"))
    }
}

fn positive(name: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(Error::parameter(name, value, "must be positive and finite"))
    }
}

fn non_negative(name: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() && value >= 0.0 {
        Ok(value)
    } else {
        Err(Error::parameter(name, value, "must be zero or positive and finite"))
    }
}

fn read_text(path: &Path) -> Result<String, Error> {
    std::fs::read_to_string(path).map_err(|error| Error::Input(format!("cannot read {}: {}", path.display(), error)))
}

/// The fields of one CSV line, which must number exactly `columns`.
fn fields<'a>(line: &'a str, columns: usize, place: &str) -> Result<Vec<&'a str>, Error> {
    let fields: Vec<&str> = line.split(',').map(str::trim).collect();
    if fields.len() != columns {
        return Err(Error::Input(format!("{}: {} fields where {} are expected", place, fields.len(), columns)));
    }
    Ok(fields)
}

fn number(text: &str, what: &str, place: &str) -> Result<f64, Error> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(Error::Input(format!("{}: {} {:?} is not a finite number", place, what, text))),
    }
}
