use std::path::{Path, PathBuf};
use std::process::ExitCode;

use irolay::design::phase_injector::sizing::{
    predict, read_simulated, report, Attempt, Conditions, CvTable, Design, DeviceTable, Predictions, Primitive,
    REPORT_CORNERS,
};
use irolay::geom::Nm;
use irolay::netlist::DeviceKind;
use irolay::prim::{in_ring, Block, CapArray, Connection, MosArray, ResString, RingKind, Straps, VaractorArray};
use irolay::tech::sg13g2::Layer;
use irolay::Error;

const NM_PER_UM: f64 = 1000.0;
const RSH_TYPICAL: f64 = 260.0;
const CMIM_TYPICAL: f64 = 1.5e-15;
const LONGEST_SEGMENT_UM: f64 = 20.0;
const LARGEST_MIM_UM2: f64 = 4900.0;

fn nm(um: f64, step: Nm) -> Nm {
    ((um * NM_PER_UM / step as f64).round() as Nm) * step
}

fn area_um2(block: &Block) -> Result<f64, Error> {
    let bbox = block.cell.bbox().ok_or_else(|| Error::Input(format!("cell {} is empty", block.cell.name)))?;
    Ok(bbox.width() as f64 * bbox.height() as f64 / (NM_PER_UM * NM_PER_UM))
}

fn mos(name: &str, kind: DeviceKind, w_um: f64, l_um: f64, fingers: u32) -> Result<Primitive, Error> {
    let array = MosArray::new(kind, nm(w_um / fingers as f64, 10), nm(l_um, 10), fingers, Straps::SourceOnMetal1)?;
    let ring = if kind == DeviceKind::HvPmos { RingKind::Nwell } else { RingKind::Substrate };
    let block = in_ring(array.build(name), ring, "B")?;
    Ok(Primitive { name: name.to_string(), area_um2: area_um2(&block)? })
}

fn resistor(name: &str, ohms: f64, w_um: f64) -> Result<Primitive, Error> {
    let length = ohms / RSH_TYPICAL * w_um;
    let segments = (length / LONGEST_SEGMENT_UM).ceil().max(1.0) as u32;
    let string = ResString::new(nm(w_um, 10), nm(length / segments as f64, 10), segments, Connection::Series)?;
    let block = in_ring(string.build(name), RingKind::Substrate, "B")?;
    Ok(Primitive { name: name.to_string(), area_um2: area_um2(&block)? })
}

fn capacitor(name: &str, farads: f64) -> Result<Primitive, Error> {
    let total = farads / CMIM_TYPICAL;
    let rows = (total / LARGEST_MIM_UM2).sqrt().ceil().max(1.0) as u32;
    let side = (total / (rows * rows) as f64).sqrt().max(1.15);
    let array = CapArray::new(nm(side, 20), nm(side, 20), rows, rows)?;
    let block = in_ring(array.build(name), RingKind::Substrate, "B")?;
    Ok(Primitive { name: name.to_string(), area_um2: area_um2(&block)? })
}

/// The primitives of a design point, each drawn in its own ring, and the varactor's well.
fn layout_estimate(design: &mut Design) -> Result<(), Error> {
    use DeviceKind::{HvNmos, HvPmos};
    let w_ml = design.limit_ratio * design.w_mlr;
    let mut parts = vec![
        mos("m1", HvPmos, design.w_m1, design.l_detector, 8)?,
        mos("mb", HvPmos, design.w_mb, design.l_detector, 8)?,
        mos("ml", HvNmos, w_ml, design.l_limit, (w_ml / 4.0).ceil() as u32)?,
        mos("mlr", HvNmos, design.w_mlr, design.l_limit, 1)?,
        mos("mlp", HvPmos, design.w_mlp, design.l_mirror, 1)?,
        mos("mr", HvPmos, design.w_mr, design.l_mirror, 2)?,
        mos("mt", HvPmos, design.w_tail, design.l_mirror, 20)?,
        mos("pair_a", HvPmos, design.w_pair, design.l_pair, 4)?,
        mos("pair_b", HvPmos, design.w_pair, design.l_pair, 4)?,
        mos("load_a", HvNmos, design.w_load, design.l_load, 2)?,
        mos("load_b", HvNmos, design.w_load, design.l_load, 2)?,
        mos("m2", HvNmos, design.w_m2, design.l_output, 12)?,
        mos("m3", HvPmos, design.w_m3, design.l_output, 24)?,
        mos("mcd", HvNmos, design.w_mcd, design.l_clamp, 1)?,
        mos("mc", HvNmos, design.w_mc, design.l_clamp, 1)?,
    ];
    for (name, ohms, width) in [
        ("rref", design.rref, 0.5),
        ("riso", design.riso, 0.5),
        ("rf", design.rf, 1.0),
        ("rbias", design.rbias, 0.5),
        ("rb3", design.rb3, 0.5),
        ("rz", design.rz, 2.0),
        ("rt", design.rt, 0.5),
        ("rq", design.rq, 0.5),
        ("rv1", design.rv1, 0.5),
        ("rv2", design.rv2, 0.5),
        ("rc1", design.rc1, 0.5),
        ("rc2", design.rc2, 0.5),
    ] {
        parts.push(resistor(name, ohms, width)?);
    }
    for (name, farads) in
        [("cin", design.cin), ("cf", design.cf), ("cc", design.cc), ("cac", design.cac), ("cbyp", design.cbyp)]
    {
        parts.push(capacitor(name, farads)?);
    }

    let varactor = VaractorArray::new(2500, 1000, 4, design.units)?.build("cv");
    let well = varactor
        .cell
        .bbox_of(&[Layer::NWell])
        .ok_or_else(|| Error::Input("the varactor array draws no n-well".to_string()))?;
    design.well_area_um2 = well.width() as f64 * well.height() as f64 / (NM_PER_UM * NM_PER_UM);
    design.well_perimeter_um = 2.0 * (well.width() + well.height()) as f64 / NM_PER_UM;
    parts.push(Primitive { name: "cv".to_string(), area_um2: area_um2(&varactor)? });
    design.primitives = parts;
    Ok(())
}

