mod cap_array;
mod centroid_pair;
mod mirror;
mod mos_array;
mod res_string;
mod ring;
mod varactor_array;

pub use cap_array::CapArray;
pub use centroid_pair::{CentroidPair, Member, Pattern, Sharing};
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

#[cfg(test)]
pub(crate) mod latch_up {
    use crate::geom::{Nm, Rect};
    use crate::prim::Block;
    use crate::tech::sg13g2::Layer;

    fn distance(x: Nm, y: Nm, rect: &Rect) -> f64 {
        let dx = (rect.x0 - x).max(x - rect.x1).max(0) as f64;
        let dy = (rect.y0 - y).max(y - rect.y1).max(0) as f64;
        dx.hypot(dy)
    }

    /// Farthest distance from a point of P+ Activ (Activ under pSD) to n+ Activ in the n-well,
    /// sampled on a 100 nm grid and at every P+ corner.
    pub(crate) fn farthest_from_ties(block: &Block) -> f64 {
        let shapes = |layer: Layer| block.cell.shapes.iter().filter(move |s| s.layer == layer).map(|s| s.rect);
        let implants: Vec<Rect> = shapes(Layer::PSD).collect();
        let wells: Vec<Rect> = shapes(Layer::NWell).collect();
        let (plus, ties): (Vec<Rect>, Vec<Rect>) = shapes(Layer::Activ)
            .filter(|activ| wells.iter().any(|well| well.contains(activ)))
            .partition(|activ| implants.iter().any(|implant| implant.contains(activ)));
        assert!(!plus.is_empty() && !ties.is_empty(), "no P+ or no tie in {}", block.cell.name);

        let mut worst: f64 = 0.0;
        for activ in &plus {
            let along = |low: Nm, high: Nm| {
                let mut points: Vec<Nm> = (low..high).step_by(100).collect();
                points.push(high);
                points
            };
            for x in along(activ.x0, activ.x1) {
                for y in along(activ.y0, activ.y1) {
                    let nearest = ties.iter().map(|tie| distance(x, y, tie)).fold(f64::INFINITY, f64::min);
                    worst = worst.max(nearest);
                }
            }
        }
        worst
    }

    #[test]
    fn the_largest_pmos_groups_stay_within_reach_of_their_ring() {
        use crate::netlist::DeviceKind::HvPmos;
        use crate::prim::{in_ring, CentroidPair, Mirror, MosArray, Pattern, RingKind, Sharing, Straps};
        use crate::tech::sg13g2::LU_a;

        // tallest fingers and two rows of units: the ring's ends keep every point within LU.a
        let array = MosArray::new(HvPmos, 10_000, 10_000, 100, Straps::SourceOnMetal1).unwrap().build("array");
        let pair = CentroidPair::new(HvPmos, 10_000, 10_000, 2, 16, 16, 2, Pattern::Grid, Sharing::Source).unwrap();
        let mirror = Mirror::new(HvPmos, 10_000, 10_000, 2, 8, 8, 2, Pattern::Grid).unwrap();
        for block in [array, pair.build("pair"), mirror.build("mirror")] {
            let ringed = in_ring(block, RingKind::Nwell, "B").unwrap();
            let farthest = farthest_from_ties(&ringed);
            assert!(farthest < 0.9 * LU_a as f64, "{} {}", ringed.cell.name, farthest);
        }
    }
}
