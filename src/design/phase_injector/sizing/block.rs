use super::design::{predict, Conditions, Design, Predictions, Primitive, REPORT_CORNERS};
use super::report::{report, Simulated};
use super::{CvTable, DeviceTable};
use crate::design::phase_injector::{bench_setup, Fingers, Injector, Units, Values};
use crate::prim::{in_ring, Block};
use crate::tech::sg13g2::Layer;
use crate::Error;

const NM_PER_UM: f64 = 1000.0;

/// The committed characterisations the sizing reads.
const DEVICES: &str = include_str!("../devices.csv");
const VARACTOR_CV: &str = include_str!("../varactor_cv.csv");

/// Ml must pass this many times the detector current at A_hi, so that vx stores no charge at
/// the top of the input range and the rising edge stays fast.
pub const LIMIT_MARGIN: f64 = 1.3;

/// Grid of the chosen A_hi in volts.
pub const AMPLITUDE_STEP: f64 = 0.01;

fn area_um2(block: &Block) -> Result<f64, Error> {
    let bbox = block.cell.bbox().ok_or_else(|| Error::Input(format!("cell {} is empty", block.cell.name)))?;
    Ok(bbox.width() as f64 * bbox.height() as f64 / (NM_PER_UM * NM_PER_UM))
}

fn um(nm: i64) -> f64 {
    nm as f64 / NM_PER_UM
}

/// The design point of the block's own values, with the areas of its primitives each in its
/// own ring and the varactor's n-well outline.
pub fn design_of(values: &Values, injector: &Injector) -> Result<Design, Error> {
    let width =
        |units: &Units, member: usize| um(units.finger_width) * units.unit_fingers as f64 * units.units[member] as f64;
    let fingers = |fingers: &Fingers| um(fingers.finger_width) * fingers.fingers as f64;

    let mut parts = Vec::new();
    for group in &injector.groups {
        let block = group.part.build(group.name);
        let area_um2 = match group.part.ring() {
            Some(kind) => area_um2(&in_ring(block, kind, "B")?)?,
            None => area_um2(&block)?,
        };
        parts.push(Primitive { name: group.name.to_string(), area_um2 });
    }
    let cv = injector.group("CV")?.part.build("CV");
    let well = cv
        .cell
        .bbox_of(&[Layer::NWell])
        .ok_or_else(|| Error::Input("the varactor array draws no n-well".to_string()))?;

    let r = |name: &str| injector.resistance(name);
    let c = |name: &str| injector.capacitance(name);
    Ok(Design {
        cin: c("Cin")?,
        riso: r("Riso")?,
        w_m1: width(&values.mb_m1, 1),
        w_mb: width(&values.mb_m1, 0),
        l_mb_m1: um(values.mb_m1.length),
        rref: r("Rref")?,
        cf: c("CF")?,
        rf: r("RF")?,
        limit_ratio: values.ml_mlr.units[0] as f64 / values.ml_mlr.units[1] as f64,
        w_mlr: width(&values.ml_mlr, 1),
        l_ml_mlr: um(values.ml_mlr.length),
        rbias: r("Rbias")?,
        w_mr: width(&values.mr_mt, 0),
        w_mlp: fingers(&values.mlp),
        w_mt: width(&values.mr_mt, 1),
        l_mr_mt: um(values.mr_mt.length),
        w_mp: width(&values.mp1_mp2, 0),
        l_mp: um(values.mp1_mp2.length),
        w_mn: width(&values.mn1_mn2, 0),
        l_mn: um(values.mn1_mn2.length),
        w_m2: fingers(&values.m2),
        l_m2: um(values.m2.length),
        w_m3: fingers(&values.m3),
        l_m3: um(values.m3.length),
        cac: c("Cac")?,
        rb3: r("Rb3")?,
        cc: c("Cc")?,
        rz: r("Rz")?,
        rt: r("RT")?,
        rq: r("Rq")?,
        rv1: r("Rv1")?,
        rv2: r("Rv2")?,
        cv_units: values.cv.rows,
        cbyp: c("Cbyp")?,
        well_area_um2: um(well.width()) * um(well.height()),
        well_perimeter_um: 2.0 * (um(well.width()) + um(well.height())),
        primitives: parts,
        overhead: 1.5,
    })
}