fn predictions(design: &Design, devices: &DeviceTable, cv: &CvTable) -> Result<Vec<Predictions>, Error> {
    let conditions = Conditions::reference();
    REPORT_CORNERS
        .iter()
        .map(|corner| predict(design, &conditions, devices, cv, corner).map_err(|error| error.within(corner)))
        .collect()
}

fn attempt(change: &str, predictions: &[Predictions]) -> Attempt {
    let figure = |corner: usize, key: &str, unit: &str| {
        let value = predictions[corner].get(key).unwrap_or(f64::NAN);
        let text = if value.fract() == 0.0 { format!("{:.0}", value) } else { format!("{:.3}", value) };
        format!("{} {}", text, unit).trim_end().to_string()
    };
    Attempt {
        change: change.to_string(),
        figures: vec![
            ("degrees at tt".to_string(), figure(0, "degrees_bought_deg", "deg")),
            ("units needed at tt".to_string(), figure(0, "units_needed", "")),
            ("phase margin at tt".to_string(), figure(0, "phase_margin_deg", "deg")),
            ("step delay at ss_rwcs_cwcs".to_string(), figure(1, "step_delay_0_ns", "ns")),
            ("supply at ff_rbcs_cbcs, overdrive".to_string(), figure(3, "idd_od_ma", "mA")),
            ("area".to_string(), figure(0, "area_um2", "um2")),
        ],
    }
}

fn run(out: &Path, simulated: Option<PathBuf>) -> Result<(), Error> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src/design/phase_injector");
    let devices = DeviceTable::read(&root.join("devices.csv"))?;
    let cv = CvTable::read(&root.join("varactor_cv.csv"))?;

    let mut reference = Design::reference();
    layout_estimate(&mut reference)?;
    let reference_predictions = predictions(&reference, &devices, &cv)?;

    // the tt unit count with the bypass kept at five times CV,max
    let mut attempts = vec![attempt("reference design point, 6 units, Cbyp 1.42 pF", &reference_predictions)];
    if let Some(units) = reference_predictions[0].get("units_needed").filter(|u| u.is_finite()) {
        let mut larger =
            Design { units: units as u32, cbyp: reference.cbyp * units / reference.units as f64, ..reference.clone() };
        layout_estimate(&mut larger)?;
        let change = format!("{} units for 3 degrees at tt, Cbyp scaled to {:.2} pF", larger.units, larger.cbyp * 1e12);
        attempts.push(attempt(&change, &predictions(&larger, &devices, &cv)?));
    }

    let simulated = match simulated {
        Some(path) => Some(read_simulated(&path)?),
        None => None,
    };
    let text = report(&reference_predictions, simulated.as_ref(), &attempts)?;
    std::fs::write(out, text).map_err(|error| Error::Input(format!("cannot write {}: {}", out.display(), error)))
}

fn main() -> ExitCode {
    let mut arguments = std::env::args().skip(1);
    let out = PathBuf::from(arguments.next().unwrap_or_else(|| "build/sizing/report.md".to_string()));
    let simulated = arguments.next().map(PathBuf::from);
    if let Some(folder) = out.parent() {
        if let Err(error) = std::fs::create_dir_all(folder) {
            eprintln!("sizing_report: cannot create {}: {}", folder.display(), error);
            return ExitCode::FAILURE;
        }
    }
    match run(&out, simulated) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("sizing_report: {}", error);
            ExitCode::FAILURE
        }
    }
}
