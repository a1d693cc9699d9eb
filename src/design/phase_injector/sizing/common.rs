use std::f64::consts::PI;

use super::finite;
use crate::Error;

/// Series value of two capacitors.
pub fn series(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

pub(super) fn degrees(radians: f64) -> f64 {
    radians * 180.0 / PI
}

/// The greatest of labelled values, the first of equals.
pub fn worst(values: &[(String, f64)]) -> Result<(String, f64), Error> {
    let mut best: Option<&(String, f64)> = None;
    for value in values {
        finite(&value.0, value.1)?;
        if best.is_none_or(|b| value.1 > b.1) {
            best = Some(value);
        }
    }
    best.cloned().ok_or_else(|| Error::Input("no values to choose the worst of".to_string()))
}

/// The least of labelled values, the first of equals.
pub fn least(values: &[(String, f64)]) -> Result<(String, f64), Error> {
    let negated: Vec<(String, f64)> = values.iter().map(|(name, value)| (name.clone(), -value)).collect();
    worst(&negated).map(|(name, value)| (name, -value))
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub(super) struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }

    pub fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }

    pub fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
}

/// First frequency on a log scan from `low` to `high` where `magnitude` falls through `level`,
/// refined by bisection.
pub(super) fn bisect_down(magnitude: impl Fn(f64) -> f64, low: f64, high: f64, level: f64) -> Result<f64, Error> {
    let steps = 2000;
    let ratio = (high / low).powf(1.0 / steps as f64);
    let mut a = low;
    if magnitude(a) < level {
        return Err(Error::Input(format!("the response starts below {} at {} Hz", level, low)));
    }
    for _ in 0..steps {
        let b = a * ratio;
        if magnitude(b) < level {
            let (mut lo, mut hi) = (a, b);
            for _ in 0..100 {
                let mid = (lo * hi).sqrt();
                if magnitude(mid) >= level {
                    lo = mid;
                } else {
                    hi = mid;
                }
            }
            return Ok((lo * hi).sqrt());
        }
        a = b;
    }
    Err(Error::Input(format!("the response stays above {} up to {} Hz", level, high)))
}

#[cfg(test)]
pub(super) mod tests {
    use super::super::device_table::tests::small_table;
    use super::super::{DeviceTable, Mos, MosKind};
    use super::*;

    pub fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    pub fn small_nmos() -> Mos {
        let table = DeviceTable::parse(&small_table(), "devices.csv").unwrap();
        table.mos("tt", MosKind::HvNmos, 0.5).unwrap()
    }

    #[test]
    fn worst_and_least_in_both_orders() {
        let a = vec![("a".to_string(), 1.0), ("b".to_string(), 2.0)];
        let b = vec![("b".to_string(), 2.0), ("a".to_string(), 1.0)];

        assert_eq!(worst(&a).unwrap(), ("b".to_string(), 2.0));
        assert_eq!(worst(&b).unwrap(), ("b".to_string(), 2.0));
        assert_eq!(least(&a).unwrap(), ("a".to_string(), 1.0));
        assert_eq!(least(&b).unwrap(), ("a".to_string(), 1.0));
        assert!(worst(&[]).is_err());
        assert!(worst(&[("nan".to_string(), f64::NAN)]).is_err());
    }
}
