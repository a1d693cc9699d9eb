use super::{area, bias, delay, detector, positive, ripple, shaper, stress, supply, window};
use super::{CvTable, DeviceTable, Mos, MosKind, Passives};
use crate::Error;

/// The corners of the sizing report.
pub const REPORT_CORNERS: [&str; 4] = ["tt", "ss_rwcs_cwcs", "ss_rbcs_cbcs", "ff_rbcs_cbcs"];

/// Operating conditions and the targets the sizing holds the design to.
#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    pub rfin_resistance: f64,
    pub v_inj: f64,
    pub inj_resistance: f64,
    pub gate_capacitance: f64,
    pub inj_wiring: f64,
    /// INJ wiring that extraction is expected to add, the allowance the port ratio is budgeted with
    pub inj_wiring_extracted: f64,
    pub carriers_ghz: [f64; 2],
    /// peak carrier amplitude at RFIN at the top of the input range
    pub a_hi: f64,
    pub range_db: f64,
    pub overdrive_db: f64,
    pub phase_target_deg: f64,
    pub bypass_ratio: f64,
    pub drift_bound: f64,
}

impl Conditions {
    pub fn reference() -> Conditions {
        Conditions {
            vdd: 3.3,
            rfin_resistance: 50.0,
            v_inj: 1.0,
            inj_resistance: 50.0,
            gate_capacitance: 2e-12,
            inj_wiring: 0.0,
            inj_wiring_extracted: 15e-15,
            carriers_ghz: [0.9, 1.88],
            a_hi: 0.5,
            range_db: 20.5,
            overdrive_db: 10.0,
            phase_target_deg: 3.0,
            bypass_ratio: 5.0,
            drift_bound: 2e-3,
        }
    }

    pub fn a_lo(&self) -> f64 {
        self.a_hi / 10f64.powf(self.range_db / 20.0)
    }

    pub fn a_overdrive(&self) -> f64 {
        self.a_hi * 10f64.powf(self.overdrive_db / 20.0)
    }
}

/// A primitive of the block and its area with its own ring.
#[derive(Clone, Debug, PartialEq)]
pub struct Primitive {
    pub name: String,
    pub area_um2: f64,
}

/// A design point under the devices' schematic names. Resistances and capacitances are typical
/// values, scaled at each corner by the corner's rppd sheet resistance and cap_cmim capacitance
/// per area; widths and lengths are in um, and a matched pair's width is that of each device.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    // detector and its bias
    pub cin: f64,
    pub riso: f64,
    pub w_m1: f64,
    pub w_mb: f64,
    pub l_mb_m1: f64,
    pub rref: f64,
    pub cf: f64,
    pub rf: f64,
    pub limit_ratio: f64,
    pub w_mlr: f64,
    pub l_ml_mlr: f64,

    // bias line
    pub rbias: f64,
    pub w_mr: f64,
    pub w_mlp: f64,
    pub w_mt: f64,
    pub l_mr_mt: f64,

    // shaper
    pub w_mp: f64,
    pub l_mp: f64,
    pub w_mn: f64,
    pub l_mn: f64,
    pub w_m2: f64,
    pub l_m2: f64,
    pub w_m3: f64,
    pub l_m3: f64,
    pub cac: f64,
    pub rb3: f64,
    pub cc: f64,
    pub rz: f64,
    pub rt: f64,
    pub rq: f64,
    pub rv1: f64,
    pub rv2: f64,

    // varactor and bypass
    pub cv_units: u32,
    pub cbyp: f64,
    pub well_area_um2: f64,
    pub well_perimeter_um: f64,

    pub primitives: Vec<Primitive>,
    pub overhead: f64,
}

/// The quantity a figure belongs to; one report table each.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Section {
    Bias,
    Window,
    Phase,
    PortRatio,
    Detector,
    Delay,
    Loop,
    Slew,
    Supply,
    Ripple,
    Transfer,
    Well,
    Settling,
    Stress,
    Mismatch,
    Area,
}

