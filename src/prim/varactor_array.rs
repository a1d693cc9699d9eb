use crate::geom::{Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::prim::{Block, MosArray, NwellRing, Straps, RING_CLEARANCE, RING_WIDTH};
use crate::tech::sg13g2::*;
use crate::Error;

/// Ports: the gate and the well, which also holds source and drain.
pub const PORTS: [&str; 2] = ["G", "W"];

/// Rows of sg13_hv_pmos fingers with source, drain and well on one net, in an n-well of their
/// own that a closed n+ ring on the same net encloses.
#[derive(Clone, Debug, PartialEq)]
pub struct VaractorArray {
    row: MosArray,
    rows: u32,
    pitch: Nm,
    ring: NwellRing,
}

/// Where the rows sit: the row pitch and the box the ring must enclose. The rows share one
/// implant and one thick oxide, so only the drawn conductors set the pitch.
fn outline(row: &Block, rows: u32) -> (Nm, Rect) {
    let extent = |shared: bool| {
        row.cell
            .shapes
            .iter()
            .filter(|shape| shape.layer != Layer::NWell)
            .filter(|shape| shared || !matches!(shape.layer, Layer::PSD | Layer::ThickGateOx))
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap_or(Rect::new(0, 0, 0, 0))
    };
    let pitch = extent(false).height() + M1_e;
    let body = extent(true);
    let spine = spine(row, rows, pitch);
    let stack = body.union(&body.translate(0, (rows as Nm - 1) * pitch));
    (pitch, stack.union(&spine))
}

/// Metal1 gate spine left of the rows, as wide as a gate bar.
fn spine(row: &Block, rows: u32, pitch: Nm) -> Rect {
    let bar = pin_rect(row, "G");
    Rect::new(-M1_e - bar.height(), bar.y0, -M1_e, bar.y1 + (rows as Nm - 1) * pitch)
}

/// A row's gate bar (G) or source strap (S), both on Metal1.
fn pin_rect(row: &Block, name: &str) -> Rect {
    row.pin(name).map(|pin| pin.rect).unwrap_or(Rect::new(0, 0, 0, 0))
}

impl VaractorArray {
    pub fn new(finger_width: Nm, length: Nm, fingers: u32, rows: u32) -> Result<Self, Error> {
        let row = MosArray::new(DeviceKind::HvPmos, finger_width, length, fingers, Straps::Tied)?;
        if rows == 0 {
            return Err(Error::parameter("rows", rows, "must be at least 1"));
        }

        let (pitch, enclosed) = outline(&row.build("probe"), rows);
        let ring = NwellRing::new(enclosed.grow(RING_CLEARANCE), RING_WIDTH, "W")?;

        // the GDS writer keeps 32-bit coordinates, so a taller array would wrap
        let height = ring.outer().grow(NW_e).height();
        let limit = i32::MAX as Nm;
        if height > limit {
            return Err(Error::parameter(
                "rows",
                rows,
                format!("the array would be {} nm tall, beyond the GDS coordinate range of {} nm", height, limit),
            ));
        }
        Ok(VaractorArray { row, rows, pitch, ring })
    }

    pub fn rows(&self) -> u32 {
        self.rows
    }

    /// Total gate width over all rows and fingers.
    pub fn width(&self) -> Nm {
        self.row.width() * self.rows as Nm
    }

    pub fn build(&self, name: &str) -> Block {
        let row = self.row.build(name);
        let bar = pin_rect(&row, "G");
        let strap = pin_rect(&row, "S");
        let spine = spine(&row, self.rows, self.pitch);
        let ring_edge = self.ring.inner().x1;
        let well_net = |net: &str| if net == "G" { "G" } else { "W" };

        let mut cell = Cell::new(name);
        let mut subckt = Subckt::new(name, &PORTS);
        for k in 0..self.rows {
            let dy = k as Nm * self.pitch;
            for shape in &row.cell.shapes {
                if matches!(shape.layer, Layer::NWell | Layer::PSD | Layer::ThickGateOx) {
                    continue;
                }
                let rect = shape.rect.translate(0, dy);
                match shape.net.as_deref() {
                    Some(net) => cell.add_net(shape.layer, rect, well_net(net)),
                    None => cell.add(shape.layer, rect),
                }
            }

            // strap to the ring, bar to the spine
            cell.add_net(Layer::Metal1, Rect::new(strap.x1, strap.y0, ring_edge, strap.y1).translate(0, dy), "W");
            cell.add_net(Layer::Metal1, Rect::new(spine.x1, bar.y0, bar.x0, bar.y1).translate(0, dy), "G");

            subckt.devices.push(Device {
                name: format!("M{}", k + 1),
                kind: DeviceKind::HvPmos,
                terminals: ["W", "G", "W", "W"].iter().map(|net| net.to_string()).collect(),
                width: self.row.width(),
                length: self.row.length(),
                fingers: self.row.fingers(),
                multiplier: 1,
            });
        }

        // implant and thick oxide over all rows
        let last = (self.rows as Nm - 1) * self.pitch;
        for layer in [Layer::PSD, Layer::ThickGateOx] {
            if let Some(shape) = row.cell.shapes.iter().find(|shape| shape.layer == layer) {
                cell.add(layer, shape.rect.union(&shape.rect.translate(0, last)));
            }
        }

        // gate spine and pin
        cell.add_net(Layer::Metal1, spine, "G");
        let gate_pin = Pin { name: "G".to_string(), layer: Layer::Metal1, rect: spine, role: PinRole::Signal };

        // well ring, which also draws the n-well
        let ring = self.ring.build(name);
        cell.merge(&ring.cell, &[]);

        let mut pins = vec![gate_pin];
        pins.extend(ring.pins);

        let bbox = cell.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
        cell.translate(-bbox.x0, -bbox.y0);
        for pin in &mut pins {
            pin.rect = pin.rect.translate(-bbox.x0, -bbox.y0);
        }
        Block { cell, subckt, pins }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::export::gds;
    use crate::rules::rings;

    fn refusal(result: Result<VaractorArray, Error>) -> String {
        result.unwrap_err().to_string()
    }

    fn gates(block: &Block) -> Vec<Rect> {
        let layer = |layer: Layer| block.cell.shapes.iter().filter(move |s| s.layer == layer).map(|s| s.rect);
        let mut gates = Vec::new();
        for poly in layer(Layer::GatPoly) {
            for activ in layer(Layer::Activ) {
                let overlap = Rect::new(
                    poly.x0.max(activ.x0),
                    poly.y0.max(activ.y0),
                    poly.x1.min(activ.x1),
                    poly.y1.min(activ.y1),
                );
                if poly.overlaps(&activ) {
                    gates.push(overlap);
                }
            }
        }
        gates
    }

    #[test]
    fn refuses_each_parameter_past_its_limit() {
        let cases = [
            ((290, 400, 1, 1), "finger_width = 290 nm", "Cnt.a + 2 Cnt.c"),
            ((10_010, 400, 1, 1), "finger_width = 10010 nm", "largest hv MOS finger"),
            ((300, 390, 1, 1), "length = 390 nm", "Gat.a4"),
            ((300, 10_010, 1, 1), "length = 10010 nm", "longest hv MOS gate"),
            ((300, 400, 0, 1), "fingers = 0", "largest finger count"),
            ((300, 400, 101, 1), "fingers = 101", "largest finger count"),
            ((300, 400, 1, 0), "rows = 0", "at least 1"),
        ];
        for ((width, length, fingers, rows), parameter, rule) in cases {
            let text = refusal(VaractorArray::new(width, length, fingers, rows));
            assert!(text.contains(parameter), "{}", text);
            assert!(text.contains(rule), "{}", text);
        }
        for (width, length, fingers, rows) in [(300, 400, 1, 1), (10_000, 10_000, 100, 1), (2500, 1000, 4, 2)] {
            assert!(VaractorArray::new(width, length, fingers, rows).is_ok());
        }
    }

    #[test]
    fn refuses_rows_past_the_gds_range() {
        let (mut low, mut high) = (1u32, u32::MAX);
        while high - low > 1 {
            let middle = low + (high - low) / 2;
            if VaractorArray::new(2500, 1000, 4, middle).is_ok() {
                low = middle;
            } else {
                high = middle;
            }
        }
        assert!(low > 100_000, "{}", low);
        let array = VaractorArray::new(2500, 1000, 4, low).unwrap();
        assert!(array.ring.outer().grow(NW_e).height() <= i32::MAX as Nm);
        let text = refusal(VaractorArray::new(2500, 1000, 4, low + 1));
        assert!(text.contains(&format!("rows = {}", low + 1)), "{}", text);
        assert!(text.contains("GDS coordinate range"), "{}", text);
    }

    #[test]
    fn gate_width_of_each_row_matches_its_device() {
        for (width, length, fingers, rows) in
            [(300, 400, 1, 1), (2500, 1000, 4, 1), (2500, 1000, 8, 7), (1000, 500, 3, 2)]
        {
            let array = VaractorArray::new(width, length, fingers, rows).unwrap();
            let block = array.build("probe");
            let devices = &block.subckt.devices;
            assert_eq!(devices.len(), rows as usize);
            assert_eq!(array.width(), devices.iter().map(|device| device.width).sum::<Nm>());

            let mut rows_drawn: Vec<(Nm, Nm, u32)> = Vec::new();
            for gate in gates(&block) {
                assert_eq!(gate.width(), length);
                match rows_drawn.iter_mut().find(|(y, _, _)| *y == gate.y0) {
                    Some(row) => {
                        row.1 += gate.height();
                        row.2 += 1;
                    }
                    None => rows_drawn.push((gate.y0, gate.height(), 1)),
                }
            }
            assert_eq!(rows_drawn.len(), rows as usize);
            for ((_, drawn, count), device) in rows_drawn.iter().zip(devices) {
                assert_eq!(*drawn, device.width);
                assert_eq!(*count, device.fingers);
                assert_eq!(device.length, length);
                assert_eq!(device.terminals, ["W", "G", "W", "W"]);
                assert_eq!(device.kind, DeviceKind::HvPmos);
            }
        }
    }

    #[test]
    fn well_holds_the_gates_the_ring_and_nothing_else() {
        let block = VaractorArray::new(2500, 1000, 8, 3).unwrap().build("probe");
        let wells: Vec<Rect> = block.cell.shapes.iter().filter(|s| s.layer == Layer::NWell).map(|s| s.rect).collect();
        assert_eq!(wells.len(), 1);
        let well = wells[0];
        for gate in gates(&block) {
            assert!(well.contains(&gate.grow(NW_c1)), "{:?}", gate);
        }
        for shape in &block.cell.shapes {
            assert!(well.contains(&shape.rect), "{:?}", shape);
            if let Some(net) = &shape.net {
                assert!(PORTS.contains(&net.as_str()), "{:?}", shape);
            }
        }

        // the ring rule reads the written library
        let report = rings::check_library(&gds::library(&block.cell, &block.pins)).unwrap();
        assert_eq!(report.cells, [("probe".to_string(), 24)]);
        assert!(report.passed(), "{:?}", report.findings);
    }

    #[test]
    fn metal_carries_a_net_and_the_nets_stay_apart() {
        for (width, length, fingers, rows) in [(300, 400, 1, 1), (300, 400, 2, 3), (2500, 1000, 8, 7)] {
            let block = VaractorArray::new(width, length, fingers, rows).unwrap().build("probe");
            let metal: Vec<_> = block.cell.shapes.iter().filter(|s| s.layer.is_metal()).collect();
            for shape in &metal {
                assert!(shape.net.is_some(), "{:?}", shape);
            }
            for a in metal.iter().filter(|s| s.net.as_deref() == Some("G")) {
                for b in metal.iter().filter(|s| s.layer == a.layer && s.net.as_deref() == Some("W")) {
                    let gap_x = (b.rect.x0 - a.rect.x1).max(a.rect.x0 - b.rect.x1);
                    let gap_y = (b.rect.y0 - a.rect.y1).max(a.rect.y0 - b.rect.y1);
                    assert!(gap_x.max(gap_y) >= M1_e, "{:?} {:?}", a, b);
                }
            }
        }
    }

    #[test]
    fn pins_g_and_w_once_each() {
        let block = VaractorArray::new(2500, 1000, 4, 2).unwrap().build("probe");
        let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, PORTS);
        assert_eq!(block.subckt.ports, PORTS);
        for pin in &block.pins {
            let under = block.cell.shapes.iter().any(|s| {
                s.layer == pin.layer && s.net.as_deref() == Some(pin.name.as_str()) && s.rect.contains(&pin.rect)
            });
            assert!(under, "{:?}", pin);
        }
        assert_eq!(block.cell.bbox().map(|bbox| (bbox.x0, bbox.y0)), Some((0, 0)));
    }
}
