use crate::geom::{Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::prim::Block;
use crate::route::{contact_row, spread_column, track, via1_pad, Lengthen};
use crate::tech::sg13g2::*;
use crate::Error;

/// Which diffusion net is strapped on Metal1 below the fingers; the other is strapped on
/// Metal2 across them. Tied joins every stripe to the Metal1 strap, for a varactor whose
/// source and drain are one net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Straps {
    SourceOnMetal1,
    DrainOnMetal1,
    Tied,
}

/// Interdigitated hv MOS fingers sharing diffusion, gates joined by a poly bar above the
/// active area and strapped on Metal1.
#[derive(Clone, Debug, PartialEq)]
pub struct MosArray {
    kind: DeviceKind,
    finger_width: Nm,
    length: Nm,
    fingers: u32,
    straps: Straps,
}

/// Ports in the kit's pin order.
pub const PORTS: [&str; 4] = ["D", "G", "S", "B"];

/// Ports of an array whose source and drain are tied.
pub const TIED_PORTS: [&str; 3] = ["G", "S", "B"];

impl MosArray {
    pub fn new(kind: DeviceKind, finger_width: Nm, length: Nm, fingers: u32, straps: Straps) -> Result<Self, Error> {
        check_finger(kind, finger_width, length)?;
        if fingers == 0 || fingers > HV_MAX_FINGERS {
            return Err(Error::parameter(
                "fingers",
                fingers,
                format!("must lie from 1 to {}, the kit's largest finger count", HV_MAX_FINGERS),
            ));
        }
        Ok(MosArray { kind, finger_width, length, fingers, straps })
    }

    pub fn kind(&self) -> DeviceKind {
        self.kind
    }

    pub fn finger_width(&self) -> Nm {
        self.finger_width
    }

    pub fn length(&self) -> Nm {
        self.length
    }

    pub fn fingers(&self) -> u32 {
        self.fingers
    }

    /// Total gate width over all fingers.
    pub fn width(&self) -> Nm {
        self.finger_width * self.fingers as Nm
    }

    pub fn build(&self, name: &str) -> Block {
        let w = self.finger_width;
        let l = self.length;
        let fingers = self.fingers as Nm;

        let row = FingerRow { length: l, fingers };
        let activ = row.activ(w);

        let mut cell = Cell::new(name);
        cell.add(Layer::Activ, activ);

        // gates and poly bar
        let bar_y = w + M1_e;
        for i in 0..fingers {
            cell.add(Layer::GatPoly, Rect::new(row.gate_x(i), -Gat_c, row.gate_x(i) + l, bar_y));
        }
        let bar = gate_bar(&mut cell, row.gate_x(0), row.gate_x(fingers - 1) + l, bar_y, "G");

        // diffusion stripes
        let (metal1_net, metal2_net) = match self.straps {
            Straps::SourceOnMetal1 | Straps::Tied => ("S", "D"),
            Straps::DrainOnMetal1 => ("D", "S"),
        };
        let stripe_net = |j: Nm| if j % 2 == 0 { "S" } else { "D" };
        let on_metal2 = |j: Nm| self.straps != Straps::Tied && stripe_net(j) == metal2_net;
        // contacts and Metal1 over the whole stripe, as the kit's PCells draw them
        let contacts = spread_column((0, w), 0, Cnt_c);
        let stripe_low = (contacts[0].y0 - M1_c1).min(0);
        let stripe_high = (contacts[contacts.len() - 1].y1 + M1_c1).max(w);

        let via_y = w / 2 - V1_a / 2;
        let mut via_stripes = Vec::new();
        for j in 0..=fingers {
            let x = row.stripe_x(j);
            for contact in &contacts {
                cell.add(Layer::Cont, contact.translate(x, 0));
            }
            if on_metal2(j) {
                let via = Rect::from_size(x + Cnt_a / 2 - V1_a / 2, via_y, V1_a, V1_a);
                let pad = via1_pad(via, stripe_low, stripe_high, Lengthen::Down);
                cell.add(Layer::Via1, via);
                cell.add_net(Layer::Metal1, pad, metal2_net);
                via_stripes.push((via, pad.y0));
            }
        }

        // metal1 strap below
        let pad_low = via_stripes.iter().map(|(_, low)| *low).min().unwrap_or(0);
        let strap_top = pad_low.min(stripe_low) - M1_e;
        let strap = Rect::new(0, strap_top - (Cnt_a + 2 * Cnt_c), activ.x1, strap_top);
        cell.add_net(Layer::Metal1, strap, metal1_net);
        for j in 0..=fingers {
            if !on_metal2(j) {
                let x = row.stripe_x(j);
                cell.add_net(Layer::Metal1, Rect::new(x, strap_top, x + Cnt_a, stripe_high), metal1_net);
            }
        }

        let gate_pin = Pin { name: "G".to_string(), layer: Layer::Metal1, rect: bar, role: PinRole::Signal };
        let metal1_pin = Pin { name: metal1_net.to_string(), layer: Layer::Metal1, rect: strap, role: PinRole::Signal };
        let mut pins = vec![gate_pin, metal1_pin];

        // metal2 strap across
        if self.straps != Straps::Tied {
            let first = via_stripes.first().map(|(via, _)| via.x0).unwrap_or(0) - Mn_c1;
            let last = via_stripes.last().map(|(via, _)| via.x1).unwrap_or(0) + Mn_c1;
            let metal2 = track(first, last, via_y - Mn_c1, via_y + V1_a + Mn_c1, Mn_d);
            cell.add_net(Layer::Metal2, metal2, metal2_net);
            pins.push(Pin { name: metal2_net.to_string(), layer: Layer::Metal2, rect: metal2, role: PinRole::Signal });
        }

        implants(&mut cell, self.kind, activ);

        let (ports, terminals) = match self.straps {
            Straps::Tied => (&TIED_PORTS[..], ["S", "G", "S", "B"]),
            _ => (&PORTS[..], PORTS),
        };
        let mut subckt = Subckt::new(name, ports);
        subckt.devices.push(Device {
            name: "M1".to_string(),
            kind: self.kind,
            terminals: terminals.iter().map(|net| net.to_string()).collect(),
            width: self.width(),
            length: l,
            fingers: self.fingers,
            multiplier: 1,
        });
        pins.sort_by_key(|pin| ports.iter().position(|port| *port == pin.name));

        Block { cell, subckt, pins }
    }
}

