//! SG13G2 layers and the layout rules the generators use, in nanometres (areas in square
//! nanometres). Rule names follow the SG13G2 layout rules document of the kit; the kit's
//! KLayout DRC deck carries the same values.
#![allow(non_upper_case_globals)]

use crate::geom::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    PSD,
    Via1,
    Metal2,
    NWell,
    ThickGateOx,
    SalBlock,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    MIM,
    TopVia1,
    TopMetal1,
    EXTBlock,
    PolyRes,
    Vmim,
}

/// Purpose of a shape on its layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

impl Layer {
    pub const ALL: [Layer; 22] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::Metal1,
        Layer::PSD,
        Layer::Via1,
        Layer::Metal2,
        Layer::NWell,
        Layer::ThickGateOx,
        Layer::SalBlock,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::MIM,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::EXTBlock,
        Layer::PolyRes,
        Layer::Vmim,
    ];

    pub fn number(&self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::Metal1 => 8,
            Layer::Metal2 => 10,
            Layer::PSD => 14,
            Layer::Via1 => 19,
            Layer::NWell => 31,
            Layer::ThickGateOx => 44,
            Layer::SalBlock => 28,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::Metal5 => 67,
            Layer::MIM => 36,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
            Layer::EXTBlock => 111,
            Layer::PolyRes => 128,
            Layer::Vmim => 129,
        }
    }

    pub fn datatype(&self, purpose: Purpose) -> i16 {
        match purpose {
            Purpose::Drawing => 0,
            Purpose::Pin => 2,
            Purpose::Text => 25,
        }
    }

    pub fn from_gds(number: i16, datatype: i16) -> Option<Layer> {
        if datatype != 0 {
            return None;
        }
        Layer::ALL.iter().copied().find(|layer| layer.number() == number)
    }

    /// Name in the kit's technology LEF, for the routing layers.
    pub fn lef_name(&self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Metal5 => Some("Metal5"),
            Layer::TopMetal1 => Some("TopMetal1"),
            _ => None,
        }
    }

    pub fn is_metal(&self) -> bool {
        self.lef_name().is_some()
    }
}

/// Manufacturing grid.
pub const GRID: Nm = 5;

// activ
pub const Act_b: Nm = 210;

// thick gate oxide
pub const TGO_a: Nm = 270;
pub const TGO_b: Nm = 270;
pub const TGO_c: Nm = 340;

// gate poly
pub const Gat_a3: Nm = 450;
pub const Gat_a4: Nm = 400;
pub const Gat_c: Nm = 180;
pub const Gat_d: Nm = 70;

// n-well
pub const NW_c1: Nm = 620;
pub const NW_e: Nm = 240;

// p+ implant
pub const pSD_c: Nm = 180;
pub const pSD_c1: Nm = 30;
pub const pSD_d1: Nm = 30;
pub const pSD_i1: Nm = 400;

// latch-up: largest distance from P+ Activ in an n-well to an n-well tie
pub const LU_a: Nm = 20_000;

// contact
pub const Cnt_a: Nm = 160;
pub const Cnt_b: Nm = 180;
pub const Cnt_c: Nm = 70;
pub const Cnt_d: Nm = 70;
pub const Cnt_e: Nm = 140;
pub const Cnt_f: Nm = 110;

// metal 1
pub const M1_c1: Nm = 50;
pub const M1_d: i128 = 90_000;
pub const M1_e: Nm = 220;

// via 1
pub const V1_a: Nm = 190;
pub const V1_c: Nm = 10;
pub const V1_c1: Nm = 50;

// metal 2 to 5
pub const Mn_a: Nm = 200;
pub const Mn_b: Nm = 210;
pub const Mn_c1: Nm = 50;
pub const Mn_d: i128 = 144_000;

// rppd
pub const Rppd_a: Nm = 500;
pub const Rppd_b: Nm = 180;
pub const Rppd_c: Nm = 200;
pub const Rppd_d: Nm = 180;
pub const Rppd_e: Nm = 500;
pub const Sal_a: Nm = 420;
pub const Sal_c: Nm = 200;
pub const EXTB_a: Nm = 310;
pub const EXTB_c: Nm = 310;
pub const pSD_a: Nm = 310;
pub const pSD_b: Nm = 310;
pub const Gat_b: Nm = 180;
/// Limits of the kit's rppd PCell from its technology parameters (rppd_maxW, rppd_maxL). Its
/// least width and length equal Rppd.a and Rppd.e. The longest string has as many segments as
/// the most bent rppd has stripes (rppd_maxB + 1).
pub const RPPD_MAX_WIDTH: Nm = 1_000_000;
pub const RPPD_MAX_LENGTH: Nm = 1_000_000;
pub const RPPD_MAX_SEGMENTS: u32 = 101;

/// rppd model of the kit at res_typ: sheet resistance (rsh_rppd) in ohm per square, and end
/// resistance times width (rzspec) in ohm metres, which the model puts at each end of a body.
/// The body's effective width is the drawn width plus weff's offset in the rppd subcircuit and
/// xw of the res_rppd model card, 6 nm each.
pub const RPPD_SHEET_RESISTANCE: f64 = 260.0;
pub const RPPD_END_RESISTANCE: f64 = 35e-6;
pub const RPPD_WEFF_OFFSET: Nm = 6;
pub const RPPD_XW: Nm = 6;

// mim capacitor and its routes
pub const V1_b: Nm = 220;
pub const Vn_a: Nm = 190;
pub const Vn_b: Nm = 220;
pub const Vn_c1: Nm = 50;
pub const TV1_a: Nm = 420;
pub const TV1_c: Nm = 100;
pub const TV1_d: Nm = 420;
pub const TM1_a: Nm = 1640;
pub const TM1_b: Nm = 1640;
pub const MIM_a: Nm = 1140;
pub const MIM_b: Nm = 600;
pub const MIM_c: Nm = 600;
pub const MIM_d: Nm = 360;
pub const MIM_e: Nm = 600;
pub const MIM_f: i128 = 1_300_000;
pub const MIM_g: i128 = 5_625_000_000;
pub const MIM_gR: i128 = 174_800_000_000;

/// Space between the Vmim cuts of the kit's cmim PCell, twice TV1.b. The same spacing gives
/// the top plate the PCell's extent.
pub const CMIM_VIA_SPACE: Nm = 840;

/// Longest side of a cmim unit in the kit's PCell parameters (cmim_maxLW).
pub const CMIM_MAX_SIDE: Nm = 1_000_000;

/// cap_cmim model of the kit (cmim_core): area and perimeter capacitance in aF/um2 and aF/um,
/// and the largest unit in its PCell's parameters (cmim_maxC), in aF.
pub const CMIM_AREA_CAP: i128 = 1500;
pub const CMIM_PERIMETER_CAP: i128 = 40;
pub const CMIM_MAX_CAPACITANCE: i128 = 8_000_000;

/// Contact pitch in a row at minimum space.
pub const CONTACT_PITCH: Nm = Cnt_a + Cnt_b;

/// Limits of the kit's hv MOS PCells, from its technology parameters
/// (nmosHV_maxW, pmosHV_maxW, nmosHV_maxL, pmosHV_maxL, nmosHV_maxNG).
pub const HV_MAX_FINGER_WIDTH: Nm = 10_000;
pub const HV_MAX_LENGTH: Nm = 10_000;
pub const HV_MAX_FINGERS: u32 = 100;
