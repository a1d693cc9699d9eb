use super::design::{predict, Conditions, Design, Predictions, Primitive, REPORT_CORNERS};
use super::report::{report, Attempt, Simulated};
use super::{CvTable, DeviceTable};
use crate::design::passives::string_resistance;
use crate::design::phase_injector::{Injector, Values};
use crate::prim::{in_ring, Block, RingKind};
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

/// The design attempts of the schematic study, in the order they were made. Each names the
/// change and the figures it gave; the decks are in benches/study.
pub fn attempts() -> Vec<Attempt> {
    let attempt = |change: &str, figures: &[(&str, &str)]| Attempt {
        change: change.to_string(),
        figures: figures.iter().map(|(name, value)| (name.to_string(), value.to_string())).collect(),
    };
    vec![
        attempt(
            "14 units and Cbyp 3.3 pF for 3 degrees, tail 120 uA, M3 300 uA, Cc 280 fF, RF 2 kohm \
             with CF 200 fF, clamp pinching Ml's gate (injector_first.lib defaults, A_hi 0.6 V)",
            &[
                ("quiescent vy, seven corners", "2.356 V to 2.371 V"),
                ("supply, seven corners", "0.45 mA to 0.72 mA"),
                ("step delay at 0.9 GHz", "fall 4.9 ns to 6.9 ns, rise 5.9 ns to 11.0 ns"),
                ("closed-loop bandwidth from m", "62 MHz to 86 MHz, peaking 1.22 to 1.30"),
            ],
        ),
        attempt(
            "tail 200 uA, M3 600 uA, M2 120 um, Cc 150 fF, Cac 1.5 pF, CT 80 fF, RF 500 ohm with CF \
             100 fF, still 14 units",
            &[
                ("loop crossover at ss_rwcs_cwcs", "67 MHz, phase margin 45 deg"),
                ("step delay at ss_rwcs_cwcs, A 0.5 V", "4.52 ns falling, 4.66 ns rising"),
                ("the same with 8 units", "4.08 ns, 4.12 ns"),
            ],
        ),
        attempt(
            "6 units and Cbyp 1.42 pF, tail 300 uA, pair 40 um, M3 400 uA, Cc 80 fF, no CT, RF \
             3 kohm with CF 50 fF",
            &[
                ("step delay at ss_rwcs_cwcs, A 0.5 V", "2.39 ns falling, 2.51 ns rising"),
                ("the same with 8 units", "2.52 ns, 2.70 ns"),
                ("supply at A 0.5 V", "0.78 mA"),
            ],
        ),
        attempt(
            "RF between Ml and m, RF 1.5 kohm with CF 20 fF, clamp still pinching Ml's gate",
            &[("vy under a 1.6 V overdrive", "1.72 V to 2.19 V, drifting 9 mV to 275 mV in 10 ns")],
        ),
        attempt(
            "clamp and its divider removed, the clamp set by Ml's limit (Ml : Mlr 12 : 1 at l 1 um), \
             Cc 150 fF with Rz 4 kohm, A_hi 0.45 V (injector.lib defaults)",
            &[
                ("vy under a 1.6 V overdrive", "1.288 V to 1.397 V, drift under 0.6 mV"),
                ("loop phase margin, seven corners", "42 deg to 45 deg (21 deg with Cc 80 fF)"),
                ("step delay at 0.9 GHz, rising crossing", "1.83 ns to 2.39 ns"),
                ("supply under the overdrive", "1.03 mA at ff_rbcs_cbcs"),
            ],
        ),
        attempt(
            "the block as built from primitives (exact rppd heads, dummies): Ml : Mlr 12 : 1 gave \
             vy 1.11 V to 1.26 V under the overdrive, so the ratio became 20 : 2",
            &[
                ("vy under a 1.6 V overdrive", "1.282 V to 1.411 V"),
                ("step delay at 0.9 GHz, rising crossing", "1.89 ns to 2.48 ns (ss_rwcs_cwcs rising)"),
                ("step delay at 1.88 GHz, rising crossing", "1.76 ns to 2.29 ns"),
            ],
        ),
        attempt(
            "stress: under the overdrive vx rises above VDD (M1's gate-drain capacitance couples g1 \
             onto vx while Ml holds its limit), and CF, from vx to VSS, sees 3.671 V at ff_rwcs_cwcs \
             (1.88 GHz) with CF 20 fF; CF raised to 40 fF, 60 fF and 100 fF",
            &[
                ("largest terminal voltage at ff_rwcs_cwcs, CF 40 fF", "3.604 V"),
                ("step delay at ss_rwcs_cwcs, 0.9 GHz, CF 40 fF", "2.51 ns falling, 2.67 ns rising"),
                ("the same with CF 60 fF", "2.60 ns, 2.77 ns"),
                ("the same with CF 100 fF", "2.75 ns, 2.97 ns"),
                ("CF 50 fF, kept", "3.579 V at ff_rwcs_cwcs; step 2.56 ns falling, 2.72 ns rising at ss_rwcs_cwcs"),
            ],
        ),
        attempt(
            "quiescent sigma, 21.5 mV over 30 samples at tt: one group at a time made larger \
             (pair and load at four times the area, divider, RT and Rq, Mlp, Mb and M1, Rref and \
             Rbias at four times the width), then RT and Rq at w 2 um with Rref and Rbias at w 1 um",
            &[
                ("pair at four times the area", "18.5 mV"),
                ("load, divider, Mlp, Mb and M1 at four times", "21.0 mV to 21.9 mV"),
                ("RT and Rq at w 2 um", "14.3 mV"),
                ("Rref and Rbias at w 2 um", "18.3 mV"),
                ("RT, Rq at 2 um and Rref, Rbias at 1 um, kept", "12.7 mV; step 2.58 ns, 2.75 ns at ss_rwcs_cwcs"),
                ("the same with the pair at four times the area", "10.2 mV; step 3.11 ns, 3.28 ns at ss_rwcs_cwcs"),
            ],
        ),
        attempt(
            "delay margin: the step bench at seven corners gave 2.733 ns worst (ss_rwcs_cwcs, 0.9 GHz, \
             falling envelope at a rising crossing), 9% under the row against the 20% the sizing aims at; \
             the shaper's bias raised by a quarter (Rbias 118 kohm to 94 kohm, tail, M2 and M3 with it), \
             RF lowered, or both, each at ss_rwcs_cwcs with the step bench and at ff_rbcs_cbcs with the \
             supply bench",
            &[
                ("Rbias 94 kohm, Ml's limit rising with it", "2.44 ns, 1.28 mA"),
                ("RF 1 kohm", "2.68 ns, 1.04 mA"),
                ("both", "2.40 ns, 1.28 mA; Ml's limit a quarter higher moves the clamp toward V_GW = 0"),
                (
                    "Rbias 94 kohm with Mlp 3.2 um wide instead of 4 um, so Ml's limit stays, kept",
                    "seven corners: step 2.519 ns worst (ss_rwcs_cwcs), supply 1.248 mA (ff_rbcs_cbcs, \
                     overdrive), envelope bandwidth 189 MHz, port ratio 2.182, quiescent sigma 11.8 mV",
                ),
            ],
        ),
        attempt(
            "overshoot: after attempt 9 vy overshot its new level by 28% to 45% of an A_lo to A_hi \
             step at seven corners and the envelope response peaked by 5.5 dB near 115 MHz; Cc and \
             Rz changed, each with the step bench at tt and ss_rwcs_cwcs (worst overshoot and \
             delay at ss_rwcs_cwcs below)",
            &[
                ("Rz 6 kohm", "42.8%, 2.461 ns"),
                ("Rz 8 kohm", "45.3%, 2.425 ns"),
                ("Cc 200 fF", "31.1%, 2.551 ns"),
                ("Cc 200 fF, Rz 6 kohm", "33.2%, 2.477 ns"),
                ("Cc 250 fF, Rz 6 kohm", "26.1%, 2.488 ns"),
                ("Cc 300 fF, Rz 7 kohm", "24.7%, 2.467 ns"),
                (
                    "Cc 300 fF, Rz 6 kohm, kept",
                    "seven corners: overshoot 8.1% to 21.6%, step 2.496 ns worst (ss_rwcs_cwcs), envelope \
                     bandwidth 213 MHz with 1.8 dB to 3.4 dB of peaking; supply, port ratio and settling \
                     as before",
                ),
            ],
        ),
    ]
}

