use crate::geom::{Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::prim::{Block, MosArray, NwellRing, Straps, RING_CLEARANCE, RING_WIDTH};
use crate::route::contact_row;
use crate::tech::sg13g2::*;
use crate::Error;

/// Ports: the gate and the well, which also holds source and drain.
pub const PORTS: [&str; 2] = ["G", "W"];

/// Rows of sg13_hv_pmos fingers with source, drain and well on one net, in an n-well of their
/// own that a closed n+ ring on the same net encloses. Where a finger would lie more than LU.a
/// from the ring, an n+ tie strip on the well net is drawn below its row.
#[derive(Clone, Debug, PartialEq)]
pub struct VaractorArray {
    row: MosArray,
    rows: u32,
    frame: Frame,
    ties: Vec<bool>,
    ring: NwellRing,
}

/// One row as drawn, measured once, and the tie strip that may go below it.
#[derive(Clone, Debug, PartialEq)]
struct Frame {
    /// Everything but the n-well, which the ring encloses.
    outline: Rect,
    activ: Rect,
    implant: Rect,
    bar: Rect,
    tie: Rect,
    pitch: Nm,
    /// Pitch from a row to the next when the next has a tie strip below it.
    tie_pitch: Nm,
}

/// n+ tie strip: one contact across, like the ring.
const TIE_HEIGHT: Nm = Cnt_a + 2 * Cnt_c;

impl Frame {
    fn new(row: &Block) -> Frame {
        let extent = |keep: &dyn Fn(Layer) -> bool| {
            row.cell
                .shapes
                .iter()
                .filter(|shape| keep(shape.layer))
                .map(|shape| shape.rect)
                .reduce(|a, b| a.union(&b))
                .unwrap_or(Rect::new(0, 0, 0, 0))
        };
        let body = extent(&|layer| !matches!(layer, Layer::NWell | Layer::PSD | Layer::ThickGateOx));
        let outline = extent(&|layer| layer != Layer::NWell);
        let activ = extent(&|layer| layer == Layer::Activ);
        let implant = extent(&|layer| layer == Layer::PSD);
        let bar = row.pin("G").map(|pin| pin.rect).unwrap_or(Rect::new(0, 0, 0, 0));

        // the strip keeps pSD.d1 from the implants of its own row and the row below, and the
        // Metal1 space from the gate bar below
        let top = implant.y0 - pSD_d1;
        let tie = Rect::new(activ.x0, top - TIE_HEIGHT, activ.x1, top);
        let pitch = body.height() + M1_e;
        let clear = (body.y1 + M1_e).max(implant.y1 + pSD_d1);
        let tie_pitch = pitch.max(clear - tie.y0);
        Frame { outline, activ, implant, bar, tie, pitch, tie_pitch }
    }

    /// Row origins for a choice of tie strips.
    fn offsets(&self, ties: &[bool]) -> Vec<Nm> {
        let mut origin = 0;
        let mut offsets = Vec::with_capacity(ties.len());
        for (k, tie) in ties.iter().enumerate() {
            if k > 0 {
                origin += if *tie { self.tie_pitch } else { self.pitch };
            }
            offsets.push(origin);
        }
        offsets
    }

    /// Metal1 gate spine left of the rows, as wide as a gate bar.
    fn spine(&self, top: Nm) -> Rect {
        Rect::new(-M1_e - self.bar.height(), self.bar.y0, -M1_e, self.bar.y1 + top)
    }

    /// Box the ring must enclose, for rows up to `top`.
    fn enclosed(&self, top: Nm) -> Rect {
        self.outline.union(&self.outline.translate(0, top)).union(&self.spine(top))
    }
}

/// Largest over `a..b` of the distance to the nearer of `low` and `high`.
fn farthest(low: Nm, high: Nm, a: Nm, b: Nm) -> Nm {
    let middle = (low + high) / 2;
    if middle < a {
        high - a
    } else if middle > b {
        b - low
    } else {
        (high - low) / 2
    }
}

fn ring_around(frame: &Frame, top: Nm) -> Result<NwellRing, Error> {
    NwellRing::new(frame.enclosed(top).grow(RING_CLEARANCE), RING_WIDTH, "W")
}

impl VaractorArray {
    pub fn new(finger_width: Nm, length: Nm, fingers: u32, rows: u32) -> Result<Self, Error> {
        let row = MosArray::new(DeviceKind::HvPmos, finger_width, length, fingers, Straps::Tied)?;
        if rows == 0 {
            return Err(Error::parameter("rows", rows, "must be at least 1"));
        }
        let frame = Frame::new(&row.build("probe"));

        // the GDS writer keeps 32-bit coordinates, so a taller array would wrap; strips only
        // add height, so the rows without them already decide most refusals
        let limit = i32::MAX as Nm;
        let least = (rows as Nm - 1).saturating_mul(frame.pitch).saturating_add(frame.outline.height());
        if least > limit {
            return Err(too_tall(rows, least, limit));
        }

        // tie strips from the bottom up: a row that neither the ring nor the strip below
        // reaches gets a strip of its own, and a strip placed higher only brings a tie nearer
        // to the rows below it
        let mut ties = vec![false; rows as usize];
        let across = farthest_across(&frame, &ring_around(&frame, 0)?);
        if across > LU_a {
            let mut origin = 0;
            let mut low = None;
            for (k, tie) in ties.iter_mut().enumerate().skip(1) {
                let plain = origin + frame.pitch;
                let ring = ring_around(&frame, plain + frame.pitch * (rows as Nm - 1 - k as Nm))?;
                let activ = frame.activ.translate(0, plain);
                let reach = farthest(low.unwrap_or(ring.inner().y0), ring.inner().y1, activ.y0, activ.y1);
                if reach > LU_a {
                    *tie = true;
                    origin += frame.tie_pitch;
                    low = Some(origin + frame.tie.y1);
                } else {
                    origin = plain;
                }
            }
        }

        let offsets = frame.offsets(&ties);
        let ring = ring_around(&frame, offsets[offsets.len() - 1])?;
        let height = ring.outer().grow(NW_e).height();
        if height > limit {
            return Err(too_tall(rows, height, limit));
        }
        let reach = reach_of_ties(&frame, &ring, &ties);
        if reach > LU_a {
            return Err(Error::parameter(
                "finger_width",
                format!("{} nm", finger_width),
                format!("a finger would lie {} nm from the nearest n-well tie, past {} nm (LU.a)", reach, LU_a),
            ));
        }
        Ok(VaractorArray { row, rows, frame, ties, ring })
    }

    pub fn rows(&self) -> u32 {
        self.rows
    }

    /// Total gate width over all rows and fingers.
    pub fn width(&self) -> Nm {
        self.row.width() * self.rows as Nm
    }

    /// One row of fingers.
    pub fn row(&self) -> &MosArray {
        &self.row
    }

    /// Rows that have an n+ tie strip below them.
    pub fn tied_rows(&self) -> Vec<u32> {
        (0..self.rows).filter(|k| self.ties[*k as usize]).collect()
    }

    /// Largest distance from any finger's P+ Activ to the nearest n+ tie, counted along x to
    /// the ring's sides and along y to the ring's ends and the strips, which bounds the true
    /// distance from above.
    pub fn tie_distance(&self) -> Nm {
        reach_of_ties(&self.frame, &self.ring, &self.ties)
    }

    pub fn build(&self, name: &str) -> Block {
        let row = self.row.build(name);
        let frame = &self.frame;
        let offsets = frame.offsets(&self.ties);
        let top = offsets[offsets.len() - 1];
        let strap = row.pin("S").map(|pin| pin.rect).unwrap_or(Rect::new(0, 0, 0, 0));
        let spine = frame.spine(top);
        let ring_edge = self.ring.inner().x1;
        let well_net = |net: &str| if net == "G" { "G" } else { "W" };

        let mut cell = Cell::new(name);
        let mut subckt = Subckt::new(name, &PORTS);
        for (k, dy) in offsets.iter().copied().enumerate() {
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
            cell.add_net(
                Layer::Metal1,
                Rect::new(spine.x1, frame.bar.y0, frame.bar.x0, frame.bar.y1).translate(0, dy),
                "G",
            );

            // tie strip below the row, joined to its strap
            if self.ties[k] {
                let tie = frame.tie.translate(0, dy);
                cell.add(Layer::Activ, tie);
                for contact in contact_row((tie.x0, tie.x1), tie.y0 + Cnt_c, Cnt_c) {
                    cell.add(Layer::Cont, contact);
                }
                cell.add_net(Layer::Metal1, tie, "W");
            }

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

        // implant over each run of rows between strips, thick oxide over all rows
        let mut first = 0;
        for k in 1..=offsets.len() {
            if k == offsets.len() || self.ties[k] {
                let implant =
                    frame.implant.translate(0, offsets[first]).union(&frame.implant.translate(0, offsets[k - 1]));
                cell.add(Layer::PSD, implant);
                first = k;
            }
        }
        if let Some(shape) = row.cell.shapes.iter().find(|shape| shape.layer == Layer::ThickGateOx) {
            cell.add(Layer::ThickGateOx, shape.rect.union(&shape.rect.translate(0, top)));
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

fn too_tall(rows: u32, height: Nm, limit: Nm) -> Error {
    Error::parameter(
        "rows",
        rows,
        format!("the array would be at least {} nm tall, beyond the GDS coordinate range of {} nm", height, limit),
    )
}

/// Largest distance bound from any row's P+ Activ to its ties: along x to the ring's sides, along
/// y to the ring's ends and the strips below and above the row.
fn reach_of_ties(frame: &Frame, ring: &NwellRing, ties: &[bool]) -> Nm {
    let offsets = frame.offsets(ties);
    let inner = ring.inner();
    let across = farthest_across(frame, ring);

    // the strip above each row, found from the top down
    let mut highs = vec![inner.y1; offsets.len()];
    let mut high = inner.y1;
    for k in (0..offsets.len()).rev() {
        highs[k] = high;
        if ties[k] {
            high = offsets[k] + frame.tie.y0;
        }
    }

    let mut low = inner.y0;
    let mut worst = 0;
    for (k, origin) in offsets.iter().enumerate() {
        if ties[k] {
            low = origin + frame.tie.y1;
        }
        let high = highs[k];
        let activ = frame.activ.translate(0, *origin);
        worst = worst.max(across.min(farthest(low, high, activ.y0, activ.y1)));
    }
    worst
}

/// Farthest reach along x from a row's P+ Activ to the ring's sides, the same for every row.
fn farthest_across(frame: &Frame, ring: &NwellRing) -> Nm {
    farthest(ring.inner().x0, ring.inner().x1, frame.activ.x0, frame.activ.x1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::export::gds;
    use crate::prim::latch_up;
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

    fn plain(array: &VaractorArray) -> VaractorArray {
        let ties = vec![false; array.rows as usize];
        let offsets = array.frame.offsets(&ties);
        let ring = ring_around(&array.frame, offsets[offsets.len() - 1]).unwrap();
        VaractorArray { ties, ring, ..array.clone() }
    }

    #[test]
    fn a_wide_tall_array_gets_tie_strips() {
        // 12 rows of 49 fingers, 10 um by 0.55 um: the ring alone left rows 2 to 11 past LU.a
        let array = VaractorArray::new(10_000, 550, 49, 12).unwrap();
        assert_eq!(array.tied_rows(), (1..=9).collect::<Vec<_>>());
        assert!(array.tie_distance() <= LU_a, "{}", array.tie_distance());
        let block = array.build("probe");
        assert!(latch_up::farthest_from_ties(&block) <= LU_a as f64);
        assert!(latch_up::farthest_from_ties(&plain(&array).build("probe")) > LU_a as f64);
    }

    #[test]
    fn strips_start_just_past_the_latch_up_distance() {
        // four rows of 32 fingers: 8.9 um fingers stay inside LU.a, 8.91 um ones do not
        let inside = VaractorArray::new(8900, 1000, 32, 4).unwrap();
        assert!(inside.tied_rows().is_empty());
        assert_eq!(inside.tie_distance(), 19_960);
        let sampled = latch_up::farthest_from_ties(&inside.build("probe"));
        assert!((sampled - 19_960.0).abs() <= 50.0, "{}", sampled);

        let past = VaractorArray::new(8910, 1000, 32, 4).unwrap();
        assert_eq!(past.tied_rows(), [1]);
        assert!(past.tie_distance() <= LU_a);
        assert!(latch_up::farthest_from_ties(&past.build("probe")) <= LU_a as f64);
        let untied = plain(&past);
        assert!(untied.tie_distance() > LU_a, "{}", untied.tie_distance());
        assert!(latch_up::farthest_from_ties(&untied.build("probe")) > LU_a as f64);
    }

    #[test]
    fn farthest_takes_the_nearer_tie_from_either_side() {
        // ties at 0 and 100: the middle inside the span, or the span wholly nearer one tie
        assert_eq!(farthest(0, 100, 10, 90), 50);
        assert_eq!(farthest(0, 100, 60, 90), 40);
        assert_eq!(farthest(0, 100, 10, 40), 40);
        assert_eq!(farthest(-100, 0, -90, -60), 40);
        assert_eq!(farthest(-100, 0, -40, -10), 40);
    }

    #[test]
    fn narrow_arrays_need_no_strips() {
        for (width, length, fingers, rows) in [(10_000, 1000, 4, 6), (10_000, 1000, 4, 200), (300, 400, 1, 1)] {
            let array = VaractorArray::new(width, length, fingers, rows).unwrap();
            assert!(array.tied_rows().is_empty());
            assert_eq!(array, plain(&array));
        }
    }

    #[test]
    fn tie_strips_keep_the_implant_and_metal_rules() {
        let block = VaractorArray::new(10_000, 550, 49, 12).unwrap().build("probe");
        let shapes = |layer: Layer| block.cell.shapes.iter().filter(move |s| s.layer == layer);
        let implants: Vec<Rect> = shapes(Layer::PSD).map(|s| s.rect).collect();
        let ring = block.pin("W").unwrap().rect;
        let strips: Vec<Rect> = shapes(Layer::Activ)
            .map(|s| s.rect)
            .filter(|activ| !implants.iter().any(|implant| implant.overlaps(activ)))
            .filter(|activ| activ.y0 > ring.y1 && activ.width() < ring.width())
            .collect();
        assert_eq!(strips.len(), 9);
        assert_eq!(implants.len(), 10);
        for strip in &strips {
            for implant in &implants {
                let gap = (implant.y0 - strip.y1).max(strip.y0 - implant.y1);
                assert!(gap >= pSD_d1, "{:?} {:?}", strip, implant);
            }
            let contacts = shapes(Layer::Cont).filter(|c| strip.contains(&c.rect.grow(Cnt_c))).count();
            assert!(contacts > 100, "{}", contacts);
            let covered = shapes(Layer::Metal1).any(|m| m.net.as_deref() == Some("W") && m.rect.contains(strip));
            assert!(covered, "{:?}", strip);
            for poly in shapes(Layer::GatPoly) {
                let gap = (poly.rect.y0 - strip.y1).max(strip.y0 - poly.rect.y1);
                assert!(gap >= Gat_d, "{:?} {:?}", strip, poly);
            }
        }
    }
}
