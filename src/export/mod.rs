pub mod cdl;
pub mod gds;
pub mod lef;
pub mod spice;

use crate::geom::Nm;

/// Nanometres as a SPICE or LEF micron figure, with no trailing zeros.
pub fn microns(nm: Nm) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let whole = nm.abs() / 1000;
    let fraction = nm.abs() % 1000;
    if fraction == 0 {
        format!("{}{}", sign, whole)
    } else {
        let digits = format!("{:03}", fraction);
        format!("{}{}.{}", sign, whole, digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::microns;

    #[test]
    fn microns_trim_zeros() {
        assert_eq!(microns(300), "0.3");
        assert_eq!(microns(2000), "2");
        assert_eq!(microns(32_005), "32.005");
        assert_eq!(microns(-450), "-0.45");
    }
}
