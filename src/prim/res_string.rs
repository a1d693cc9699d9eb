use crate::geom::{Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::prim::Block;
use crate::route::contact_row;
use crate::tech::sg13g2::*;
use crate::Error;

/// How the segments are joined on Metal1.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Connection {
    Series,
    Parallel,
}

/// Straight rppd segments side by side under one SalBlock, pSD and EXTBlock. Each body is
/// PolyRes with a contacted GatPoly head at both ends, and the heads are joined on Metal1.
#[derive(Clone, Debug, PartialEq)]
pub struct ResString {
    width: Nm,
    length: Nm,
    segments: u32,
    connection: Connection,
}

/// Ports in the kit's pin order.
pub const PORTS: [&str; 3] = ["PLUS", "MINUS", "B"];

const fn greater(a: Nm, b: Nm) -> Nm {
    if a > b {
        a
    } else {
        b
    }
}

/// GatPoly beyond each end of the body: the SalBlock space, one contact and its enclosure.
const HEAD: Nm = Rppd_c + Cnt_a + Cnt_d;

/// pSD and EXTBlock around the poly, so that they also hold the SalBlock.
const IMPLANT_MARGIN: Nm = greater(greater(Rppd_b, Rppd_d), Sal_c);

/// Space between bodies; the end pads beside it are wider than 0.3 um.
const SEGMENT_SPACE: Nm = greater(Gat_b, M1_e);

impl ResString {
    pub fn new(width: Nm, length: Nm, segments: u32, connection: Connection) -> Result<Self, Error> {
        if width < Rppd_a {
            return Err(Error::parameter(
                "width",
                format!("{} nm", width),
                format!("below {} nm, the least rppd width (Rppd.a, the kit's rppd_minW)", Rppd_a),
            ));
        }
        if width > RPPD_MAX_WIDTH {
            return Err(Error::parameter(
                "width",
                format!("{} nm", width),
                format!("above {} nm, the kit's widest rppd (rppd_maxW)", RPPD_MAX_WIDTH),
            ));
        }
        if length < Rppd_e {
            return Err(Error::parameter(
                "length",
                format!("{} nm", length),
                format!("below {} nm, the least SalBlock length of an rppd (Rppd.e, the kit's rppd_minL)", Rppd_e),
            ));
        }
        if length > RPPD_MAX_LENGTH {
            return Err(Error::parameter(
                "length",
                format!("{} nm", length),
                format!("above {} nm, the kit's longest rppd (rppd_maxL)", RPPD_MAX_LENGTH),
            ));
        }
        for (name, value) in [("width", width), ("length", length)] {
            if value % GRID != 0 {
                return Err(Error::parameter(
                    name,
                    format!("{} nm", value),
                    format!("not a multiple of {} nm, the manufacturing grid", GRID),
                ));
            }
        }
        if segments == 0 || segments > RPPD_MAX_SEGMENTS {
            return Err(Error::parameter(
                "segments",
                segments,
                format!(
                    "must lie from 1 to {}, the stripes of the kit's most bent rppd (rppd_maxB)",
                    RPPD_MAX_SEGMENTS
                ),
            ));
        }
        Ok(ResString { width, length, segments, connection })
    }

    pub fn width(&self) -> Nm {
        self.width
    }

    pub fn length(&self) -> Nm {
        self.length
    }

    pub fn segments(&self) -> u32 {
        self.segments
    }

    pub fn connection(&self) -> Connection {
        self.connection
    }

    /// Nets of each segment in device order, plus then minus.
    fn segment_nets(&self) -> Vec<(String, String)> {
        let count = self.segments;
        let node = |k: u32| match k {
            0 => "PLUS".to_string(),
            k if k == count => "MINUS".to_string(),
            k => format!("N{}", k),
        };
        (0..count)
            .map(|i| match self.connection {
                Connection::Series => (node(i), node(i + 1)),
                Connection::Parallel => ("PLUS".to_string(), "MINUS".to_string()),
            })
            .collect()
    }

    /// A series string starts at the bottom of the first segment and turns at alternate ends,
    /// so every second segment has its plus end at the top.
    fn plus_at_top(&self, segment: usize) -> bool {
        self.connection == Connection::Series && segment % 2 == 1
    }

