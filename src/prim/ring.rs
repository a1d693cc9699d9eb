use crate::geom::{ceil_to, Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::Subckt;
use crate::prim::Block;
use crate::tech::sg13g2::*;
use crate::Error;

/// The loop shared by both rings: Activ, contacts on its centre line at minimum pitch and a
/// Metal1 loop over them. The inner box grows so that every side holds a whole number of
/// contact pitches between corner contacts.
#[derive(Clone, Debug, PartialEq)]
struct Loop {
    inner: Rect,
    width: Nm,
}

impl Loop {
    fn new(inner: Rect, width: Nm) -> Result<Self, Error> {
        let min_width = Cnt_a + 2 * Cnt_c;
        if width < min_width {
            return Err(Error::parameter(
                "width",
                format!("{} nm", width),
                format!("below {} nm, the least ring width that holds a contact (Cnt.a + 2 Cnt.c)", min_width),
            ));
        }
        if width % (2 * GRID) != 0 {
            return Err(Error::parameter(
                "width",
                format!("{} nm", width),
                format!("not a multiple of {} nm, so the contacts would leave the {} nm grid", 2 * GRID, GRID),
            ));
        }
        if inner.width() < Act_b || inner.height() < Act_b {
            return Err(Error::parameter(
                "inner",
                format!("{} x {} nm", inner.width(), inner.height()),
                format!("narrower than {} nm, the Activ notch of Act.b", Act_b),
            ));
        }
        let fit = |low: Nm, high: Nm| {
            let extra = ceil_to(high - low + width, CONTACT_PITCH) - (high - low + width);
            let before = extra / (2 * GRID) * GRID;
            (low - before, high + extra - before)
        };
        let (x0, x1) = fit(inner.x0, inner.x1);
        let (y0, y1) = fit(inner.y0, inner.y1);
        Ok(Loop { inner: Rect::new(x0, y0, x1, y1), width })
    }

    fn outer(&self) -> Rect {
        self.inner.grow(self.width)
    }

    /// Four sides, left and right running the full height.
    fn sides(&self, by: Nm) -> [Rect; 4] {
        let inner = self.inner.grow(-by);
        let outer = self.outer().grow(by);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
            Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
        ]
    }

    fn contacts(&self) -> Vec<Rect> {
        let centre = self.inner.grow(self.width / 2);
        let across = (centre.x1 - centre.x0) / CONTACT_PITCH;
        let up = (centre.y1 - centre.y0) / CONTACT_PITCH;
        let at = |x: Nm, y: Nm| Rect::from_size(x - Cnt_a / 2, y - Cnt_a / 2, Cnt_a, Cnt_a);
        let mut contacts = Vec::new();
        for k in 0..=across {
            let x = centre.x0 + k * CONTACT_PITCH;
            contacts.push(at(x, centre.y0));
            contacts.push(at(x, centre.y1));
        }
        for k in 1..up {
            let y = centre.y0 + k * CONTACT_PITCH;
            contacts.push(at(centre.x0, y));
            contacts.push(at(centre.x1, y));
        }
        contacts
    }

    fn draw(&self, cell: &mut Cell, net: &str) -> Pin {
        let sides = self.sides(0);
        for side in sides {
            cell.add(Layer::Activ, side);
            cell.add_net(Layer::Metal1, side, net);
        }
        for contact in self.contacts() {
            cell.add(Layer::Cont, contact);
        }
        Pin { name: net.to_string(), layer: Layer::Metal1, rect: sides[0], role: PinRole::Signal }
    }
}

/// Closed p+ Activ loop in the substrate, with contacts and a Metal1 loop. LVS sees it as a
/// wire from the substrate to its net.
#[derive(Clone, Debug, PartialEq)]
pub struct SubstrateRing {
    ring: Loop,
    net: String,
}

impl SubstrateRing {
    pub fn new(inner: Rect, width: Nm, net: &str) -> Result<Self, Error> {
        Ok(SubstrateRing { ring: Loop::new(inner, width)?, net: net.to_string() })
    }

    /// Inner edge of the ring Activ after fitting the contact pitch.
    pub fn inner(&self) -> Rect {
        self.ring.inner
    }

    pub fn outer(&self) -> Rect {
        self.ring.outer()
    }

    pub fn build(&self, name: &str) -> Block {
        let mut cell = Cell::new(name);
        let mut pin = self.ring.draw(&mut cell, &self.net);
        for side in self.ring.sides(pSD_c1) {
            cell.add(Layer::PSD, side);
        }
        pin.role = PinRole::Ground;
        Block { cell, subckt: Subckt::new(name, &[&self.net]), pins: vec![pin] }
    }
}

/// Closed n+ Activ loop inside an n-well that covers the ring and all it encloses.
#[derive(Clone, Debug, PartialEq)]
pub struct NwellRing {
    ring: Loop,
    net: String,
}