fn area_um2(block: &Block) -> Result<f64, Error> {
    let bbox = block.cell.bbox().ok_or_else(|| Error::Input(format!("cell {} is empty", block.cell.name)))?;
    Ok(bbox.width() as f64 * bbox.height() as f64 / (NM_PER_UM * NM_PER_UM))
}

fn ringed(block: Block, kind: RingKind) -> Result<Primitive, Error> {
    let name = block.cell.name.clone();
    let ring = in_ring(block, kind, "B")?;
    Ok(Primitive { name, area_um2: area_um2(&ring)? })
}

fn um(nm: i64) -> f64 {
    nm as f64 / NM_PER_UM
}

/// The design point of the block's own values, with the areas of its primitives each in its
/// own ring and the varactor's n-well outline.
pub fn design_of(values: &Values, injector: &Injector) -> Result<Design, Error> {
    use RingKind::{Nwell, Substrate};
    let unit = |units: &super::super::Units, member: usize| {
        um(units.finger_width) * units.unit_fingers as f64 * units.units[member] as f64
    };
    let fingers = |fingers: &super::super::Fingers| um(fingers.finger_width) * fingers.fingers as f64;

    let mut parts = vec![
        ringed(injector.detector.build("detector"), Nwell)?,
        ringed(injector.limit.build("limit"), Substrate)?,
        ringed(injector.limit_feed.build("limit_feed"), Nwell)?,
        ringed(injector.bias.build("bias"), Nwell)?,
        ringed(injector.pair.build("pair"), Nwell)?,
        ringed(injector.load.build("load"), Substrate)?,
        ringed(injector.pull_down.build("pull_down"), Substrate)?,
        ringed(injector.pull_up.build("pull_up"), Nwell)?,
    ];
    for (name, string) in [
        ("isolation", &injector.isolation),
        ("reference", &injector.reference),
        ("filter_res", &injector.filter_res),
        ("bias_res", &injector.bias_res),
        ("divider_top", &injector.divider_top),
        ("divider_bottom", &injector.divider_bottom),
        ("pull_up_bias", &injector.pull_up_bias),
        ("zero", &injector.zero),
        ("feedback", &injector.feedback),
        ("ground_res", &injector.ground_res),
    ] {
        parts.push(ringed(string.build(name), Substrate)?);
    }
    for (name, array) in [
        ("input_cap", &injector.input_cap),
        ("filter_cap", &injector.filter_cap),
        ("coupling", &injector.coupling),
        ("miller", &injector.miller),
        ("bypass", &injector.bypass),
    ] {
        parts.push(ringed(array.build(name), Substrate)?);
    }
    let varactor = injector.varactor.build("varactor");
    let well = varactor
        .cell
        .bbox_of(&[Layer::NWell])
        .ok_or_else(|| Error::Input("the varactor array draws no n-well".to_string()))?;
    parts.push(Primitive { name: "varactor".to_string(), area_um2: area_um2(&varactor)? });

    let farads = |array: &crate::prim::CapArray| array.capacitance() * 1e-15;
    Ok(Design {
        cin: farads(&injector.input_cap),
        riso: string_resistance(&injector.isolation),
        w_m1: unit(&values.detector, 1),
        w_mb: unit(&values.detector, 0),
        l_detector: um(values.detector.length),
        rref: string_resistance(&injector.reference),
        cf: farads(&injector.filter_cap),
        rf: string_resistance(&injector.filter_res),
        limit_ratio: values.limit.units[0] as f64 / values.limit.units[1] as f64,
        w_mlr: unit(&values.limit, 1),
        l_limit: um(values.limit.length),
        rbias: string_resistance(&injector.bias_res),
        w_mr: unit(&values.bias, 0),
        w_mlp: fingers(&values.limit_feed),
        w_tail: unit(&values.bias, 1),
        l_mirror: um(values.bias.length),
        w_pair: unit(&values.pair, 0),
        l_pair: um(values.pair.length),
        w_load: unit(&values.load, 0),
        l_load: um(values.load.length),
        w_m2: fingers(&values.pull_down),
        w_m3: fingers(&values.pull_up),
        l_output: um(values.pull_down.length),
        cac: farads(&injector.coupling),
        rb3: string_resistance(&injector.pull_up_bias),
        cc: farads(&injector.miller),
        rz: string_resistance(&injector.zero),
        rt: string_resistance(&injector.feedback),
        rq: string_resistance(&injector.ground_res),
        rv1: string_resistance(&injector.divider_top),
        rv2: string_resistance(&injector.divider_bottom),
        units: values.varactor.rows,
        cbyp: farads(&injector.bypass),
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

/// How the predictions stand against the schematic's simulation, from the signoff run of the
/// supply, cv and quiescent benches read by `make sizing-report`.
const AGREEMENT: &str = "
## Predictions against the schematic

The simulated columns come from the last `signoff run signoff/phase_injector.toml` on the
schematic, read by tools/simulated.py; the text below was written from the run of the design as
it stands, at all seven corners.

The supply agrees within 0.5% with no input and at A_hi at every report corner, and the overdrive
state reads 2% to 3% above the prediction, which takes the detector's average as bounded by Ml's
limit alone. The port ratio agrees within 3%. The quiescent vy reads 25 mV to 35 mV below the
prediction; RT times 2.5 uA to 3.5 uA more current into m would account for it, but the currents
themselves were not compared. The transfer's exponent is predicted 1.93 to 1.96 and the largest
residual 0.39 dB to 0.45 dB, against 0.23 dB to 0.28 dB simulated at the report corners; both sit
well inside the 1 dB row, and the prediction, which takes vy's change as RT times the detector's
average alone, is the more pessimistic.

Four figures disagree. The clamp, V_GW under the overdrive, is 0.14 V to 0.17 V nearer zero in
simulation, so Ml's limit is higher than the prediction by about RT times that, 14 uA to 17 uA;
the device table's points for Ml at l 1 um with its source above the bulk are the likely cause
and were not checked against a run of Ml alone. The quiescent sigma predicted from the pair, the
load and the two mirrors feeding m is well under the 11.8 mV of the 30 mismatch samples at tt;
the prediction leaves out the mismatch of the rppd strings, which the kit's statistical resistor
models carry, and attempt 8 shows that it is a large part. The largest terminal voltage under the
overdrive, across CF at vx, is predicted 0.11 V to 0.14 V low: the prediction lifts vx above VDD
through M1's gate-drain overlap alone. The g1 swing, which sets Riso's body voltage, agrees within
0.4%.

The step delay is predicted 0.61 ns to 0.91 ns and simulated 1.86 ns to 2.50 ns at the report
corners. The prediction takes the closed loop as a real pole at its -3 dB frequency. In the step
bench vy moves by 5% of the step only 0.6 ns to 1.4 ns after it (the later figures at the rising
zero crossing, where a blocking half of the carrier comes first), and then overshoots by 8% to
22% of the step at the seven corners (the bench's overshoot_pct), where the prediction's real
pole has none. The envelope bandwidth is predicted 290 MHz to 380 MHz and simulated 213 MHz to
261 MHz; the simulated response peaks by 1.8 dB to 3.4 dB near 155 MHz (205 MHz at
ff_rbcs_cbcs), where the loop model, at 70 to 73 degrees of phase margin, predicts none. That was
not checked with a loop run at A_mid. The carrier ripple at A_hi is predicted 11 to 18 times the
simulated one (9.3 mV simulated at tt and 0.9 GHz). The amplifier model keeps a gain floor above
its nulling zero, omega Cc (Rz - 1/gm_out) over the output pole, so at the carrier it passes the
detector's fundamental on to vy; when Cc and Rz went from 150 fF and 4 kohm to 300 fF and 6 kohm
(attempt 10) the predicted ripple rose from 52 mV to 123 mV at tt while the simulated one moved
from 9.0 mV to 9.3 mV, which fits that floor. With RF four times longer the envelope bench gives
207 MHz at tt and 178 MHz at ss_rwcs_cwcs (RF at 6 kohm, signoff sim on the schematic), against
134 MHz and 112 MHz predicted, so the fault rf_length_x4 is not caught, as predicted.
";

/// The sized block: its input range and the report.
pub struct Sized {
    pub a_hi: f64,
    pub a_lo: f64,
    pub predictions: Vec<Predictions>,
    pub report: String,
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
         A_hi = {:.2} V and A_lo = {:.4} V (20.5 dB apart), the highest A_hi on a {} V grid at which \
         Ml passes {} times the detector current at every corner.\n\n",
        a_hi,
        conditions.a_lo(),
        AMPLITUDE_STEP,
        LIMIT_MARGIN
    );
    text.push_str(&report(&predictions, simulated, &attempts())?);
    text.push_str(AGREEMENT);
    Ok(Sized { a_hi, a_lo: conditions.a_lo(), predictions, report: text })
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

    #[test]
    fn the_benches_carry_the_sized_input_range() {
        let sized = size(None).unwrap();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("benches");
        for deck in ["supply.sp", "cv.sp", "quiescent.sp", "stress.sp", "envelope.sp", "step.sp", "transfer.sp"] {
            let text = std::fs::read_to_string(root.join(deck)).unwrap();
            let value = |name: &str| -> String {
                let line = text
                    .lines()
                    .find(|line| line.trim_start().starts_with(&format!(".param {} ", name)))
                    .unwrap_or_else(|| panic!("{} has no .param {}", deck, name));
                line.split('=').nth(1).unwrap().trim().to_string()
            };
            assert!((value("a_hi").parse::<f64>().unwrap() - sized.a_hi).abs() < 1e-9, "{}: a_hi", deck);

            // a_lo is either the deck's own 20.5 dB below a_hi or the sized number
            let a_lo = value("a_lo");
            let written = a_lo.parse::<f64>().map(|number| (number / sized.a_lo - 1.0).abs() < 1e-4);
            assert!(a_lo == "{a_hi/10**(20.5/20)}" || written == Ok(true), "{}: a_lo = {}", deck, a_lo);
        }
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