    pub fn build(&self, name: &str) -> Block {
        let w = self.width;
        let l = self.length;
        let count = self.segments as usize;
        let body_x = |i: usize| i as Nm * (w + SEGMENT_SPACE);

        let mut cell = Cell::new(name);

        // bodies, heads and contacts
        let low_contact = -Rppd_c - Cnt_a;
        let high_contact = l + Rppd_c;
        for i in 0..count {
            let x = body_x(i);
            cell.add(Layer::PolyRes, Rect::new(x, 0, x + w, l));
            cell.add(Layer::GatPoly, Rect::new(x, -HEAD, x + w, 0));
            cell.add(Layer::GatPoly, Rect::new(x, l, x + w, l + HEAD));
            for y in [low_contact, high_contact] {
                for contact in head_contacts(x, x + w, y) {
                    cell.add(Layer::Cont, contact);
                }
            }
        }

        // salicide block and implants
        let poly = Rect::new(0, -HEAD, body_x(count - 1) + w, l + HEAD);
        cell.add(Layer::SalBlock, Rect::new(poly.x0 - Sal_c, 0, poly.x1 + Sal_c, l));
        let implant = poly.grow(IMPLANT_MARGIN);
        cell.add(Layer::PSD, implant);
        cell.add(Layer::EXTBlock, implant);

        // end pads, one per net at each end
        let nets = self.segment_nets();
        let mut bottom = Vec::new();
        let mut top = Vec::new();
        for (i, (plus, minus)) in nets.iter().enumerate() {
            let (low, high) = if self.plus_at_top(i) { (minus, plus) } else { (plus, minus) };
            bottom.push(low.as_str());
            top.push(high.as_str());
        }
        let rows = [(bottom, implant.y0, low_contact + Cnt_a + M1_c1), (top, high_contact - M1_c1, implant.y1)];
        let mut pins = Vec::new();
        for (row, y0, y1) in rows {
            let mut first = 0;
            while first < count {
                let net = row[first];
                let mut last = first;
                while last + 1 < count && row[last + 1] == net {
                    last += 1;
                }
                let mut pad = Rect::new(body_x(first), y0, body_x(last) + w, y1);
                match net {
                    "PLUS" => pad.x0 = implant.x0,
                    "MINUS" => pad.x1 = implant.x1,
                    _ => {}
                }
                cell.add_net(Layer::Metal1, pad, net);
                if net == "PLUS" || net == "MINUS" {
                    pins.push(Pin { name: net.to_string(), layer: Layer::Metal1, rect: pad, role: PinRole::Signal });
                }
                first = last + 1;
            }
        }
        pins.sort_by_key(|pin| PORTS.iter().position(|port| *port == pin.name));

        let mut subckt = Subckt::new(name, &PORTS);
        for (i, (plus, minus)) in nets.iter().enumerate() {
            subckt.devices.push(Device {
                name: format!("R{}", i + 1),
                kind: DeviceKind::Rppd,
                terminals: vec![plus.clone(), minus.clone(), "B".to_string()],
                width: w,
                length: l,
                fingers: 1,
                multiplier: 1,
            });
        }

        Block { cell, subckt, pins }
    }
}

