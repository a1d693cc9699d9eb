use std::path::{Path, PathBuf};
use std::process::ExitCode;

use irolay::design::phase_injector::sizing::{read_simulated, size};
use irolay::design::phase_injector::Injector;
use irolay::export::{cdl, gds, lef, spice};
use irolay::netlist::Subckt;
use irolay::rules::rings;
use irolay::Error;

const USAGE: &str = "usage:
  irolay build primitives [--cases FILE] --out DIR
      writes DIR/gds/CELL.gds, DIR/spice/CELL.spice, DIR/spice/CELL.cdl and DIR/lef/CELL.lef
      for every case, and DIR/spice/twin_CELL.spice and DIR/spice/twin_CELL.cdl for every case
      that has a kit PCell twin (default case file: tests/cases/primitives.toml)
  irolay build phase_injector [--simulated FILE] --out DIR
      writes DIR/spice/phase_injector.spice, the injector's subcircuit of kit devices,
      and DIR/spice/phase_injector.cdl, the same subcircuit for the kit's KLayout LVS,
      DIR/sizing/phase_injector.md, the sizing report (with the simulated figures of
      FILE, a name,corner,value table, beside the predictions), and
      DIR/benches/phase_injector_setup.spice, the setup every bench of the block includes
  irolay check-rings FILE.gds ...
      the guard-ring rule on each written GDS";

fn build(arguments: &[String]) -> Result<(), Error> {
    let mut cases = None;
    let mut simulated = None;
    let mut out = None;
    let mut name = None;
    let mut rest = arguments.iter();
    while let Some(argument) = rest.next() {
        match argument.as_str() {
            "--out" => out = rest.next().map(PathBuf::from),
            "--cases" => cases = Some(rest.next().map(PathBuf::from).unwrap_or_default()),
            "--simulated" => simulated = Some(rest.next().map(PathBuf::from).unwrap_or_default()),
            other if name.is_none() && !other.starts_with('-') => name = Some(other.to_string()),
            other => return Err(Error::Input(format!("unknown argument {}\n{}", other, USAGE))),
        }
    }
    let out = out.ok_or_else(|| Error::Input(format!("--out is missing\n{}", USAGE)))?;
    if simulated.is_some() && name.as_deref() != Some("phase_injector") {
        return Err(Error::Input(format!("--simulated belongs to build phase_injector only\n{}", USAGE)));
    }
    match (name.as_deref(), cases) {
        (Some("primitives"), cases) => {
            primitives(&cases.unwrap_or_else(|| PathBuf::from("tests/cases/primitives.toml")), &out)
        }
        (Some("phase_injector"), None) => phase_injector(&out, simulated.as_deref()),
        (Some("phase_injector"), Some(_)) => {
            Err(Error::Input(format!("--cases belongs to build primitives only\n{}", USAGE)))
        }
        (Some(other), _) => {
            Err(Error::Input(format!("no block is named {}; irolay builds: primitives, phase_injector", other)))
        }
        (None, _) => Err(Error::Input(format!("name what to build\n{}", USAGE))),
    }
}

fn write(path: PathBuf, text: String) -> Result<(), Error> {
    std::fs::write(&path, text).map_err(|error| Error::Input(format!("cannot write {}: {}", path.display(), error)))
}

fn make_folder(folder: PathBuf) -> Result<(), Error> {
    std::fs::create_dir_all(&folder)
        .map_err(|error| Error::Input(format!("cannot make {}: {}", folder.display(), error)))
}

/// The SPICE and CDL views of a subcircuit by file name, both made before either is written.
fn netlists(subckt: &Subckt) -> Result<[(String, String); 2], Error> {
    Ok([
        (format!("{}.spice", subckt.name), spice::write(subckt)),
        (format!("{}.cdl", subckt.name), cdl::write(subckt)?),
    ])
}

fn phase_injector(out: &Path, simulated: Option<&Path>) -> Result<(), Error> {
    let subckt = Injector::reference()?.subckt()?;
    let views = netlists(&subckt)?;
    make_folder(out.join("spice"))?;
    let mut paths = Vec::new();
    for (file, text) in views {
        let path = out.join("spice").join(file);
        write(path.clone(), text)?;
        paths.push(path.display().to_string());
    }
    println!("irolay: {} with {} devices written to {}", subckt.name, subckt.devices.len(), paths.join(" and "));

    let simulated = simulated.map(read_simulated).transpose()?;
    let sized = size(simulated.as_ref())?;
    make_folder(out.join("sizing"))?;
    write(out.join("sizing").join("phase_injector.md"), sized.report)?;
    make_folder(out.join("benches"))?;
    write(out.join("benches").join("phase_injector_setup.spice"), sized.bench_setup)?;
    println!(
        "irolay: sizing report written to {} and the bench setup (A_hi {:.2} V) to {}",
        out.join("sizing").display(),
        sized.a_hi,
        out.join("benches").display()
    );
    Ok(())
}

fn primitives(cases: &Path, out: &Path) -> Result<(), Error> {
    let blocks = irolay::cases::build_file(cases)?;

    // netlists first, so that a device the CDL writer refuses leaves no views behind
    let mut views = Vec::new();
    for built in &blocks {
        let subckt = &built.block.subckt;
        views.extend(netlists(subckt)?);

        // the kit PCell twin is drawn by flows/pcell_twins.py and holds the same devices
        if built.twin {
            views.extend(netlists(&subckt.renamed(&format!("twin_{}", built.block.cell.name)))?);
        }
    }

    for folder in ["gds", "spice", "lef"] {
        make_folder(out.join(folder))?;
    }
    for built in &blocks {
        let block = &built.block;
        let name = &block.cell.name;
        gds::save(&block.cell, &block.pins, &out.join("gds").join(format!("{}.gds", name)))?;
        lef::save(&block.cell, &block.pins, &out.join("lef").join(format!("{}.lef", name)))?;
    }
    for (file, text) in views {
        write(out.join("spice").join(file), text)?;
    }
    println!("irolay: {} cells written under {}", blocks.len(), out.display());
    Ok(())
}

fn check_rings(files: &[String]) -> Result<bool, Error> {
    if files.is_empty() {
        return Err(Error::Input(format!("name at least one GDS file\n{}", USAGE)));
    }
    let mut passed = true;
    for file in files {
        let report = rings::check_file(Path::new(file))?;
        for finding in &report.findings {
            println!("ring rule: {}", finding);
        }
        for (cell, gates) in &report.cells {
            let failed = report.findings.iter().filter(|finding| &finding.cell == cell).count();
            let verdict = if failed == 0 { "pass" } else { "FAIL" };
            println!("ring rule: {} {}: {} of {} gates without a proper ring", verdict, cell, failed, gates);
        }
        passed &= report.passed();
    }
    Ok(passed)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => build(&arguments[1..]).map(|_| true),
        Some("check-rings") => check_rings(&arguments[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{}", USAGE);
            return ExitCode::SUCCESS;
        }
        _ => {
            eprintln!("{}", USAGE);
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(error) => {
            eprintln!("irolay: {}", error);
            ExitCode::from(1)
        }
    }
}
