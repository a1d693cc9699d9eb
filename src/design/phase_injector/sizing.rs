mod block;
mod cv_table;
mod design;
mod device_table;
mod formulas;
mod report;

pub use block::{choose_a_hi, design_of, size, Sized, LIMIT_MARGIN};
pub use cv_table::CvTable;
pub use design::{megahertz, predict, Conditions, Design, Figure, Predictions, Primitive, Section, REPORT_CORNERS};
pub use device_table::{DeviceTable, Mos, MosKind, Passives, WellJunction};
pub use formulas::*;
pub use report::{read_simulated, report, Simulated};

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