/// Gate and stripe positions of fingers that share one Activ from x = 0: stripe j lies
/// left of gate j, and each end leaves room for a contact column.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct FingerRow {
    pub length: Nm,
    pub fingers: Nm,
}

impl FingerRow {
    pub fn pitch(&self) -> Nm {
        self.length + Cnt_a + 2 * Cnt_f
    }

    pub fn gate_x(&self, i: Nm) -> Nm {
        Cnt_c + Cnt_a + Cnt_f + i * self.pitch()
    }

    pub fn stripe_x(&self, j: Nm) -> Nm {
        self.gate_x(j) - Cnt_f - Cnt_a
    }

    pub fn activ(&self, finger_width: Nm) -> Rect {
        Rect::new(0, 0, self.stripe_x(self.fingers) + Cnt_a + Cnt_c, finger_width)
    }
}

/// The kit's limits on one hv MOS finger.
pub(crate) fn check_finger(kind: DeviceKind, finger_width: Nm, length: Nm) -> Result<(), Error> {
    let min_width = Cnt_a + 2 * Cnt_c;
    if finger_width < min_width {
        return Err(Error::parameter(
            "finger_width",
            format!("{} nm", finger_width),
            format!("below {} nm, the least active width that holds a contact (Cnt.a + 2 Cnt.c)", min_width),
        ));
    }
    if finger_width > HV_MAX_FINGER_WIDTH {
        return Err(Error::parameter(
            "finger_width",
            format!("{} nm", finger_width),
            format!("above {} nm, the kit's largest hv MOS finger", HV_MAX_FINGER_WIDTH),
        ));
    }
    let (min_length, rule) = match kind {
        DeviceKind::HvNmos => (Gat_a3, "Gat.a3"),
        DeviceKind::HvPmos => (Gat_a4, "Gat.a4"),
        other => {
            return Err(Error::parameter("device", other, "not an hv MOS of the kit (sg13_hv_nmos, sg13_hv_pmos)"))
        }
    };
    if length < min_length {
        return Err(Error::parameter(
            "length",
            format!("{} nm", length),
            format!("below {} nm, the least {} gate length ({})", min_length, kind, rule),
        ));
    }
    if length > HV_MAX_LENGTH {
        return Err(Error::parameter(
            "length",
            format!("{} nm", length),
            format!("above {} nm, the kit's longest hv MOS gate", HV_MAX_LENGTH),
        ));
    }
    for (name, value) in [("finger_width", finger_width), ("length", length)] {
        if value % (2 * GRID) != 0 {
            return Err(Error::parameter(
                name,
                format!("{} nm", value),
                format!("not a multiple of {} nm, so a centred contact would leave the {} nm grid", 2 * GRID, GRID),
            ));
        }
    }
    Ok(())
}

/// Poly bar over the gate ends from `x0` to `x1` with its lower edge at `y0`, a row of
/// contacts and Metal1 on `net`.
pub(crate) fn gate_bar(cell: &mut Cell, x0: Nm, x1: Nm, y0: Nm, net: &str) -> Rect {
    let bar = Rect::new(x0, y0, x1, y0 + Cnt_a + 2 * Cnt_d);
    cell.add(Layer::GatPoly, bar);
    for contact in contact_row((bar.x0, bar.x1), bar.y0 + Cnt_d, Cnt_d) {
        cell.add(Layer::Cont, contact);
    }
    cell.add_net(Layer::Metal1, bar, net);
    bar
}

