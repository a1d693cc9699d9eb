use std::collections::{BTreeMap, BTreeSet};

use super::*;
use crate::design::passives::{CAPACITOR_TOLERANCE, RESISTOR_TOLERANCE};
use crate::export::spice;
use crate::netlist::Device;

/// Nets of every group: the chain ends and bulk of a resistor string, the plates of a
/// capacitor, d g s b of each MOS that is not a dummy, each under its device's name where the
/// block names it.
const GROUPS: [(&str, &[&str]); 24] = [
    ("Cin", &["Cin: RFIN g1"]),
    ("Riso", &["vb g1 VSS"]),
    ("Rref", &["vb VSS VSS"]),
    ("Mb_M1", &["Mb: vb vb VDD VDD", "M1: vx g1 VDD VDD"]),
    ("CF", &["CF: vx VSS"]),
    ("RF", &["RF: n2 m VSS"]),
    ("Ml_Mlr", &["Ml: vx gl n2 VSS", "Mlr: gl gl n2 VSS"]),
    ("Mlp", &["Mlp: gl vbp VDD VDD"]),
    ("Rbias", &["vbp VSS VSS"]),
    ("Mr_Mt", &["Mr: vbp vbp VDD VDD", "Mt: tail vbp VDD VDD"]),
    ("Rv1", &["VDD vref VSS"]),
    ("Rv2", &["vref VSS VSS"]),
    ("Mp1_Mp2", &["Mp1: d1 m tail VDD", "Mp2: g2 vref tail VDD"]),
    ("Mn1_Mn2", &["Mn1: d1 d1 VSS VSS", "Mn2: g2 d1 VSS VSS"]),
    ("M2", &["M2: CTL g2 VSS VSS"]),
    ("M3", &["M3: CTL g3 VDD VDD"]),
    ("Cac", &["Cac: g2 g3"]),
    ("Rb3", &["Rb3: vbp g3 VSS"]),
    ("Cc", &["Cc: g2 nz"]),
    ("Rz", &["Rz: nz CTL VSS"]),
    ("RT", &["CTL m VSS"]),
    ("Rq", &["Rq: m VSS VSS"]),
    ("CV", &["CV_M1: CTL INJ CTL CTL"]),
    ("Cbyp", &["Cbyp: CTL VSS"]),
];

fn reference() -> Subckt {
    Injector::reference().unwrap().subckt().unwrap()
}

/// Each group placed alone, as the whole subcircuit places it.
fn placed(injector: &Injector) -> Vec<(&'static str, Subckt)> {
    injector
        .groups
        .iter()
        .map(|group| (group.name, Injector { groups: vec![group.clone()] }.subckt().unwrap()))
        .collect()
}

