use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::design::{Predictions, Section};
use super::{fields, number, read_text};
use crate::Error;

/// Simulated figures by key and corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Simulated {
    values: BTreeMap<(String, String), f64>,
}

impl Simulated {
    pub fn parse(text: &str, source: &str) -> Result<Simulated, Error> {
        let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line.trim()));
        match lines.by_ref().find(|(_, line)| !line.starts_with('#')) {
            Some((_, "name,corner,value")) => {}
            Some((number, line)) => {
                return Err(Error::Input(format!(
                    "{}:{}: columns {:?}, expected \"name,corner,value\"",
                    source, number, line
                )))
            }
            None => return Err(Error::Input(format!("{}: no column line, the file is empty", source))),
        }
        let mut values = BTreeMap::new();
        for (line_number, line) in lines {
            let place = format!("{}:{}", source, line_number);
            let row = fields(line, 3, &place)?;
            if row[0].is_empty() || row[1].is_empty() {
                return Err(Error::Input(format!("{}: empty name or corner", place)));
            }
            let value = number(row[2], "value", &place)?;
            if values.insert((row[0].to_string(), row[1].to_string()), value).is_some() {
                return Err(Error::Input(format!("{}: {} at {} is given twice", place, row[0], row[1])));
            }
        }
        Ok(Simulated { values })
    }

    pub fn get(&self, key: &str, corner: &str) -> Option<f64> {
        self.values.get(&(key.to_string(), corner.to_string())).copied()
    }
}

pub fn read_simulated(path: &Path) -> Result<Simulated, Error> {
    Simulated::parse(&read_text(path)?, &path.display().to_string())
}

fn format_value(value: f64) -> String {
    let magnitude = value.abs();
    if value.is_nan() {
        "not reached".to_string()
    } else if value == 0.0 {
        "0".to_string()
    } else if magnitude >= 1000.0 || value.fract() == 0.0 {
        format!("{:.0}", value)
    } else if magnitude >= 100.0 {
        format!("{:.1}", value)
    } else if magnitude >= 1.0 {
        format!("{:.3}", value)
    } else {
        format!("{:.4}", value)
    }
}

