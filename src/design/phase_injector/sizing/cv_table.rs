use super::{fields, finite, number, positive};
use crate::Error;

const COLUMNS: &str = "corner,carrier_ghz,v_gw,c_ff";

/// C-V curve of one varactor unit at one corner and carrier, in V_GW order.
#[derive(Clone, Debug, PartialEq)]
struct Curve {
    corner: String,
    carrier_ghz: f64,
    v_gw: Vec<f64>,
    capacitance: Vec<f64>,
    last_line: usize,
}

/// The varactor unit's C-V table: unit capacitance against V_GW for every corner and carrier.
#[derive(Clone, Debug, PartialEq)]
pub struct CvTable {
    curves: Vec<Curve>,
}

impl CvTable {
    pub fn parse(text: &str, source: &str) -> Result<Self, Error> {
        let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line.trim()));
        let mut header = None;
        for (number, line) in lines.by_ref() {
            if !line.starts_with('#') {
                header = Some((number, line));
                break;
            }
        }
        match header {
            Some((_, line)) if line == COLUMNS => {}
            Some((number, line)) => {
                return Err(Error::Input(format!("{}:{}: columns {:?}, expected {:?}", source, number, line, COLUMNS)))
            }
            None => return Err(Error::Input(format!("{}: no column line, the table is empty", source))),
        }

        let mut curves: Vec<Curve> = Vec::new();
        for (line_number, line) in lines {
            let place = format!("{}:{}", source, line_number);
            let row = fields(line, 4, &place)?;
            let corner = row[0];
            if corner.is_empty() {
                return Err(Error::Input(format!("{}: no corner name", place)));
            }
            let carrier_ghz = number(row[1], "carrier_ghz", &place)?;
            let v_gw = number(row[2], "v_gw", &place)?;
            let c_ff = number(row[3], "c_ff", &place)?;
            if carrier_ghz <= 0.0 || c_ff <= 0.0 {
                return Err(Error::Input(format!("{}: carrier and capacitance must be positive", place)));
            }

            let same = |curve: &Curve| curve.corner == corner && same_carrier(curve.carrier_ghz, carrier_ghz);
            let index = match curves.iter().position(same) {
                Some(index) if index + 1 == curves.len() => index,
                Some(_) => {
                    return Err(Error::Input(format!(
                        "{}: {} at {} GHz resumes after another curve",
                        place, corner, carrier_ghz
                    )))
                }
                None => {
                    curves.push(Curve {
                        corner: corner.to_string(),
                        carrier_ghz,
                        v_gw: Vec::new(),
                        capacitance: Vec::new(),
                        last_line: line_number,
                    });
                    curves.len() - 1
                }
            };
            let curve = &mut curves[index];
            if curve.v_gw.last().is_some_and(|&last| v_gw <= last) {
                return Err(Error::Input(format!("{}: v_gw {} does not rise along the curve", place, v_gw)));
            }
            curve.v_gw.push(v_gw);
            curve.capacitance.push(c_ff * 1e-15);
            curve.last_line = line_number;
        }

        let table = CvTable { curves };
        table.check_complete(source)?;
        Ok(table)
    }

    /// Every corner must hold the same carriers and every curve the same V_GW grid.
    fn check_complete(&self, source: &str) -> Result<(), Error> {
        let first = self.curves.first().ok_or_else(|| Error::Input(format!("{}: the table holds no rows", source)))?;
        if first.v_gw.len() < 2 {
            return Err(Error::Input(format!("{}:{}: a curve needs two points at least", source, first.last_line)));
        }
        let carriers: Vec<f64> =
            self.curves.iter().filter(|c| c.corner == first.corner).map(|c| c.carrier_ghz).collect();
        for curve in &self.curves {
            let place = format!("{}:{}", source, curve.last_line);
            if curve.v_gw != first.v_gw {
                return Err(Error::Input(format!(
                    "{}: {} at {} GHz has {} points from {} V to {} V where {} at {} GHz has {} from {} V to {} V",
                    place,
                    curve.corner,
                    curve.carrier_ghz,
                    curve.v_gw.len(),
                    curve.v_gw[0],
                    curve.v_gw[curve.v_gw.len() - 1],
                    first.corner,
                    first.carrier_ghz,
                    first.v_gw.len(),
                    first.v_gw[0],
                    first.v_gw[first.v_gw.len() - 1],
                )));
            }
        }
        for corner in self.corners() {
            for carrier in &carriers {
                if !self.curves.iter().any(|c| c.corner == corner && same_carrier(c.carrier_ghz, *carrier)) {
                    let last =
                        self.curves.iter().filter(|c| c.corner == corner).map(|c| c.last_line).max().unwrap_or(0);
                    return Err(Error::Input(format!(
                        "{}:{}: corner {} has no curve at {} GHz",
                        source, last, corner, carrier
                    )));
                }
            }
            let count = self.curves.iter().filter(|c| c.corner == corner).count();
            if count != carriers.len() {
                let last = self.curves.iter().filter(|c| c.corner == corner).map(|c| c.last_line).max().unwrap_or(0);
                return Err(Error::Input(format!(
                    "{}:{}: corner {} has {} carriers where {} has {}",
                    source,
                    last,
                    corner,
                    count,
                    first.corner,
                    carriers.len()
                )));
            }
        }
        Ok(())
    }

    pub fn corners(&self) -> Vec<&str> {
        let mut corners: Vec<&str> = Vec::new();
        for curve in &self.curves {
            if !corners.contains(&curve.corner.as_str()) {
                corners.push(&curve.corner);
            }
        }
        corners
    }

    fn curve(&self, corner: &str, carrier_ghz: f64) -> Result<&Curve, Error> {
        self.curves
            .iter()
            .find(|curve| curve.corner == corner && same_carrier(curve.carrier_ghz, carrier_ghz))
            .ok_or_else(|| Error::Input(format!("the C-V table has no curve for {} at {} GHz", corner, carrier_ghz)))
    }

    /// The V_GW range that the table covers.
    pub fn range(&self) -> (f64, f64) {
        let v_gw = &self.curves[0].v_gw;
        (v_gw[0], v_gw[v_gw.len() - 1])
    }

    /// Unit capacitance in F at `v_gw`, linear between the table's points.
    pub fn capacitance(&self, corner: &str, carrier_ghz: f64, v_gw: f64) -> Result<f64, Error> {
        let curve = self.curve(corner, carrier_ghz)?;
        let v_gw = finite("v_gw", v_gw)?;
        let (low, high) = self.range();
        if v_gw < low || v_gw > high {
            return Err(Error::parameter("v_gw", v_gw, format!("outside the C-V table, {} V to {} V", low, high)));
        }
        let k = curve.v_gw.partition_point(|&v| v <= v_gw).clamp(1, curve.v_gw.len() - 1);
        let (v0, v1) = (curve.v_gw[k - 1], curve.v_gw[k]);
        let (c0, c1) = (curve.capacitance[k - 1], curve.capacitance[k]);
        Ok(c0 + (c1 - c0) * (v_gw - v0) / (v1 - v0))
    }

    /// Least and greatest unit capacitance over V_GW from `a` to `b`, table points and both ends.
    pub fn extremes(&self, corner: &str, carrier_ghz: f64, a: f64, b: f64) -> Result<(f64, f64), Error> {
        let (low, high) = (a.min(b), a.max(b));
        let curve = self.curve(corner, carrier_ghz)?;
        let mut values =
            vec![self.capacitance(corner, carrier_ghz, low)?, self.capacitance(corner, carrier_ghz, high)?];
        for (v, c) in curve.v_gw.iter().zip(&curve.capacitance) {
            if *v > low && *v < high {
                values.push(*c);
            }
        }
        let least = values.iter().cloned().fold(f64::INFINITY, f64::min);
        let greatest = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        Ok((positive("least capacitance", least)?, greatest))
    }
}