/// The highest A_hi on the amplitude grid at which Ml passes at least LIMIT_MARGIN times the
/// detector current at every corner of the specification, which the C-V table was generated at.
pub fn choose_a_hi(design: &Design, devices: &DeviceTable, cv: &CvTable) -> Result<f64, Error> {
    let holds = |a_hi: f64| -> Result<bool, Error> {
        let conditions = Conditions { a_hi, ..Conditions::reference() };
        for corner in cv.corners() {
            let predictions =
                predict(design, &conditions, devices, cv, corner).map_err(|error| error.within(corner))?;
            let margin = predictions
                .get("limit_margin")
                .ok_or_else(|| Error::Input("the predictions hold no limit margin".to_string()))?;
            if margin < LIMIT_MARGIN {
                return Ok(false);
            }
        }
        Ok(true)
    };
    // the margin falls as the amplitude rises, so bisect on the grid
    let (mut low, mut high) = (10u32, 150u32);
    let grid = |step: u32| step as f64 * AMPLITUDE_STEP;
    if !holds(grid(low))? {
        return Err(Error::Input(format!(
            "A_hi = {:.2} V already leaves Ml's limit under {} times the detector current",
            grid(low),
            LIMIT_MARGIN
        )));
    }
    if holds(grid(high))? {
        return Ok(grid(high));
    }
    while high - low > 1 {
        let middle = (low + high) / 2;
        if holds(grid(middle))? {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(grid(low))
}

/// The sized block: its input range, the report and the setup its benches include.
pub struct Sized {
    pub a_hi: f64,
    pub a_lo: f64,
    pub predictions: Vec<Predictions>,
    pub report: String,
    pub bench_setup: String,
}

/// Sizes the block from its own values and writes the report, with simulated figures beside the
/// predictions where they are given.
pub fn size(simulated: Option<&Simulated>) -> Result<Sized, Error> {
    let devices = DeviceTable::parse(DEVICES, "devices.csv")?;
    let cv = CvTable::parse(VARACTOR_CV, "varactor_cv.csv")?;
    let values = Values::reference();
    let injector = Injector::new(&values)?;
    let design = design_of(&values, &injector)?;
    let a_hi = choose_a_hi(&design, &devices, &cv)?;
    let conditions = Conditions { a_hi, ..Conditions::reference() };
    let predictions = REPORT_CORNERS
        .iter()
        .map(|corner| predict(&design, &conditions, &devices, &cv, corner).map_err(|error| error.within(corner)))
        .collect::<Result<Vec<_>, Error>>()?;
    let mut text = format!(
        "# Phase injector sizing\n\nGenerated by `irolay build phase_injector` from the block's own values, \
         src/design/phase_injector/devices.csv and src/design/phase_injector/varactor_cv.csv.\n\n\
         A_hi = {:.2} V and A_lo = {:.4} V ({} dB apart), the highest A_hi on a {} V grid at which \
         Ml passes {} times the detector current at every corner.\n\n",
        a_hi,
        conditions.a_lo(),
        conditions.range_db,
        AMPLITUDE_STEP,
        LIMIT_MARGIN
    );
    text += "## Devices\n\n";
    text += &injector.device_table();
    text += "\n## Nets\n\n";
    text += &Injector::net_table();
    text += "\n## Predictions\n\n";
    text += &report(&predictions, simulated)?;
    Ok(Sized { a_hi, a_lo: conditions.a_lo(), predictions, report: text, bench_setup: bench_setup(a_hi, &conditions) })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tables() -> (DeviceTable, CvTable) {
        (DeviceTable::parse(DEVICES, "devices.csv").unwrap(), CvTable::parse(VARACTOR_CV, "varactor_cv.csv").unwrap())
    }

    fn margins(design: &Design, a_hi: f64) -> Vec<f64> {
        let (devices, cv) = tables();
        let conditions = Conditions { a_hi, ..Conditions::reference() };
        cv.corners()
            .into_iter()
            .map(|corner| predict(design, &conditions, &devices, &cv, corner).unwrap().get("limit_margin").unwrap())
            .collect()
    }

    #[test]
    fn a_hi_is_the_last_grid_step_that_keeps_the_margin() {
        let values = Values::reference();
        let design = design_of(&values, &Injector::new(&values).unwrap()).unwrap();
        let (devices, cv) = tables();
        let a_hi = choose_a_hi(&design, &devices, &cv).unwrap();
        assert!(margins(&design, a_hi).iter().all(|margin| *margin >= LIMIT_MARGIN));
        assert!(margins(&design, a_hi + AMPLITUDE_STEP).iter().any(|margin| *margin < LIMIT_MARGIN));
    }
}

#[cfg(test)]
mod table_tests {
    use super::super::{port_ratio, series, Varactor, Window};
    use super::*;

    // the plan's unit values at 1.88 GHz, V_GW -1.5 V and -0.4 V, against which the committed
    // table was generated: tt 46.2 fF and 18.2 fF, ss 44.4 fF and 17.9 fF, ff 48.0 fF and 18.6 fF
    #[test]
    fn port_ratio_from_the_committed_table_matches_the_plan_at_tt_ss_and_ff() {
        let cv = CvTable::parse(VARACTOR_CV, "varactor_cv.csv").unwrap();
        let window = Window { quiescent: -1.5, lower: -1.0, upper: -0.6, clamp: -0.4 };
        let (units, bypass, wiring) = (12u32, 2.7e-12, 15e-15);
        let by_hand = |high: f64, low: f64| {
            let at = |unit: f64| series(units as f64 * unit * 1e-15, bypass) + wiring;
            at(high) / at(low)
        };
        for (corner, high, low) in [("tt", 46.2, 18.2), ("ss_rbcs_cbcs", 44.4, 17.9), ("ff_rbcs_cbcs", 48.0, 18.6)] {
            let varactor = Varactor { table: &cv, corner, carrier_ghz: 1.88 };
            let ratio = port_ratio(varactor, units, bypass, wiring, window).unwrap();
            let expected = by_hand(high, low);
            assert!((ratio / expected - 1.0).abs() < 0.01, "{}: {} against {}", corner, ratio, expected);
        }
    }
}