/// Markdown tables, one per quantity with the corners in columns and a simulated column beside
/// each prediction when simulated figures are given.
pub fn report(predictions: &[Predictions], simulated: Option<&Simulated>) -> Result<String, Error> {
    let first = predictions.first().ok_or_else(|| Error::Input("no predictions to report".to_string()))?;
    for other in predictions {
        let keys = |p: &Predictions| p.figures.iter().map(|f| f.key.clone()).collect::<Vec<_>>();
        if keys(other) != keys(first) {
            return Err(Error::Input(format!(
                "the predictions at {} hold other figures than at {}",
                other.corner, first.corner
            )));
        }
    }
    if let Some(simulated) = simulated {
        for (key, corner) in simulated.values.keys() {
            if first.figures.iter().all(|f| &f.key != key) {
                return Err(Error::Input(format!("simulated figure {} is not a predicted figure", key)));
            }
            if predictions.iter().all(|p| &p.corner != corner) {
                return Err(Error::Input(format!(
                    "simulated figure {} is at corner {}, which is not reported",
                    key, corner
                )));
            }
        }
    }

    let mut text = String::from("Hand-analysis predictions at the report corners");
    text += if simulated.is_some() { ", each beside its simulated value where one is given.\n" } else { ".\n" };

    let mut sections: Vec<Section> = first.figures.iter().map(|f| f.section).collect();
    sections.sort();
    sections.dedup();
    for section in sections {
        let _ = write!(text, "\n## {}\n\n| Figure | Unit |", section.title());
        let mut rule = String::from("|---|---|");
        for p in predictions {
            let _ = write!(text, " {} |", p.corner);
            rule += "---:|";
            if simulated.is_some() {
                let _ = write!(text, " {} simulated |", p.corner);
                rule += "---:|";
            }
        }
        text += "\n";
        text += &rule;
        text += "\n";
        for (k, figure) in first.figures.iter().enumerate().filter(|(_, f)| f.section == section) {
            let _ = write!(text, "| {} | {} |", figure.label, figure.unit);
            for p in predictions {
                let _ = write!(text, " {} |", format_value(p.figures[k].value));
                if let Some(simulated) = simulated {
                    let cell =
                        simulated.get(&figure.key, &p.corner).map(format_value).unwrap_or_else(|| "-".to_string());
                    let _ = write!(text, " {} |", cell);
                }
            }
            text += "\n";
        }
    }

    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::super::design::Figure;
    use super::*;

    fn predictions(corner: &str, scale: f64) -> Predictions {
        let figure = |section, key: &str, label: &str, unit, value| Figure {
            section,
            key: key.to_string(),
            label: label.to_string(),
            unit,
            value,
        };
        Predictions {
            corner: corner.to_string(),
            figures: vec![
                figure(Section::Bias, "vy_q_v", "vy_q", "V", 2.4 * scale),
                figure(Section::Supply, "idd_q_ma", "no input", "mA", 0.87 * scale),
                figure(Section::Supply, "idd_hi_ma", "at A_hi", "mA", 0.96 * scale),
            ],
        }
    }

    #[test]
    fn a_table_per_quantity_with_corners_in_columns() {
        let text = report(&[predictions("tt", 1.0), predictions("ss_rwcs_cwcs", 1.1)], None).unwrap();

        assert!(text.contains("## Bias and quiescent point\n\n| Figure | Unit | tt | ss_rwcs_cwcs |\n|---|---|---:|---:|\n| vy_q | V | 2.400 | 2.640 |\n"), "{}", text);
        assert!(text.contains("| no input | mA | 0.8700 | 0.9570 |\n| at A_hi | mA | 0.9600 | 1.056 |\n"), "{}", text);
    }

    #[test]
    fn simulated_values_stand_beside_the_predictions() {
        let simulated =
            Simulated::parse("name,corner,value\nvy_q_v,tt,2.357\nidd_q_ma,ss_rwcs_cwcs,0.91\n", "sim.csv").unwrap();

        let text = report(&[predictions("tt", 1.0), predictions("ss_rwcs_cwcs", 1.1)], Some(&simulated)).unwrap();

        assert!(
            text.contains("| Figure | Unit | tt | tt simulated | ss_rwcs_cwcs | ss_rwcs_cwcs simulated |"),
            "{}",
            text
        );
        assert!(text.contains("| vy_q | V | 2.400 | 2.357 | 2.640 | - |"), "{}", text);
        assert!(text.contains("| no input | mA | 0.8700 | - | 0.9570 | 0.9100 |"), "{}", text);
    }

    #[test]
    fn bad_inputs_fail() {
        assert!(report(&[], None).is_err());

        let mut odd = predictions("ss_rwcs_cwcs", 1.0);
        odd.figures.pop();
        assert!(report(&[predictions("tt", 1.0), odd], None).unwrap_err().to_string().contains("other figures"));

        let unknown = Simulated::parse("name,corner,value\nbandwidth,tt,40\n", "sim.csv").unwrap();
        assert!(report(&[predictions("tt", 1.0)], Some(&unknown))
            .unwrap_err()
            .to_string()
            .contains("not a predicted figure"));
        let elsewhere = Simulated::parse("name,corner,value\nvy_q_v,fs,2.3\n", "sim.csv").unwrap();
        assert!(report(&[predictions("tt", 1.0)], Some(&elsewhere)).unwrap_err().to_string().contains("corner fs"));
    }

    #[test]
    fn missing_and_garbled_simulated_files_fail() {
        assert!(read_simulated(Path::new("no/sim.csv")).unwrap_err().to_string().contains("cannot read no/sim.csv"));
        let cases = [
            ("", "sim.csv: no column line"),
            ("name,value\n", "sim.csv:1: columns"),
            ("name,corner,value\nvy_q_v,tt\n", "sim.csv:2: 2 fields where 3"),
            ("name,corner,value\nvy_q_v,tt,high\n", "sim.csv:2: value \"high\""),
            ("name,corner,value\n,tt,2.3\n", "sim.csv:2: empty name"),
            ("name,corner,value\nvy_q_v,tt,2.3\nvy_q_v,tt,2.4\n", "sim.csv:3: vy_q_v at tt is given twice"),
        ];
        for (text, expected) in cases {
            let message = Simulated::parse(text, "sim.csv").unwrap_err().to_string();
            assert!(message.contains(expected), "{:?}: {}", text, message);
        }
    }
}
