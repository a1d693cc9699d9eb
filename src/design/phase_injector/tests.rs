use std::collections::{BTreeMap, BTreeSet};

use super::*;
use crate::design::passives::{string_resistance, CAPACITOR_TOLERANCE, RESISTOR_TOLERANCE};
use crate::export::spice;
use crate::netlist::Device;

/// Nets of every group: the chain ends and bulk of a resistor string, the plates of a
/// capacitor, d g s b of each MOS that is not a dummy.
const GROUPS: [(&str, &[&str]); 24] = [
    ("input_cap", &["RFIN g1"]),
    ("isolation", &["vb g1 VSS"]),
    ("reference", &["vb VSS VSS"]),
    ("detector", &["vb vb VDD VDD", "vx g1 VDD VDD"]),
    ("filter_cap", &["vx VSS"]),
    ("filter_res", &["n2 m VSS"]),
    ("limit", &["vx gl n2 VSS", "gl gl n2 VSS"]),
    ("limit_feed", &["gl vbp VDD VDD"]),
    ("bias_res", &["vbp VSS VSS"]),
    ("bias", &["vbp vbp VDD VDD", "tail vbp VDD VDD"]),
    ("divider_top", &["VDD vref VSS"]),
    ("divider_bottom", &["vref VSS VSS"]),
    ("pair", &["d1 m tail VDD", "g2 vref tail VDD"]),
    ("load", &["d1 d1 VSS VSS", "g2 d1 VSS VSS"]),
    ("pull_down", &["CTL g2 VSS VSS"]),
    ("pull_up", &["CTL g3 VDD VDD"]),
    ("coupling", &["g2 g3"]),
    ("pull_up_bias", &["vbp g3 VSS"]),
    ("miller", &["g2 nz"]),
    ("zero", &["nz CTL VSS"]),
    ("feedback", &["CTL m VSS"]),
    ("ground_res", &["m VSS VSS"]),
    ("varactor", &["CTL INJ CTL CTL"]),
    ("bypass", &["CTL VSS"]),
];

fn reference() -> Subckt {
    Injector::reference().unwrap().subckt().unwrap()
}

/// Group of a placed device: its name up to the last underscore.
fn group_of(device: &Device) -> &str {
    device.name.rsplit_once('_').map(|(group, _)| group).unwrap_or("")
}

fn by_group(subckt: &Subckt) -> Vec<(String, Vec<&Device>)> {
    let mut groups: Vec<(String, Vec<&Device>)> = Vec::new();
    for device in &subckt.devices {
        let group = group_of(device);
        match groups.last_mut() {
            Some((name, devices)) if name == group => devices.push(device),
            _ => groups.push((group.to_string(), vec![device])),
        }
    }
    groups
}

/// What a group connects to, in the form of the table above.
fn connections(group: &str, devices: &[&Device]) -> Vec<String> {
    let own = format!("{}_", group);
    if devices[0].kind == DeviceKind::Rppd {
        for (this, next) in devices.iter().zip(&devices[1..]) {
            assert_eq!(this.terminals[1], next.terminals[0], "{}: broken chain", group);
            assert!(this.terminals[1].starts_with(&own), "{}: joint {} is not its own", group, this.terminals[1]);
        }
        let bulk = &devices[0].terminals[2];
        assert!(devices.iter().all(|device| &device.terminals[2] == bulk), "{}", group);
        let last = devices[devices.len() - 1];
        return vec![format!("{} {} {}", devices[0].terminals[0], last.terminals[1], bulk)];
    }

    let mut lines = Vec::new();
    for device in devices {
        let line = device.terminals.join(" ");
        if device.name.starts_with(&format!("{}MD", own)) {
            let terminals = &device.terminals;
            let tied = terminals[0] == terminals[1] && terminals[1] == terminals[2];
            assert!(tied, "{}: dummy {} is not tied", group, line);
            continue;
        }
        if !lines.contains(&line) {
            lines.push(line);
        }
    }
    lines
}

#[test]
fn ports_in_order() {
    let subckt = reference();
    assert_eq!(subckt.name, "phase_injector");
    assert_eq!(subckt.ports, ["VDD", "VSS", "RFIN", "INJ", "CTL"]);
    let text = spice::write(&subckt);
    assert!(text.contains("\n.subckt phase_injector VDD VSS RFIN INJ CTL\n"), "{}", text);
}

#[test]
fn named_nets_keep_their_names() {
    let subckt = reference();
    let nets: BTreeSet<&str> = subckt.devices.iter().flat_map(|d| d.terminals.iter().map(String::as_str)).collect();
    for net in ["vx", "m", "g1", "vb"].iter().chain(&NETS).chain(&PORTS) {
        assert!(nets.contains(net), "{} is missing", net);
    }
    assert!(!nets.contains("vy"));
}

#[test]
fn every_group_has_its_nets() {
    let subckt = reference();
    let found = by_group(&subckt);
    let names: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
    let expected: Vec<&str> = GROUPS.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, expected);
    for ((group, devices), (_, nets)) in found.iter().zip(GROUPS) {
        assert_eq!(connections(group, devices), nets, "{}", group);
    }
}

#[test]
fn the_feedback_capacitor_joins_when_given() {
    let mut sizing = Values::reference();
    sizing.feedback_cap = Some(Capacitor { farads: 40e-15 });
    let subckt = Injector::new(&sizing).unwrap().subckt().unwrap();
    let found = by_group(&subckt);
    let (group, devices) = found.iter().find(|(name, _)| name == "feedback_cap").unwrap();
    assert_eq!(connections(group, devices), ["CTL m"]);
    assert_eq!(found.len(), GROUPS.len() + 1);
}

