mod cap_array;
mod centroid_pair;
mod mirror;
mod mos_array;
mod res_string;
mod ring;
mod varactor_array;

pub use cap_array::CapArray;
pub use centroid_pair::{CentroidPair, Pattern, Sharing};
pub use mirror::Mirror;
pub use mos_array::{MosArray, Straps};
pub use res_string::{Connection, ResString};
pub use ring::{in_ring, NwellRing, RingKind, SubstrateRing, RING_CLEARANCE, RING_WIDTH};
pub use varactor_array::VaractorArray;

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
