use super::bias::Quiescent;
use super::design::{Parts, Section, Table};
use super::window::Control;
use super::{non_negative, Design};
use crate::Error;

/// Supply current with no input, at A_hi and under the overdrive.
pub(super) fn currents(
    design: &Design,
    parts: &Parts,
    vdd: f64,
    point: &Quiescent,
    control: &Control,
) -> Result<Table, Error> {
    let branches = |m1: f64| -> Vec<(String, f64)> {
        vec![
            ("Mb and Rref".to_string(), point.i_ref),
            ("M1".to_string(), m1),
            ("Mr and Rbias".to_string(), point.i_bias),
            ("Mlp".to_string(), point.i_lr),
            ("Mt".to_string(), point.i_tail),
            ("M3".to_string(), point.i_m3),
            ("Rv1 and Rv2".to_string(), vdd / (parts.r(design.rv1) + parts.r(design.rv2))),
        ]
    };

    let mut table = Table::new(Section::Supply);
    table.add("idd_q_ma", "no input", "mA", supply(&branches(point.i_m1))? * 1e3);
    table.add("idd_hi_ma", "at A_hi", "mA", supply(&branches(control.average_hi))? * 1e3);
    table.add("idd_od_ma", "overdrive, detector at Ml's limit", "mA", supply(&branches(point.i_limit))? * 1e3);
    Ok(table)
}

/// Sum of the branch currents drawn from VDD.
pub fn supply(branches: &[(String, f64)]) -> Result<f64, Error> {
    let mut total = 0.0;
    for (name, current) in branches {
        total += non_negative(name, *current)?;
    }
    Ok(total)
}

#[cfg(test)]
mod tests {
    use super::super::common::tests::close;
    use super::*;

    #[test]
    fn supply_by_hand() {
        let branches = vec![("tail".to_string(), 200e-6), ("M3".to_string(), 600e-6)];
        assert!(close(supply(&branches).unwrap(), 800e-6, 1e-12));
        assert!(supply(&[("M3".to_string(), -1e-6)]).unwrap_err().to_string().contains("M3"));
    }
}
