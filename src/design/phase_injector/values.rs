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

/// Values of every group of the injector under its schematic name; a pair or mirror names its
/// two devices, A (or the reference) first.
#[derive(Clone, Debug, PartialEq)]
pub struct Values {
    pub cin: Capacitor,
    pub riso: Resistor,
    pub rref: Resistor,
    pub mb_m1: Units,
    pub cf: Capacitor,
    pub rf: Resistor,
    pub ml_mlr: Units,
    pub mlp: Fingers,
    pub rbias: Resistor,
    pub mr_mt: Units,
    pub rv1: Resistor,
    pub rv2: Resistor,
    pub mp1_mp2: Units,
    pub mn1_mn2: Units,
    pub m2: Fingers,
    pub m3: Fingers,
    pub cac: Capacitor,
    pub rb3: Resistor,
    pub cc: Capacitor,
    pub rz: Resistor,
    pub rt: Resistor,
    pub rq: Resistor,
    pub cv: Varactor,
    pub cbyp: Capacitor,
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
    /// Mr and Mt take units of two 4 um fingers, 1 : 16 of them, which keeps the fingers of M3,
    /// which they also bias. Ml and Mlr take units of two 1 um fingers, 20 : 2 of them, and Mn1
    /// and Mn2 two units of two 2.5 um fingers each. M2 takes 12 fingers of 10 um, the kit's
    /// widest hv finger.
    pub fn reference() -> Values {
        Values {
            cin: farads(0.5e-12),
            riso: ohms(50e3),
            rref: Resistor { ohms: 270e3, width: 1000 },
            mb_m1: Units { finger_width: 5000, length: 500, unit_fingers: 2, units: [4, 4], dummies: 1 },
            cf: farads(50e-15),
            rf: Resistor { ohms: 1.5e3, width: 1000 },
            ml_mlr: Units { finger_width: 1000, length: 1000, unit_fingers: 2, units: [20, 2], dummies: 1 },
            mlp: Fingers { finger_width: 3200, length: 500, fingers: 1 },
            rbias: Resistor { ohms: 94e3, width: 1000 },
            mr_mt: Units { finger_width: 4000, length: 500, unit_fingers: 2, units: [1, 16], dummies: 1 },
            rv1: ohms(230e3),
            rv2: ohms(100e3),
            mp1_mp2: Units { finger_width: 5000, length: 500, unit_fingers: 2, units: [4, 4], dummies: 1 },
            mn1_mn2: Units { finger_width: 2500, length: 1000, unit_fingers: 2, units: [2, 2], dummies: 1 },
            m2: Fingers { finger_width: 10_000, length: 500, fingers: 12 },
            m3: Fingers { finger_width: 4000, length: 500, fingers: 40 },
            cac: farads(1.5e-12),
            rb3: ohms(25e3),
            cc: farads(300e-15),
            rz: ohms(6e3),
            rt: Resistor { ohms: 10e3, width: 2000 },
            rq: Resistor { ohms: 6.25e3, width: 2000 },
            cv: Varactor { finger_width: 2500, length: 1000, fingers: 4, rows: 6 },
            cbyp: farads(1.62e-12),
        }
    }
}