impl NwellRing {
    pub fn new(inner: Rect, width: Nm, net: &str) -> Result<Self, Error> {
        Ok(NwellRing { ring: Loop::new(inner, width)?, net: net.to_string() })
    }

    pub fn inner(&self) -> Rect {
        self.ring.inner
    }

    pub fn outer(&self) -> Rect {
        self.ring.outer()
    }

    pub fn build(&self, name: &str) -> Block {
        let mut cell = Cell::new(name);
        let mut pin = self.ring.draw(&mut cell, &self.net);
        cell.add(Layer::NWell, self.ring.outer().grow(NW_e));
        pin.role = PinRole::Power;
        Block { cell, subckt: Subckt::new(name, &[&self.net]), pins: vec![pin] }
    }
}

/// Which ring a device group needs: p+ in the substrate, n+ inside the group's n-well.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Substrate,
    Nwell,
}

/// Space from the enclosed block's outermost shape (its n-well aside) to the ring Activ:
/// the ring is Activ outside the thick oxide (TGO.b), and its Metal1 may be wider than
/// 0.3 um (M1.e).
pub const RING_CLEARANCE: Nm = if TGO_b > M1_e { TGO_b } else { M1_e };

/// Space from the block's pSD or EXTBlock to a substrate ring's Activ, whose own pSD reaches
/// pSD.c1 past it and must keep pSD.b and EXTB.c from them.
pub const IMPLANT_CLEARANCE: Nm = if pSD_b > EXTB_c { pSD_b + pSD_c1 } else { EXTB_c + pSD_c1 };

fn clearance(kind: RingKind, layer: Layer) -> Nm {
    match (kind, layer) {
        (RingKind::Substrate, Layer::PSD | Layer::EXTBlock) => IMPLANT_CLEARANCE.max(RING_CLEARANCE),
        _ => RING_CLEARANCE,
    }
}

/// Minimum ring: one contact across.
pub const RING_WIDTH: Nm = Cnt_a + 2 * Cnt_c;

/// Draws `block` inside a ring on `net`, adds the ring's pin and moves the result so that
/// its lower left corner is the origin.
pub fn in_ring(block: Block, kind: RingKind, net: &str) -> Result<Block, Error> {
    let name = block.cell.name.clone();
    let inner = block
        .cell
        .shapes
        .iter()
        .filter(|shape| shape.layer != Layer::NWell)
        .map(|shape| shape.rect.grow(clearance(kind, shape.layer)))
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| Error::Input(format!("cell {} has nothing to enclose", name)))?;
    let ring = match kind {
        RingKind::Substrate => SubstrateRing::new(inner, RING_WIDTH, net)?.build(&name),
        RingKind::Nwell => NwellRing::new(inner, RING_WIDTH, net)?.build(&name),
    };

    let mut cell = Cell::new(name);
    cell.merge(&block.cell, &[]);
    cell.merge(&ring.cell, &[]);
    let mut pins = block.pins;
    pins.extend(ring.pins);
    let bbox = cell.bbox().unwrap();
    cell.translate(-bbox.x0, -bbox.y0);
    for pin in &mut pins {
        pin.rect = pin.rect.translate(-bbox.x0, -bbox.y0);
    }
    Ok(Block { cell, subckt: block.subckt, pins })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sides_hold_whole_contact_pitches() {
        let ring = SubstrateRing::new(Rect::new(0, 0, 1234, 5670), 300, "B").unwrap();
        let inner = ring.inner();
        assert_eq!((inner.width() + 300) % CONTACT_PITCH, 0);
        assert_eq!((inner.height() + 300) % CONTACT_PITCH, 0);
        assert!(inner.contains(&Rect::new(0, 0, 1234, 5670)));
        assert_eq!(inner.x0 % GRID, 0);
    }

    #[test]
    fn contacts_sit_at_pitch_inside_the_ring() {
        let ring = Loop::new(Rect::new(0, 0, 2000, 1000), 300).unwrap();
        let contacts = ring.contacts();
        let sides = ring.sides(0);
        for contact in &contacts {
            assert!(sides.iter().any(|side| side.contains(&contact.grow(Cnt_c))), "{:?}", contact);
        }
        let mut bottom: Vec<_> = contacts.iter().filter(|c| c.y0 < ring.inner.y0).map(|c| c.x0).collect();
        bottom.sort();
        for pair in bottom.windows(2) {
            assert_eq!(pair[1] - pair[0], CONTACT_PITCH);
        }
    }

    #[test]
    fn rejects_a_narrow_ring() {
        let error = SubstrateRing::new(Rect::new(0, 0, 1000, 1000), 290, "B").unwrap_err();
        assert!(error.to_string().contains("width = 290 nm"));
        assert!(NwellRing::new(Rect::new(0, 0, 100, 1000), 300, "B").is_err());
    }
}
