use std::path::PathBuf;
use std::process::{Command, Output};

fn irolay(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_irolay")).args(arguments).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap()
}

fn out_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn refused(case: &str, expected: &str) {
    let out = out_folder(case);
    let path = format!("tests/cases/{}.toml", case);
    let output = irolay(&["build", "primitives", "--cases", &path, "--out", out.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{} was accepted", case);
    assert!(stderr.contains(expected), "{}: {}", case, stderr);
    assert!(!out.join("gds").exists(), "{} wrote views", case);
}

#[test]
fn finger_under_the_kit_minimum_is_refused() {
    refused(
        "finger_width_under_minimum",
        "nmos_hv_probe.finger_width = 290 nm: below 300 nm, the least active width that holds a contact",
    );
}

#[test]
fn zero_fingers_are_refused() {
    refused("zero_fingers", "nmos_hv_probe.fingers = 0: must lie from 1 to 100");
}

#[test]
fn cmim_side_over_the_kit_maximum_is_refused() {
    refused(
        "cmim_side_over_limit",
        "cmim_probe.unit_length = 1500000 nm: above 1000000 nm, the kit's longest cmim side (cmim_maxLW)",
    );
}

#[test]
fn unknown_kit_is_refused() {
    refused("nokit", "kit = nokit: irolay draws only for the ihp-sg13g2 kit");
}

#[test]
fn missing_case_file_is_refused() {
    refused("absent", "cannot read tests/cases/absent.toml");
}

#[test]
fn every_case_writes_three_views() {
    let out = out_folder("primitives");
    let output = irolay(&["build", "primitives", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for name in ["nmos_hv_min", "nmos_hv_mid", "nmos_hv_large", "pmos_hv_min", "pmos_hv_mid", "pmos_hv_large"] {
        for (folder, suffix) in [("gds", "gds"), ("spice", "spice"), ("lef", "lef")] {
            assert!(out.join(folder).join(format!("{}.{}", name, suffix)).is_file(), "{} {}", name, folder);
        }
    }
    let spice = std::fs::read_to_string(out.join("spice/nmos_hv_large.spice")).unwrap();
    assert!(spice.contains("XM1 D G S B sg13_hv_nmos w=32u l=0.5u ng=16 m=1"), "{}", spice);
}

#[test]
fn every_spice_view_has_a_cdl_beside_it() {
    let out = out_folder("primitives_cdl");
    let output = irolay(&["build", "primitives", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let spice: Vec<PathBuf> = std::fs::read_dir(out.join("spice"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|suffix| suffix == "spice"))
        .collect();
    assert!(spice.len() >= 21 && spice.iter().any(|path| path.ends_with("twin_rppd_large.spice")), "{:?}", spice);
    for path in &spice {
        assert!(path.with_extension("cdl").is_file(), "no CDL beside {}", path.display());
    }
    let cdl = std::fs::read_to_string(out.join("spice/rppd_large.cdl")).unwrap();
    assert!(cdl.contains("\n.SUBCKT rppd_large PLUS MINUS B\nRR1 PLUS N1 B rppd w=1u l=5u b=0 m=1\n"), "{}", cdl);
}

#[test]
fn unknown_block_and_bad_usage_fail() {
    assert!(!irolay(&["build", "nothing", "--out", "x"]).status.success());
    assert!(!irolay(&["build", "primitives"]).status.success());
    assert_eq!(irolay(&[]).status.code(), Some(2));
}

#[test]
fn phase_injector_writes_its_subcircuit() {
    let out = out_folder("phase_injector");
    let output = irolay(&["build", "phase_injector", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let spice = std::fs::read_to_string(out.join("spice/phase_injector.spice")).unwrap();
    assert!(spice.contains("\n.subckt phase_injector VDD VSS RFIN INJ CTL\n"), "{}", spice);
    assert!(spice.ends_with(".ends phase_injector\n"), "{}", spice);
    assert!(spice.contains("\nXM1 vx g1 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1\n"), "{}", spice);
    assert!(spice.contains("\nXCV_M6 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1\n"), "{}", spice);
    let cdl = std::fs::read_to_string(out.join("spice/phase_injector.cdl")).unwrap();
    assert!(cdl.contains("\nMCV_M6 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1\n"), "{}", cdl);
    assert!(!out.join("gds").exists() && !out.join("lef").exists());

    // the setup every bench includes carries the sized input range
    let setup = std::fs::read_to_string(out.join("benches/phase_injector_setup.spice")).unwrap();
    let a_hi = irolay::design::phase_injector::sizing::size(None).unwrap().a_hi;
    assert!(setup.contains(&format!("\n.param a_hi = {:.2}\n", a_hi)), "{}", setup);
    assert!(setup.contains("\nxdut vdd 0 rfin inj ctl phase_injector\n"), "{}", setup);
}

#[test]
fn phase_injector_refuses_a_case_file() {
    let out = out_folder("phase_injector_cases");
    let output =
        irolay(&["build", "phase_injector", "--cases", "tests/cases/primitives.toml", "--out", out.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("--cases belongs to build primitives only"), "{}", stderr);
    assert!(!out.exists());
    assert!(!irolay(&["build", "phase_injector"]).status.success());
}