/// Thick oxide over the fingers' Activ, and for pmos the p+ implant and the n-well.
pub(crate) fn implants(cell: &mut Cell, kind: DeviceKind, activ: Rect) {
    if kind == DeviceKind::HvPmos {
        // thick oxide over the whole n-well, as the kit's pmosHV PCell draws it, so that the
        // ring sits as far from the gates as around the PCell and the gate capacitance agrees
        cell.add(Layer::ThickGateOx, activ.grow(NW_c1));
        cell.add(Layer::PSD, Rect::new(activ.x0 - pSD_c, activ.y0 - pSD_i1, activ.x1 + pSD_c, activ.y1 + pSD_i1));
        cell.add(Layer::NWell, activ.grow(NW_c1));
    } else {
        cell.add(Layer::ThickGateOx, Rect::new(activ.x0 - TGO_a, activ.y0 - TGO_c, activ.x1 + TGO_a, activ.y1 + TGO_c));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nmos(width: Nm, length: Nm, fingers: u32) -> Result<MosArray, Error> {
        MosArray::new(DeviceKind::HvNmos, width, length, fingers, Straps::SourceOnMetal1)
    }

    #[test]
    fn rejects_a_finger_under_the_contact_width() {
        let error = nmos(290, 450, 1).unwrap_err();
        let text = error.to_string();
        assert!(text.contains("finger_width = 290 nm"), "{}", text);
        assert!(text.contains("Cnt.a + 2 Cnt.c"), "{}", text);
        assert!(nmos(300, 450, 1).is_ok());
    }

    #[test]
    fn rejects_zero_fingers_and_short_gates() {
        assert!(nmos(300, 450, 0).unwrap_err().to_string().contains("fingers = 0"));
        assert!(nmos(300, 440, 1).unwrap_err().to_string().contains("Gat.a3"));
        let pmos = MosArray::new(DeviceKind::HvPmos, 300, 390, 1, Straps::SourceOnMetal1);
        assert!(pmos.unwrap_err().to_string().contains("Gat.a4"));
        assert!(MosArray::new(DeviceKind::HvPmos, 300, 400, 1, Straps::SourceOnMetal1).is_ok());
    }

    #[test]
    fn rejects_off_grid_and_oversized_values() {
        assert!(nmos(305, 450, 1).unwrap_err().to_string().contains("grid"));
        assert!(nmos(10_010, 450, 1).is_err());
        assert!(nmos(10_000, 450, 1).is_ok());
        assert!(nmos(300, 450, 101).is_err());
        assert!(nmos(300, 450, 100).is_ok());
        assert!(nmos(300, 10_010, 1).unwrap_err().to_string().contains("length = 10010 nm"));
        assert!(nmos(300, 10_000, 1).is_ok());
    }

    #[test]
    fn layout_and_netlist_agree_on_size() {
        for fingers in [1, 2, 5, 16] {
            let array = nmos(2000, 450, fingers).unwrap();
            let block = array.build("probe");
            let gates: Vec<_> = block.cell.shapes.iter().filter(|s| s.layer == Layer::GatPoly).collect();
            let activ = block.cell.shapes.iter().find(|s| s.layer == Layer::Activ).unwrap().rect;
            let mut drawn = 0;
            for gate in &gates {
                if gate.rect.y0 < activ.y0 && gate.rect.y1 > activ.y1 {
                    assert_eq!(gate.rect.width(), 450);
                    drawn += activ.height();
                }
            }
            let device = &block.subckt.devices[0];
            assert_eq!(drawn, device.width);
            assert_eq!(device.fingers, fingers);
            assert_eq!(device.length, 450);
        }
    }

    #[test]
    fn every_metal_shape_carries_a_port_net() {
        let block = nmos(300, 450, 3).unwrap().build("probe");
        for shape in block.cell.shapes.iter().filter(|s| s.layer.is_metal()) {
            let net = shape.net.as_deref().unwrap();
            assert!(PORTS.contains(&net), "{}", net);
            if shape.layer == Layer::Metal1 {
                assert!(shape.rect.area() >= M1_d, "{:?}", shape);
            }
        }
        assert_eq!(block.pins.len(), 3);
    }

    #[test]
    fn tied_stripes_all_reach_the_metal1_strap() {
        let array = MosArray::new(DeviceKind::HvPmos, 2500, 1000, 4, Straps::Tied).unwrap();
        let block = array.build("probe");
        assert!(block.cell.shapes.iter().all(|s| !matches!(s.layer, Layer::Metal2 | Layer::Via1)));
        let strap = block.pin("S").unwrap().rect;
        let stripes: Vec<_> = block
            .cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal1 && s.rect.y0 == strap.y1)
            .map(|s| s.rect)
            .collect();
        assert_eq!(stripes.len(), 5);
        assert!(block.cell.shapes.iter().filter(|s| s.layer.is_metal()).all(|s| s.net.as_deref() != Some("D")));
        let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["G", "S"]);
        assert_eq!(block.subckt.ports, ["G", "S", "B"]);
        assert_eq!(block.subckt.devices[0].terminals, ["S", "G", "S", "B"]);
    }
}