fn same_carrier(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "# written by a generator\ncorner,carrier_ghz,v_gw,c_ff\n";

    fn table(rows: &str) -> Result<CvTable, Error> {
        CvTable::parse(&format!("{}{}", HEADER, rows), "cv.csv")
    }

    fn message(result: Result<CvTable, Error>) -> String {
        result.unwrap_err().to_string()
    }

    fn two_corners() -> String {
        let mut rows = String::new();
        for corner in ["tt", "ss"] {
            for carrier in ["0.9", "1.88"] {
                rows += &format!("{c},{f},-2.0,40\n{c},{f},-1.0,30\n{c},{f},0.0,20\n", c = corner, f = carrier);
            }
        }
        rows
    }

    #[test]
    fn interpolates_between_points() {
        let cv = table(&two_corners()).unwrap();

        // a quarter of the way from -2 V to -1 V, 40 fF to 30 fF
        let c = cv.capacitance("tt", 1.88, -1.75).unwrap();

        assert!((c - 37.5e-15).abs() < 1e-20, "{}", c);
        assert!((cv.capacitance("ss", 0.9, 0.0).unwrap() - 20e-15).abs() < 1e-20);
        assert_eq!(cv.corners(), vec!["tt", "ss"]);
    }

    #[test]
    fn refuses_points_outside_the_table() {
        let cv = table(&two_corners()).unwrap();

        assert!(cv.capacitance("tt", 1.88, 0.0001).unwrap_err().to_string().contains("outside the C-V table"));
        assert!(cv.capacitance("tt", 1.88, -2.0001).is_err());
        assert!(cv.capacitance("ff", 1.88, -1.0).unwrap_err().to_string().contains("no curve for ff"));
        assert!(cv.capacitance("tt", 2.4, -1.0).is_err());
        assert!(cv.capacitance("tt", 1.88, f64::NAN).is_err());
    }

    #[test]
    fn extremes_find_a_curve_that_turns_back_up() {
        let mut rows = String::new();
        for carrier in ["0.9", "1.88"] {
            rows += &format!("tt,{f},-2.0,40\ntt,{f},-1.0,15\ntt,{f},0.0,25\n", f = carrier);
        }
        let cv = table(&rows).unwrap();

        let (least, greatest) = cv.extremes("tt", 1.88, -2.0, 0.0).unwrap();
        let (least_reversed, greatest_reversed) = cv.extremes("tt", 1.88, 0.0, -2.0).unwrap();

        assert!((least - 15e-15).abs() < 1e-21 && (greatest - 40e-15).abs() < 1e-21);
        assert_eq!((least, greatest), (least_reversed, greatest_reversed));

        // an inner point above both ends
        let mut rows = String::new();
        for carrier in ["0.9", "1.88"] {
            rows += &format!("tt,{f},-2.0,20\ntt,{f},-1.0,45\ntt,{f},0.0,25\n", f = carrier);
        }
        let (_, greatest) = table(&rows).unwrap().extremes("tt", 0.9, -2.0, 0.0).unwrap();
        assert!((greatest - 45e-15).abs() < 1e-21);
    }

    #[test]
    fn reads_the_committed_table() {
        let cv = CvTable::parse(include_str!("../varactor_cv.csv"), "varactor_cv.csv").unwrap();

        assert_eq!(cv.corners().len(), 7);
        assert_eq!(cv.range(), (-2.5, 0.5));
        // tt at 1.88 GHz and -0.45 V, as the table lists it
        assert!((cv.capacitance("tt", 1.88, -0.45).unwrap() - 18.227e-15).abs() < 0.01e-15);
    }

    #[test]
    fn an_empty_table_fails() {
        assert!(message(CvTable::parse("", "cv.csv")).contains("cv.csv: no column line"));
        assert!(message(CvTable::parse("# only a comment\n", "cv.csv")).contains("no column line"));
        assert!(message(table("")).contains("cv.csv: the table holds no rows"));
    }

    #[test]
    fn garbled_lines_fail_naming_the_line() {
        let cases = [
            ("tt,1.88,-2.0\n", "cv.csv:3: 3 fields where 4 are expected"),
            ("tt,1.88,-2.0,forty\n", "cv.csv:3: c_ff \"forty\" is not a finite number"),
            ("tt,1.88,,40\n", "cv.csv:3: v_gw"),
            ("tt,fast,-2.0,40\n", "cv.csv:3: carrier_ghz"),
            ("tt,1.88,-2.0,inf\n", "cv.csv:3: c_ff"),
            (",1.88,-2.0,40\n", "cv.csv:3: no corner name"),
            ("tt,1.88,-2.0,-40\n", "cv.csv:3: carrier and capacitance must be positive"),
            ("tt,1.88,-2.0,40\ntt,1.88,-2.0,41\n", "cv.csv:4: v_gw -2 does not rise"),
            ("tt,1.88,-2.0,40\ntt,1.88,-1.0,41\ntt,0.9,-2.0,40\ntt,1.88,0.0,41\n", "cv.csv:6: tt at 1.88 GHz resumes"),
        ];
        for (rows, expected) in cases {
            let text = message(table(rows));
            assert!(text.contains(expected), "{:?}: {}", rows, text);
        }
        let text = message(CvTable::parse("corner,carrier,v_gw,c_ff\n", "cv.csv"));
        assert!(text.contains("cv.csv:1: columns"), "{}", text);
    }

    #[test]
    fn incomplete_tables_fail_naming_the_line() {
        // ss at 1.88 GHz stops one point short, its last row on line 15
        let rows = two_corners();
        let short: Vec<&str> = rows.lines().take(11).collect();
        let text = message(table(&(short.join("\n") + "\n")));
        assert!(text.contains("cv.csv:13: ss at 1.88 GHz has 2 points"), "{}", text);

        // ss without its 1.88 GHz curve
        let text = message(table(&(rows.lines().take(9).collect::<Vec<_>>().join("\n") + "\n")));
        assert!(text.contains("cv.csv:11: corner ss has no curve at 1.88 GHz"), "{}", text);

        // ss on another grid
        let shifted = rows.replace("ss,0.9,0.0,20", "ss,0.9,0.5,20");
        let text = message(table(&shifted));
        assert!(text.contains("cv.csv:11: ss at 0.9 GHz has 3 points from -2 V to 0.5 V"), "{}", text);

        // a single point
        assert!(message(table("tt,0.9,-2.0,40\n")).contains("cv.csv:3: a curve needs two points"));
    }
}