/// What a group connects to, in the form of the table above.
fn connections(group: &str, devices: &[Device]) -> Vec<String> {
    let own = format!("{}_", group);
    if devices[0].kind == DeviceKind::Rppd {
        for (this, next) in devices.iter().zip(&devices[1..]) {
            assert_eq!(this.terminals[1], next.terminals[0], "{}: broken chain", group);
            assert!(this.terminals[1].starts_with(&own), "{}: joint {} is not its own", group, this.terminals[1]);
        }
        let bulk = &devices[0].terminals[2];
        assert!(devices.iter().all(|device| &device.terminals[2] == bulk), "{}", group);
        let ends = format!("{} {} {}", devices[0].terminals[0], devices[devices.len() - 1].terminals[1], bulk);
        return vec![if devices.len() == 1 { format!("{}: {}", devices[0].name, ends) } else { ends }];
    }

    let mut lines: Vec<String> = Vec::new();
    for device in devices {
        if device.name.starts_with(&format!("{}MD", own)) {
            let terminals = &device.terminals;
            assert!(
                terminals[0] == terminals[1] && terminals[1] == terminals[2],
                "{}: dummy {} is not tied",
                group,
                device.name
            );
            continue;
        }
        let line = device.terminals.join(" ");
        if !lines.iter().any(|known| known.ends_with(&format!(": {}", line))) {
            lines.push(format!("{}: {}", device.name, line));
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
    for net in NETS.iter().map(|(net, _)| net).chain(&PORTS) {
        assert!(nets.contains(net), "{} is missing", net);
    }
    assert!(!nets.contains("vy"));
}

#[test]
fn every_group_has_its_nets() {
    let injector = Injector::reference().unwrap();
    let names: Vec<&str> = injector.groups.iter().map(|group| group.name).collect();
    let expected: Vec<&str> = GROUPS.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, expected);
    for ((group, alone), (_, nets)) in placed(&injector).iter().zip(GROUPS) {
        assert_eq!(connections(group, &alone.devices), nets, "{}", group);
    }

    // the groups placed one by one make the whole subcircuit, in its order
    let whole: Vec<Device> = placed(&injector).into_iter().flat_map(|(_, alone)| alone.devices).collect();
    assert_eq!(whole, reference().devices);
}

#[test]
fn no_internal_net_is_shared() {
    let injector = Injector::reference().unwrap();
    let subckt = reference();
    let spelled: BTreeSet<&str> = subckt.devices.iter().flat_map(|d| d.terminals.iter().map(String::as_str)).collect();
    let lower: BTreeSet<String> = spelled.iter().map(|net| net.to_lowercase()).collect();
    assert_eq!(spelled.len(), lower.len(), "two nets differ only in case");

    let block: BTreeSet<&str> = PORTS.iter().copied().chain(NETS.iter().map(|(net, _)| *net)).collect();
    let mut owners: BTreeMap<String, &str> = BTreeMap::new();
    for (group, alone) in placed(&injector) {
        for net in alone.devices.iter().flat_map(|device| &device.terminals) {
            if block.contains(net.as_str()) {
                continue;
            }
            assert!(net.starts_with(&format!("{}_", group)), "{} does not carry the prefix of {}", net, group);
            if let Some(other) = owners.insert(net.to_lowercase(), group) {
                assert_eq!(other, group, "{} is shared", net);
            }
        }
    }
    assert!(!owners.is_empty(), "no series joint was found");
}

#[test]
fn every_named_device_is_a_device_of_the_netlist() {
    let injector = Injector::reference().unwrap();
    let subckt = reference();
    let mut named = BTreeSet::new();
    for group in &injector.groups {
        for (device, role) in &group.devices {
            assert!(named.insert(device.to_lowercase()), "{} is named twice", device);
            assert!(!role.is_empty(), "{} has no role", device);
            let drawn_alone = group.devices.len() == 1 && subckt.devices.iter().all(|d| d.name != *device);
            // a string of several segments or the varactor's rows carry the name as a prefix
            if drawn_alone {
                assert!(subckt.devices.iter().any(|d| d.name.starts_with(&format!("{}_", device))), "{}", device);
            }
        }
    }
    let table = injector.device_table();
    assert_eq!(table.lines().count(), 2 + named.len());
    assert!(table.contains("| Ml | CentroidPair Ml_Mlr | vx gl n2 | 40 um / 1 um, 40 fingers |"), "{}", table);
    assert!(table.contains("| Riso | ResString | vb g1 | 50.0 kohm (w 0.5 um) |"), "{}", table);
    assert!(table.contains("| CV | VaractorArray | INJ CTL | 6 rows of 10 um / 1 um, 4 fingers |"), "{}", table);
}

#[test]
fn a_group_is_found_by_its_name_and_kind() {
    let injector = Injector::reference().unwrap();
    assert!((injector.capacitance("Cbyp").unwrap() / 1.62e-12 - 1.0).abs() <= CAPACITOR_TOLERANCE);
    assert!(injector.group("nokit").unwrap_err().to_string().contains("no group nokit"));
    assert!(injector.resistance("Cbyp").unwrap_err().to_string().contains("Cbyp is a CapArray, not a resistor"));
    assert!(injector.capacitance("RT").unwrap_err().to_string().contains("RT is a ResString, not a capacitor"));
}

#[test]
fn the_readme_holds_the_device_and_net_tables_as_written() {
    let readme = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
    let injector = Injector::reference().unwrap();
    for (name, table) in [("device", injector.device_table()), ("net", Injector::net_table())] {
        assert!(readme.contains(&table), "the README's {} table differs from the one irolay writes:\n{}", name, table);
    }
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
        ("Mb", (40_000, 500, 8)),
        ("M1", (40_000, 500, 8)),
        ("Ml", (40_000, 1000, 40)),
        ("Mlr", (4000, 1000, 4)),
        ("Mlp", (3200, 500, 1)),
        ("Mr", (8000, 500, 2)),
        ("Mt", (128_000, 500, 32)),
        ("Mp1", (40_000, 500, 8)),
        ("Mp2", (40_000, 500, 8)),
        ("Mn1", (10_000, 1000, 4)),
        ("Mn2", (10_000, 1000, 4)),
        ("M2", (120_000, 500, 12)),
        ("M3", (160_000, 500, 40)),
    ];
    for (name, size) in expected {
        assert_eq!(sizes.get(name), Some(&size), "{}", name);
    }
    for row in 1..=6 {
        assert_eq!(sizes[format!("CV_M{}", row).as_str()], (10_000, 1000, 4));
    }
    assert!(!sizes.contains_key("CV_M7"));

    let injector = Injector::reference().unwrap();
    let resistors = [
        ("Riso", 50e3),
        ("Rref", 270e3),
        ("RF", 1.5e3),
        ("Rbias", 94e3),
        ("Rv1", 230e3),
        ("Rv2", 100e3),
        ("Rb3", 25e3),
        ("Rz", 6e3),
        ("RT", 10e3),
        ("Rq", 6.25e3),
    ];
    for (name, ohms) in resistors {
        assert!((injector.resistance(name).unwrap() / ohms - 1.0).abs() <= RESISTOR_TOLERANCE, "{}", name);
    }
    let width = |name| match &injector.group(name).unwrap().part {
        Part::Resistor(string) => string.width(),
        _ => panic!("{} is not a resistor", name),
    };
    assert_eq!((width("RF"), width("Rz"), width("Rref")), (1000, 500, 1000));
    let capacitors = [("Cin", 0.5e-12), ("CF", 50e-15), ("Cac", 1.5e-12), ("Cc", 300e-15), ("Cbyp", 1.62e-12)];
    for (name, farads) in capacitors {
        assert!((injector.capacitance(name).unwrap() / farads - 1.0).abs() <= CAPACITOR_TOLERANCE, "{}", name);
    }
}

type Change = fn(&mut Values);

#[test]
fn illegal_values_name_the_group_and_parameter() {
    let cases: [(Change, &str); 7] = [
        (|s| s.rz = Resistor { ohms: 60.0, width: 2000 }, "Rz.length = "),
        (|s| s.rf.width = 495, "RF.width = 495 nm"),
        (|s| s.cin.farads = 0.0, "Cin.capacitance = 0 F"),
        (|s| s.cv.rows = 0, "CV.rows = 0"),
        (|s| s.mr_mt.units = [1, 0], "Mr_Mt.output_units = 0"),
        (|s| s.mp1_mp2.units = [0, 2], "Mp1_Mp2.units_a = 0"),
        (|s| s.m2.fingers = 0, "M2.fingers = 0"),
    ];
    for (change, expected) in cases {
        let mut values = Values::reference();
        change(&mut values);
        let text = Injector::new(&values).unwrap_err().to_string();
        assert!(text.starts_with(expected), "{}", text);
    }
    let mut values = Values::reference();
    values.rz.ohms = 60.0;
    assert!(Injector::new(&values).unwrap_err().to_string().contains("Rppd.e"));
}
