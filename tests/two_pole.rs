use std::collections::HashSet;
use std::path::PathBuf;

use irolay::design::phase_injector::sizing::{rectified_step_delay, Crossing};
use serde::Deserialize;

#[derive(Deserialize)]
struct Table {
    poles_hz: Vec<f64>,
    low_v: f64,
    high_v: f64,
    delay: Vec<Delay>,
}

#[derive(Deserialize)]
struct Delay {
    carrier_ghz: f64,
    edge: String,
    crossing: String,
    delay_ns: f64,
}

fn table() -> Table {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/benches/step_two_pole.toml");
    toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
}

fn crossing(name: &str) -> Crossing {
    match name {
        "conducting" => Crossing::Conducting,
        "blocking" => Crossing::Blocking,
        other => panic!("crossing {:?}", other),
    }
}

#[test]
fn rectified_step_delays_match_the_two_pole_table() {
    let table = table();
    for row in &table.delay {
        let (from, to) = match row.edge.as_str() {
            "up" => (table.low_v, table.high_v),
            "down" => (table.high_v, table.low_v),
            other => panic!("edge {:?}", other),
        };
        let delay = rectified_step_delay(&table.poles_hz, row.carrier_ghz * 1e9, crossing(&row.crossing), from, to)
            .unwrap()
            * 1e9;
        assert!(
            (delay - row.delay_ns).abs() <= 5e-3 * row.delay_ns,
            "{} GHz {} {}: {} ns against {} ns",
            row.carrier_ghz,
            row.edge,
            row.crossing,
            delay,
            row.delay_ns
        );
    }
}

#[test]
fn the_table_holds_each_step_of_the_deck_once() {
    let table = table();
    let steps: HashSet<String> =
        table.delay.iter().map(|row| format!("{} {} {}", row.carrier_ghz, row.edge, row.crossing)).collect();
    assert_eq!(table.delay.len(), 8);
    assert_eq!(steps.len(), 8);
}

#[test]
fn a_swapped_crossing_or_edge_leaves_the_tolerance() {
    // the table's spacing is what makes the 0.5% check meaningful
    let table = table();
    for row in &table.delay {
        for other in &table.delay {
            if row.carrier_ghz == other.carrier_ghz && (row.edge != other.edge || row.crossing != other.crossing) {
                assert!((row.delay_ns - other.delay_ns).abs() > 5e-3 * row.delay_ns.max(other.delay_ns));
            }
        }
    }
}
