use super::design::{Section, Table};
use super::{positive, Design};
use crate::Error;

/// Block area from the primitives' own areas; no figures for a design that gives none.
pub(super) fn block(design: &Design) -> Result<Table, Error> {
    let mut table = Table::new(Section::Area);
    if !design.primitives.is_empty() {
        let parts: Vec<(String, f64)> = design.primitives.iter().map(|p| (p.name.clone(), p.area_um2)).collect();
        table.add("primitives_um2", "primitives with their rings", "um2", parts.iter().map(|p| p.1).sum());
        table.add("area_um2", &format!("block, overhead x {}", design.overhead), "um2", area(&parts, design.overhead)?);
    }
    Ok(table)
}

/// Block area from its primitives' areas (um2) and a ring and routing overhead factor.
pub fn area(primitives: &[(String, f64)], overhead: f64) -> Result<f64, Error> {
    if overhead.is_nan() || overhead < 1.0 {
        return Err(Error::parameter("overhead", overhead, "must be 1 or more"));
    }
    if primitives.is_empty() {
        return Err(Error::Input("no primitive areas to add".to_string()));
    }
    let mut total = 0.0;
    for (name, value) in primitives {
        total += positive(name, *value)?;
    }
    Ok(total * overhead)
}

#[cfg(test)]
mod tests {
    use super::super::common::tests::close;
    use super::*;

    #[test]
    fn area_by_hand() {
        let parts = vec![("m1".to_string(), 100.0), ("cbyp".to_string(), 1000.0)];
        assert!(close(area(&parts, 1.5).unwrap(), 1650.0, 1e-12));
        assert!(area(&parts, 0.9).is_err());
        assert!(area(&[], 1.5).is_err());
    }
}
