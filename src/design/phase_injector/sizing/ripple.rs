use super::design::{megahertz, Conditions, Section, Table};
use super::shaper::{Closed, Shaper};
use super::window::Control;
use super::{non_negative, positive, CvTable, Design};
use crate::Error;

/// Ripple at A_hi, vy loaded at the carrier by Cbyp and CV to an RF-grounded INJ.
pub(super) fn carrier(
    design: &Design,
    conditions: &Conditions,
    cv: &CvTable,
    corner: &str,
    control: &Control,
    closed: &Closed,
    f_d: f64,
) -> Result<Table, Error> {
    let mut table = Table::new(Section::Ripple);
    for carrier in &conditions.carriers_ghz {
        let cv_hi = design.cv_units as f64 * cv.capacitance(corner, *carrier, control.window.upper)?;
        let at_carrier = closed.with_varactor(cv_hi);
        let ripple = carrier_ripple(control.fundamental_hi, carrier * 1e9, f_d, &at_carrier)?;
        table.add(
            &format!("ripple_{}mhz_mv", megahertz(*carrier)),
            &format!("peak at A_hi, {} GHz", carrier),
            "mV",
            ripple * 1e3,
        );
    }
    Ok(table)
}

/// Transfer over the bench's eleven levels, the detector's average through RT.
pub(super) fn transfer(conditions: &Conditions, control: &Control, vy_q: f64) -> Result<Table, Error> {
    let mut amplitudes = Vec::new();
    let mut changes = Vec::new();
    for k in 0..11 {
        let amplitude = conditions.a_lo() * 10f64.powf(k as f64 * conditions.range_db / 10.0 / 20.0);
        amplitudes.push(amplitude);
        changes.push(control.levels.at(amplitude)?.vy - vy_q);
    }
    let (exponent, deviation) = power_law_fit(&amplitudes, &changes)?;

    let mut table = Table::new(Section::Transfer);
    table.add("transfer_exponent", "power-law exponent of vy's change", "", exponent);
    table.add("transfer_dev_db", "largest residual", "dB", deviation);
    table.add("transfer_lo_mv", "vy's change at A_lo", "mV", changes[0] * 1e3);
    table.add("transfer_hi_mv", "vy's change at A_hi", "mV", changes[10] * 1e3);
    Ok(table)
}

/// Peak carrier ripple on vy: the detector current's fundamental through the detector pole
/// and the closed loop, the loop's output pole set by C_vy at the carrier.
pub fn carrier_ripple(fundamental: f64, carrier: f64, detector_pole: f64, shaper: &Shaper) -> Result<f64, Error> {
    let fundamental = non_negative("fundamental", fundamental)?;
    let carrier = positive("carrier", carrier)?;
    let pole = positive("detector pole", detector_pole)?;
    let through_rc = fundamental / (1.0 + (carrier / pole).powi(2)).sqrt();
    Ok(through_rc * shaper.transimpedance(carrier)?)
}

/// Least-squares power law of `changes` against `amplitudes`, in dB against dB: the exponent and
/// the largest absolute residual (dB).
pub fn power_law_fit(amplitudes: &[f64], changes: &[f64]) -> Result<(f64, f64), Error> {
    if amplitudes.len() != changes.len() || amplitudes.len() < 3 {
        return Err(Error::Input(format!(
            "a power law needs three or more amplitude and change pairs, not {} and {}",
            amplitudes.len(),
            changes.len()
        )));
    }
    let mut points = Vec::new();
    for (amplitude, change) in amplitudes.iter().zip(changes) {
        let x = 20.0 * positive("amplitude", *amplitude)?.log10();
        let y = 20.0 * positive("change", change.abs())?.log10();
        points.push((x, y));
    }

    let n = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / n;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    if sxx == 0.0 {
        return Err(Error::Input("the amplitudes of a power law must differ".to_string()));
    }
    let exponent = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum::<f64>() / sxx;
    let deviation = points.iter().map(|p| (p.1 - mean_y - exponent * (p.0 - mean_x)).abs()).fold(0.0, f64::max);
    Ok((exponent, deviation))
}

#[cfg(test)]
mod tests {
    use super::super::common::tests::close;
    use super::super::shaper::tests::shaper;
    use super::*;
    use std::f64::consts::SQRT_2;

    fn staircase() -> Vec<f64> {
        (0..11).map(|k| 0.04 * 10f64.powf(2.05 * k as f64 / 20.0)).collect()
    }

    #[test]
    fn an_exact_power_law_has_no_residual() {
        let amplitudes = staircase();
        let changes: Vec<f64> = amplitudes.iter().map(|a| -3.0 * a.powf(1.7)).collect();
        let (exponent, deviation) = power_law_fit(&amplitudes, &changes).unwrap();
        assert!(close(exponent, 1.7, 1e-9));
        assert!(deviation < 1e-9);
    }

    #[test]
    fn a_kink_of_the_top_three_levels_leaves_27_55_of_it() {
        // a step of h on the top three of eleven points x = 0..10: the fitted line's residual at
        // x = 7 is h (1 - 3/11 - (7 - 5) 27/110) = 27 h / 55
        let amplitudes = staircase();
        for (kink, order) in [(1.5, 1.0), (1.5, -1.0)] {
            let changes: Vec<f64> = amplitudes
                .iter()
                .enumerate()
                .map(|(k, a)| a * a * if k >= 8 { 10f64.powf(order * kink / 20.0) } else { 1.0 })
                .collect();
            let (_, deviation) = power_law_fit(&amplitudes, &changes).unwrap();
            assert!(close(deviation, 27.0 * kink / 55.0, 1e-9), "{} {}", order, deviation);
        }
    }

    #[test]
    fn a_power_law_needs_three_positive_points() {
        assert!(power_law_fit(&[0.1, 0.2], &[1.0, 2.0]).is_err());
        assert!(power_law_fit(&[0.1, 0.2, 0.3], &[1.0, 2.0]).is_err());
        assert!(power_law_fit(&[0.1, 0.2, 0.3], &[1.0, 0.0, 2.0]).is_err());
        assert!(power_law_fit(&[0.1, 0.1, 0.1], &[1.0, 2.0, 3.0]).is_err());
    }

    #[test]
    fn ripple_by_hand_at_a_low_loop_gain() {
        // a tiny gm1 leaves the loop open: vy barely moves and the ripple tends to zero
        let open = Shaper { gm1: 1e-12, ..shaper() };
        assert!(carrier_ripple(100e-6, 0.9e9, 400e6, &open).unwrap() < 1e-9);

        // a wide loop holds RT: 100 uA through a pole at the carrier, 1/sqrt(2), into 10 k
        let wide = Shaper { gm1: 1e3, gm_out: 1e3, ..shaper() };
        let ripple = carrier_ripple(100e-6, 0.9e9, 0.9e9, &wide).unwrap();
        assert!(close(ripple, 100e-6 / SQRT_2 * 10e3, 1e-3), "{}", ripple);
    }
}