impl Section {
    pub fn title(self) -> &'static str {
        match self {
            Section::Bias => "Bias and quiescent point",
            Section::Window => "Control window",
            Section::Phase => "Phase and varactor units",
            Section::PortRatio => "Port ratio",
            Section::Detector => "Detector pole and envelope bandwidth",
            Section::Delay => "Envelope step delay",
            Section::Loop => "Shaper loop",
            Section::Slew => "Slew",
            Section::Supply => "Supply",
            Section::Ripple => "Carrier ripple on vy",
            Section::Transfer => "Transfer over the input range",
            Section::Well => "Varactor well capacitance",
            Section::Settling => "Settling of the slow nodes",
            Section::Stress => "Device voltages under the overdrive",
            Section::Mismatch => "Quiescent mismatch",
            Section::Area => "Area",
        }
    }
}

/// One predicted figure: its key (the name simulated figures use), its label, its unit and its
/// value in that unit.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub section: Section,
    pub key: String,
    pub label: String,
    pub unit: &'static str,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Predictions {
    pub corner: String,
    pub figures: Vec<Figure>,
}

impl Predictions {
    fn add(&mut self, table: Table) {
        self.figures.extend(table.figures);
    }

    /// Adds a section's table and hands back the values later sections read.
    fn keep<T>(&mut self, (table, values): (Table, T)) -> T {
        self.add(table);
        values
    }

    pub fn get(&self, key: &str) -> Option<f64> {
        self.figures.iter().find(|figure| figure.key == key).map(|figure| figure.value)
    }
}

/// The figures of one section in the order of its table.
pub(super) struct Table {
    section: Section,
    figures: Vec<Figure>,
}

impl Table {
    pub fn new(section: Section) -> Table {
        Table { section, figures: Vec::new() }
    }

    pub fn add(&mut self, key: &str, label: &str, unit: &'static str, value: f64) {
        let section = self.section;
        self.figures.push(Figure { section, key: key.to_string(), label: label.to_string(), unit, value });
    }
}

/// A carrier in whole MHz, the form that keys and raw file names carry.
pub fn megahertz(ghz: f64) -> u32 {
    (ghz * 1000.0).round() as u32
}

/// The design's devices and passives at one corner. Resistors and capacitors scale from their
/// typical values by the corner's rppd sheet resistance and cap_cmim capacitance per area.
pub(super) struct Parts {
    typical: Passives,
    passives: Passives,
    pub detector: Mos,
    pub mirror: Mos,
    pub pair: Mos,
    pub output_p: Mos,
    pub output_n: Mos,
    pub load: Mos,
    pub limiter: Mos,
}

impl Parts {
    fn at(design: &Design, devices: &DeviceTable, corner: &str) -> Result<Parts, Error> {
        let typical = devices.passives("tt")?;
        let passives = devices.passives(corner)?;
        let pmos = |l: f64| devices.mos(corner, MosKind::HvPmos, l);
        let nmos = |l: f64| devices.mos(corner, MosKind::HvNmos, l);
        Ok(Parts {
            typical,
            passives,
            detector: pmos(design.l_mb_m1)?,
            mirror: pmos(design.l_mr_mt)?,
            pair: pmos(design.l_mp)?,
            output_p: pmos(design.l_m3)?,
            output_n: nmos(design.l_m2)?,
            load: nmos(design.l_mn)?,
            limiter: nmos(design.l_ml_mlr)?,
        })
    }

    pub fn r(&self, value: f64) -> f64 {
        value * self.passives.rsh / self.typical.rsh
    }

    pub fn c(&self, value: f64) -> f64 {
        value * self.passives.cmim_area / self.typical.cmim_area
    }
}

