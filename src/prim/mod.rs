mod mos_array;
mod ring;

pub use mos_array::{MosArray, Straps};
pub use ring::{in_ring, NwellRing, RingKind, SubstrateRing, RING_CLEARANCE, RING_WIDTH};

use crate::layout::{Cell, Pin};
use crate::netlist::Subckt;

/// What every primitive builds: layout, subcircuit and pins from the same fields.
#[derive(Clone, Debug)]
pub struct Block {
    pub cell: Cell,
    pub subckt: Subckt,
    pub pins: Vec<Pin>,
}

impl Block {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}