#[test]
fn no_internal_net_is_shared() {
    let subckt = reference();
    let mut users: BTreeMap<String, BTreeSet<&str>> = BTreeMap::new();
    for device in &subckt.devices {
        for net in &device.terminals {
            users.entry(net.to_lowercase()).or_default().insert(group_of(device));
        }
    }
    let spelled: BTreeSet<&str> = subckt.devices.iter().flat_map(|d| d.terminals.iter().map(String::as_str)).collect();
    assert_eq!(spelled.len(), users.len(), "two nets differ only in case");

    let block: BTreeSet<String> = PORTS.iter().chain(&NETS).map(|net| net.to_lowercase()).collect();
    for (net, groups) in &users {
        if block.contains(net) {
            continue;
        }
        assert_eq!(groups.len(), 1, "{} is shared by {:?}", net, groups);
        let group = groups.iter().next().unwrap();
        assert!(net.starts_with(&format!("{}_", group)), "{} does not carry the prefix of {}", net, group);
    }
    let joints = users.keys().filter(|net| !block.contains(*net)).count();
    assert!(joints > 0, "no series joint was found");
}

#[test]
fn only_kit_devices_are_written() {
    let text = spice::write(&reference());
    let models = ["sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"];
    for line in text.lines() {
        if line.starts_with('*') || line.starts_with(".subckt ") || line.starts_with(".ends ") {
            continue;
        }
        assert!(line.starts_with('X'), "{}", line);
        let words: Vec<&str> = line.split_whitespace().collect();
        let model = words.iter().find(|word| models.contains(word));
        assert!(model.is_some(), "{}", line);
    }
}

#[test]
fn reference_sizes_are_the_design_point() {
    let subckt = reference();
    let sizes: BTreeMap<&str, (i64, i64, u32)> =
        subckt.devices.iter().map(|d| (d.name.as_str(), (d.width, d.length, d.fingers))).collect();
    let expected = [
        ("detector_MA", (40_000, 500, 8)),
        ("detector_MB", (40_000, 500, 8)),
        ("limit_MA", (40_000, 1000, 40)),
        ("limit_MB", (4000, 1000, 4)),
        ("limit_feed_M1", (3200, 500, 1)),
        ("bias_MA", (8000, 500, 2)),
        ("bias_MB", (128_000, 500, 32)),
        ("pair_MA", (40_000, 500, 8)),
        ("pair_MB", (40_000, 500, 8)),
        ("load_MA", (10_000, 1000, 4)),
        ("load_MB", (10_000, 1000, 4)),
        ("pull_down_M1", (120_000, 500, 12)),
        ("pull_up_M1", (160_000, 500, 40)),
    ];
    for (name, size) in expected {
        assert_eq!(sizes.get(name), Some(&size), "{}", name);
    }
    for row in 1..=6 {
        assert_eq!(sizes[format!("varactor_M{}", row).as_str()], (10_000, 1000, 4));
    }
    assert!(!sizes.contains_key("varactor_M7"));

    let injector = Injector::reference().unwrap();
    let resistors = [
        (&injector.isolation, 50e3),
        (&injector.reference, 270e3),
        (&injector.filter_res, 1.5e3),
        (&injector.bias_res, 94e3),
        (&injector.divider_top, 230e3),
        (&injector.divider_bottom, 100e3),
        (&injector.pull_up_bias, 25e3),
        (&injector.zero, 6e3),
        (&injector.feedback, 10e3),
        (&injector.ground_res, 6.25e3),
    ];
    for (string, ohms) in resistors {
        assert!((string_resistance(string) / ohms - 1.0).abs() <= RESISTOR_TOLERANCE, "{}", ohms);
    }
    assert_eq!((injector.filter_res.width(), injector.zero.width(), injector.reference.width()), (1000, 500, 1000));
    let capacitors = [
        (&injector.input_cap, 0.5e-12),
        (&injector.filter_cap, 50e-15),
        (&injector.coupling, 1.5e-12),
        (&injector.miller, 300e-15),
        (&injector.bypass, 1.62e-12),
    ];
    for (array, farads) in capacitors {
        assert!((array.capacitance() * 1e-15 / farads - 1.0).abs() <= CAPACITOR_TOLERANCE, "{}", farads);
    }
    assert!(injector.feedback_cap.is_none());
}

type Change = fn(&mut Values);

#[test]
fn illegal_values_name_the_group_and_parameter() {
    let cases: [(Change, &str); 7] = [
        (|s| s.zero = Resistor { ohms: 60.0, width: 2000 }, "zero.length = "),
        (|s| s.filter_res.width = 495, "filter_res.width = 495 nm"),
        (|s| s.input_cap.farads = 0.0, "input_cap.capacitance = 0 F"),
        (|s| s.varactor.rows = 0, "varactor.rows = 0"),
        (|s| s.bias.units = [1, 0], "bias.output_units = 0"),
        (|s| s.pair.units = [0, 2], "pair.units_a = 0"),
        (|s| s.pull_down.fingers = 0, "pull_down.fingers = 0"),
    ];
    for (change, expected) in cases {
        let mut sizing = Values::reference();
        change(&mut sizing);
        let text = Injector::new(&sizing).unwrap_err().to_string();
        assert!(text.starts_with(expected), "{}", text);
    }
    let mut sizing = Values::reference();
    sizing.zero.ohms = 60.0;
    assert!(Injector::new(&sizing).unwrap_err().to_string().contains("Rppd.e"));
}
