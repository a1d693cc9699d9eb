use crate::geom::Nm;

/// An rppd series string by its value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistor {
    pub ohms: f64,
    /// Width of every segment.
    pub width: Nm,
}

/// A square cap_cmim array by its value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Capacitor {
    pub farads: f64,
}

/// One hv MOS finger array.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fingers {
    pub finger_width: Nm,
    pub length: Nm,
    pub fingers: u32,
}

/// A common-centroid pair or mirror in one row: A (or the reference) first, then B (or the
/// output).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub finger_width: Nm,
    pub length: Nm,
    pub unit_fingers: u32,
    pub units: [u32; 2],
    pub dummies: u32,
}

/// Rows of sg13_hv_pmos varactor fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Varactor {
    pub finger_width: Nm,
    pub length: Nm,
    pub fingers: u32,
    pub rows: u32,
}

/// Values of every device of the injector, one field per group.
#[derive(Clone, Debug, PartialEq)]
pub struct Values {
    pub input_cap: Capacitor,
    pub isolation: Resistor,
    pub reference: Resistor,
    pub detector: Units,
    pub filter_cap: Capacitor,
    pub filter_res: Resistor,
    pub limit: Units,
    pub limit_feed: Fingers,
    pub bias_res: Resistor,
    pub bias: Units,
    pub divider_top: Resistor,
    pub divider_bottom: Resistor,
    pub pair: Units,
    pub load: Units,
    pub pull_down: Fingers,
    pub pull_up: Fingers,
    pub coupling: Capacitor,
    pub pull_up_bias: Resistor,
    pub miller: Capacitor,
    pub zero: Resistor,
    pub feedback: Resistor,
    pub feedback_cap: Option<Capacitor>,
    pub ground_res: Resistor,
    pub varactor: Varactor,
    pub bypass: Capacitor,
}

const NARROW: Nm = 500;

fn ohms(ohms: f64) -> Resistor {
    Resistor { ohms, width: NARROW }
}

fn farads(farads: f64) -> Capacitor {
    Capacitor { farads }
}

impl Values {
    /// The present design point.
    ///
    /// A centroid unit needs an even finger count and a row cannot centre two odd counts, so
    /// the bias mirror takes units of two 4 um fingers, 1 : 16 of them, which keeps the
    /// fingers of the pull-up it also biases. The limiter's units are two 1 um fingers, 20 : 2
    /// of them, and the load is two units of two 2.5 um fingers per side. The pull-down takes
    /// 12 fingers of 10 um, the kit's widest hv finger.
    pub fn reference() -> Values {
        Values {
            input_cap: farads(0.5e-12),
            isolation: ohms(50e3),
            reference: Resistor { ohms: 270e3, width: 1000 },
            detector: Units { finger_width: 5000, length: 500, unit_fingers: 2, units: [4, 4], dummies: 1 },
            filter_cap: farads(50e-15),
            filter_res: Resistor { ohms: 1.5e3, width: 1000 },
            limit: Units { finger_width: 1000, length: 1000, unit_fingers: 2, units: [20, 2], dummies: 1 },
            limit_feed: Fingers { finger_width: 3200, length: 500, fingers: 1 },
            bias_res: Resistor { ohms: 94e3, width: 1000 },
            bias: Units { finger_width: 4000, length: 500, unit_fingers: 2, units: [1, 16], dummies: 1 },
            divider_top: ohms(230e3),
            divider_bottom: ohms(100e3),
            pair: Units { finger_width: 5000, length: 500, unit_fingers: 2, units: [4, 4], dummies: 1 },
            load: Units { finger_width: 2500, length: 1000, unit_fingers: 2, units: [2, 2], dummies: 1 },
            pull_down: Fingers { finger_width: 10_000, length: 500, fingers: 12 },
            pull_up: Fingers { finger_width: 4000, length: 500, fingers: 40 },
            coupling: farads(1.5e-12),
            pull_up_bias: ohms(25e3),
            miller: farads(300e-15),
            zero: ohms(6e3),
            feedback: Resistor { ohms: 10e3, width: 2000 },
            feedback_cap: None,
            ground_res: Resistor { ohms: 6.25e3, width: 2000 },
            varactor: Varactor { finger_width: 2500, length: 1000, fingers: 4, rows: 6 },
            bypass: farads(1.62e-12),
        }
    }
}