/// Contacts across a head. Where the width is an odd number of grid steps, the row is moved
/// down onto the grid and the far enclosure grows by one step.
fn head_contacts(x0: Nm, x1: Nm, y: Nm) -> Vec<Rect> {
    let row = contact_row((x0, x1), y, Cnt_d);
    let shift = row.first().map(|contact| contact.x0.rem_euclid(GRID)).unwrap_or(0);
    row.into_iter().map(|contact| contact.translate(-shift, 0)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::{in_ring, RingKind};

    fn series(width: Nm, length: Nm, segments: u32) -> Result<ResString, Error> {
        ResString::new(width, length, segments, Connection::Series)
    }

    fn shapes(block: &Block, layer: Layer) -> Vec<Rect> {
        block.cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
    }

    fn intersection(a: &Rect, b: &Rect) -> Rect {
        Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) }
    }

    /// Gap between two rectangles that do not overlap, along the axis that separates them.
    fn gap(a: &Rect, b: &Rect) -> Nm {
        (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
    }

    #[test]
    fn rejects_a_body_under_the_kit_minimum() {
        let text = series(495, 500, 1).unwrap_err().to_string();
        assert!(text.contains("width = 495 nm"), "{}", text);
        assert!(text.contains("Rppd.a"), "{}", text);
        let text = series(500, 495, 1).unwrap_err().to_string();
        assert!(text.contains("length = 495 nm"), "{}", text);
        assert!(text.contains("Rppd.e"), "{}", text);
        assert!(series(500, 500, 1).is_ok());
    }

    #[test]
    fn rejects_a_body_over_the_kit_maximum() {
        let text = series(1_000_005, 500, 1).unwrap_err().to_string();
        assert!(text.contains("width = 1000005 nm") && text.contains("rppd_maxW"), "{}", text);
        let text = series(500, 1_000_005, 1).unwrap_err().to_string();
        assert!(text.contains("length = 1000005 nm") && text.contains("rppd_maxL"), "{}", text);
        assert!(series(1_000_000, 1_000_000, 1).is_ok());
    }

    #[test]
    fn rejects_off_grid_sizes() {
        let text = series(502, 500, 1).unwrap_err().to_string();
        assert!(text.contains("width = 502 nm") && text.contains("grid"), "{}", text);
        let text = series(500, 1003, 1).unwrap_err().to_string();
        assert!(text.contains("length = 1003 nm") && text.contains("grid"), "{}", text);
        assert!(series(505, 1005, 1).is_ok());
    }

    #[test]
    fn rejects_a_segment_count_out_of_range() {
        assert!(series(500, 500, 0).unwrap_err().to_string().contains("segments = 0"));
        let text = ResString::new(500, 500, 102, Connection::Parallel).unwrap_err().to_string();
        assert!(text.contains("segments = 102") && text.contains("rppd_maxB"), "{}", text);
        assert!(series(500, 500, 101).is_ok());
    }

    #[test]
    fn bodies_match_the_subcircuit() {
        for connection in [Connection::Series, Connection::Parallel] {
            for (width, length, segments) in [(500, 500, 1), (1000, 20_000, 2), (1005, 5000, 9)] {
                let string = ResString::new(width, length, segments, connection).unwrap();
                let block = string.build("probe");
                let salblock = shapes(&block, Layer::SalBlock);
                assert_eq!(salblock.len(), 1);
                let bodies = shapes(&block, Layer::PolyRes);
                assert_eq!(bodies.len(), segments as usize);
                assert_eq!(block.subckt.devices.len(), segments as usize);
                for (body, device) in bodies.iter().zip(&block.subckt.devices) {
                    let covered = intersection(body, &salblock[0]);
                    assert_eq!(covered.width(), device.width);
                    assert_eq!(covered.height(), device.length);
                    assert_eq!((device.width, device.length), (width, length));
                    assert_eq!((device.kind, device.fingers, device.multiplier), (DeviceKind::Rppd, 1, 1));
                }
                assert_eq!(block.subckt.ports, PORTS);
            }
        }
    }

    #[test]
    fn series_devices_chain_from_plus_to_minus() {
        let block = series(1000, 2000, 4).unwrap().build("probe");
        let terminals: Vec<_> = block.subckt.devices.iter().map(|device| device.terminals.join(" ")).collect();
        assert_eq!(terminals, ["PLUS N1 B", "N1 N2 B", "N2 N3 B", "N3 MINUS B"]);
        let block = ResString::new(1000, 2000, 3, Connection::Parallel).unwrap().build("probe");
        assert!(block.subckt.devices.iter().all(|device| device.terminals == ["PLUS", "MINUS", "B"]));
    }

    #[test]
    fn every_contact_sits_under_its_terminal_net() {
        for connection in [Connection::Series, Connection::Parallel] {
            for segments in [1, 2, 5] {
                let string = ResString::new(1005, 3000, segments, connection).unwrap();
                let block = string.build("probe");
                let bodies = shapes(&block, Layer::PolyRes);
                let salblock = shapes(&block, Layer::SalBlock)[0];
                let metal: Vec<_> = block.cell.shapes.iter().filter(|shape| shape.layer == Layer::Metal1).collect();
                for contact in shapes(&block, Layer::Cont) {
                    assert_eq!(contact.x0 % GRID, 0);
                    assert_eq!(gap(&contact, &salblock), Rppd_c);
                    let i = bodies.iter().position(|body| body.x0 <= contact.x0 && contact.x1 <= body.x1).unwrap();
                    assert!(contact.x0 - bodies[i].x0 >= Cnt_d && bodies[i].x1 - contact.x1 >= Cnt_d);
                    let device = &block.subckt.devices[i];
                    let cover: Vec<_> =
                        metal.iter().filter(|shape| shape.rect.contains(&contact.grow(M1_c1))).collect();
                    assert_eq!(cover.len(), 1, "{:?}", contact);
                    assert!(device.terminals[..2].contains(cover[0].net.as_ref().unwrap()), "{:?}", contact);
                }
            }
        }
    }

    #[test]
    fn every_metal_shape_carries_a_net() {
        let block = series(1000, 2000, 5).unwrap().build("probe");
        let nets: Vec<String> = block.subckt.devices.iter().flat_map(|device| device.terminals.clone()).collect();
        let metal: Vec<_> = block.cell.shapes.iter().filter(|shape| shape.layer.is_metal()).collect();
        assert_eq!(metal.len(), 6);
        for shape in metal {
            assert!(nets.contains(shape.net.as_ref().unwrap()), "{:?}", shape);
            assert!(shape.rect.area() >= M1_d);
        }
    }

    #[test]
    fn pins_sit_on_the_string_ends() {
        for (segments, connection) in [(1, Connection::Series), (4, Connection::Series), (3, Connection::Parallel)] {
            let block = ResString::new(1000, 2000, segments, connection).unwrap().build("probe");
            let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
            assert_eq!(names, ["PLUS", "MINUS"]);
            let bbox = block.cell.bbox().unwrap();
            for pin in &block.pins {
                assert_eq!(pin.layer, Layer::Metal1);
                let on_metal = block.cell.shapes.iter().any(|shape| {
                    shape.layer == Layer::Metal1 && shape.rect == pin.rect && shape.net.as_deref() == Some(&pin.name)
                });
                assert!(on_metal, "{:?}", pin);
            }
            assert_eq!(block.pins[0].rect.x0, bbox.x0);
            assert_eq!(block.pins[1].rect.x1, bbox.x1);
        }
    }

    #[test]
    fn neighbours_keep_their_spaces() {
        let block = series(1000, 2000, 4).unwrap().build("probe");
        let metal = shapes(&block, Layer::Metal1);
        for (k, a) in metal.iter().enumerate() {
            for b in &metal[k + 1..] {
                assert!(gap(a, b) >= M1_e, "{:?} {:?}", a, b);
            }
        }
        let poly = shapes(&block, Layer::GatPoly);
        assert!(gap(&poly[0], &poly[2]) >= Gat_b);
        let salblock = shapes(&block, Layer::SalBlock)[0];
        let implant = shapes(&block, Layer::PSD)[0];
        assert!(salblock.width() >= Sal_a && implant.width() >= greater(pSD_a, EXTB_a));
        for rect in shapes(&block, Layer::GatPoly).iter().chain(&shapes(&block, Layer::PolyRes)) {
            assert!(implant.grow(-Rppd_b).contains(rect) && implant.grow(-Rppd_d).contains(rect));
        }
        assert!(shapes(&block, Layer::EXTBlock)[0] == implant && implant.contains(&salblock));
    }

    #[test]
    fn the_substrate_ring_keeps_clear_of_the_implants() {
        for connection in [Connection::Series, Connection::Parallel] {
            for segments in [1, 2, 3] {
                let block = ResString::new(500, 500, segments, connection).unwrap().build("probe");
                let ringed = in_ring(block, RingKind::Substrate, "B").unwrap();
                let implant = shapes(&ringed, Layer::EXTBlock)[0];
                let ring_psd: Vec<_> =
                    shapes(&ringed, Layer::PSD).into_iter().filter(|rect| *rect != implant).collect();
                assert_eq!(ring_psd.len(), 4);
                for side in ring_psd {
                    assert!(gap(&side, &implant) >= greater(pSD_b, EXTB_c), "{:?} {:?}", side, implant);
                }
            }
        }
    }
}