/// Predictions of every figure at one corner.
pub fn predict(
    design: &Design,
    conditions: &Conditions,
    devices: &DeviceTable,
    cv: &CvTable,
    corner: &str,
) -> Result<Predictions, Error> {
    let mut out = Predictions { corner: corner.to_string(), figures: Vec::new() };
    let vdd = positive("vdd", conditions.vdd)?;
    if design.cv_units == 0 {
        return Err(Error::parameter("cv_units", design.cv_units, "must be at least 1"));
    }
    let parts = Parts::at(design, devices, corner)?;

    // quiescent point and window
    let point = out.keep(bias::quiescent(design, &parts, vdd)?);
    let control = out.keep(window::control(design, conditions, &parts, &point)?);
    out.add(window::phase(design, conditions, cv, corner, &parts, control.window)?);
    out.add(window::ports(design, conditions, cv, corner, &parts, control.window)?);

    // The well and the loop come ahead of the detector, whose envelope bandwidth needs the closed
    // loop. The report sorts its tables by section, so the order does not reach the page.
    let amplifier = shaper::amplifier(design, &parts, vdd, &point, control.vy_hi)?;
    let nodes = detector::nodes(design, &parts, &point, &amplifier)?;
    let well = out.keep(window::well(design, conditions, devices, cv, corner, control.window, point.vy_q)?);
    let closed = out.keep(shaper::closed_loop(design, &parts, &amplifier, &nodes, &well)?);
    let f_d = out.keep(detector::envelope(design, &parts, vdd, &point, &nodes, &closed)?);

    // delay, slew, supply, ripple and transfer
    let slew_rate = out.keep(delay::slew_rates(design, &parts, vdd, &point, &control, &amplifier, &closed.shaper)?);
    out.add(delay::step(conditions, &point, &control, f_d, closed.bandwidth, slew_rate)?);
    out.add(supply::currents(design, &parts, vdd, &point, &control)?);
    out.add(ripple::carrier(design, conditions, cv, corner, &control, &closed, f_d)?);
    out.add(ripple::transfer(conditions, &control, point.vy_q)?);

    // slow nodes, stress, mismatch and area
    out.add(stress::settling(design, conditions, &parts, &amplifier, control.cg1)?);
    out.add(stress::voltages(design, conditions, &parts, vdd, &point, control.coupling, nodes.cdb_m1)?);
    out.add(bias::mismatch(design, &parts, &point, &amplifier)?);
    out.add(area::block(design)?);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::phase_injector::sizing::design_of;
    use crate::design::phase_injector::{Injector, Values};

    /// The block's own design point, the one the report sizes.
    fn block() -> Design {
        let values = Values::reference();
        design_of(&values, &Injector::new(&values).unwrap()).unwrap()
    }

    fn tables() -> (DeviceTable, CvTable) {
        (
            DeviceTable::parse(include_str!("../devices.csv"), "devices.csv").unwrap(),
            CvTable::parse(include_str!("../varactor_cv.csv"), "varactor_cv.csv").unwrap(),
        )
    }

    #[test]
    fn predicts_every_report_corner() {
        let (devices, cv) = tables();
        let design = block();
        for corner in REPORT_CORNERS {
            let predictions = predict(&design, &Conditions::reference(), &devices, &cv, corner).unwrap();
            // only a target out of reach is left without a value
            let open = ["change_needed_pf", "units_needed"];
            for figure in &predictions.figures {
                assert!(
                    figure.value.is_finite() || (figure.value.is_nan() && open.contains(&figure.key.as_str())),
                    "{} {}",
                    corner,
                    figure.key
                );
            }
        }
    }

    #[test]
    fn quiescent_point_agrees_with_the_hand_formula() {
        let (devices, cv) = tables();
        let design = block();
        let predictions = predict(&design, &Conditions::reference(), &devices, &cv, "tt").unwrap();

        // vy_q = V_ref (1 + RT / Rq) - RT (I_M1 + I_lr) with the predicted currents, the strings
        // at their typical values at tt
        let v_ref = predictions.get("v_ref_v").unwrap();
        let currents = (predictions.get("i_m1_ua").unwrap() + predictions.get("i_lr_ua").unwrap()) * 1e-6;
        let vy_q = v_ref * (1.0 + design.rt / design.rq) - design.rt * currents;
        assert!((predictions.get("vy_q_v").unwrap() - vy_q).abs() < 1e-9);
        assert!((v_ref - 3.3 * design.rv2 / (design.rv1 + design.rv2)).abs() < 1e-12);
        assert!((v_ref - 1.0).abs() < 0.01);
    }

    #[test]
    fn a_corner_missing_from_a_table_fails() {
        let (devices, cv) = tables();
        let text = predict(&block(), &Conditions::reference(), &devices, &cv, "nokit").unwrap_err().to_string();
        assert!(text.contains("no rows for corner nokit"), "{}", text);

        let zero = Design { cv_units: 0, ..block() };
        assert!(predict(&zero, &Conditions::reference(), &devices, &cv, "tt").is_err());
    }
}
