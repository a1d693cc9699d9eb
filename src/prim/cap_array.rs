use crate::geom::{ceil_to, Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::prim::Block;
use crate::tech::sg13g2::*;
use crate::Error;

/// Rows and columns of cap_cmim units on one Metal5 bottom plate. The top plates are joined
/// on TopMetal1, and both plates are brought down to Metal1 on opposite sides of the array.
#[derive(Clone, Debug, PartialEq)]
pub struct CapArray {
    unit_width: Nm,
    unit_length: Nm,
    rows: u32,
    columns: u32,
}

/// Ports, top plate first.
pub const PORTS: [&str; 3] = ["PLUS", "MINUS", "B"];

/// Space from the bottom plate's Metal5 to the top plate's island and via stack. Outside the
/// MIM the plates couple mostly across this space, and the smallest unit holds only about 2 fF,
/// so the space is kept well above Mn.b.
pub const ROUTE_CLEARANCE: Nm = 3000;

const STACK_ENCLOSURE: Nm = max(max(V1_c1, Vn_c1), Mn_c1);
const STACK_CUTS: Nm = max(2 * V1_a + V1_b, 2 * Vn_a + Vn_b);

/// Pad of a via stack; the top plate's island also holds a TopVia1 inside TV1.c.
const STACK_PAD: Nm = max(STACK_CUTS + 2 * STACK_ENCLOSURE, TV1_a + 2 * TV1_c);

const fn max(a: Nm, b: Nm) -> Nm {
    if a > b {
        a
    } else {
        b
    }
}

/// Cuts and top plate of one unit along one side of its MIM, from the MIM's edge.
struct Side {
    cuts: Vec<Nm>,
    plate: (Nm, Nm),
}

impl Side {
    /// Vmim cuts centred at the kit PCell's spacing; the top plate covers them by TV1.d and is
    /// at least TM1.a wide, so at the smallest units it overhangs the MIM.
    fn new(span: Nm) -> Side {
        let pitch = TV1_a + CMIM_VIA_SPACE;
        let count = (span - 2 * MIM_d + CMIM_VIA_SPACE) / pitch;
        let extent = count * pitch - CMIM_VIA_SPACE;
        let first = (span - extent) / 2;
        let mut plate = (first - TV1_d, first + extent + TV1_d);
        let short = TM1_a - (plate.1 - plate.0);
        if short > 0 {
            plate = (plate.0 - short / 2, plate.1 + short / 2);
        }
        Side { cuts: (0..count).map(|i| first + i * pitch).collect(), plate }
    }

    /// Space between neighbouring MIMs: MIM.b, the top plates TM1.b apart (they are joined by
    /// straps only), and each top plate MIM.e from the neighbour's MIM.
    fn gap(&self) -> Nm {
        let inset = self.plate.0;
        ceil_to(MIM_b.max(TM1_b - 2 * inset).max(MIM_e - inset), 2 * GRID)
    }
}

fn cut_pair(centre: Nm, size: Nm, space: Nm) -> [Nm; 2] {
    [centre - space / 2 - size, centre + space / 2]
}

/// Square pads from Metal1 to Metal5 around a point, with 2 x 2 cuts of every via between.
fn via_stack(cell: &mut Cell, x: Nm, y: Nm, net: &str) -> Rect {
    let pad = Rect::new(x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2);
    for metal in [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5] {
        cell.add_net(metal, pad, net);
    }
    let vias =
        [(Layer::Via1, V1_a, V1_b), (Layer::Via2, Vn_a, Vn_b), (Layer::Via3, Vn_a, Vn_b), (Layer::Via4, Vn_a, Vn_b)];
    for (via, size, space) in vias {
        for cut_x in cut_pair(x, size, space) {
            for cut_y in cut_pair(y, size, space) {
                cell.add(via, Rect::from_size(cut_x, cut_y, size, size));
            }
        }
    }
    pad
}

impl CapArray {
    pub fn new(unit_width: Nm, unit_length: Nm, rows: u32, columns: u32) -> Result<Self, Error> {
        for (name, value) in [("unit_width", unit_width), ("unit_length", unit_length)] {
            if value < MIM_a {
                return Err(Error::parameter(
                    name,
                    format!("{} nm", value),
                    format!("below {} nm, the least MIM width (MIM.a, the kit's cmim minLW)", MIM_a),
                ));
            }
            if value > CMIM_MAX_SIDE {
                return Err(Error::parameter(
                    name,
                    format!("{} nm", value),
                    format!("above {} nm, the kit's longest cmim side (cmim_maxLW)", CMIM_MAX_SIDE),
                ));
            }
            if value % (2 * GRID) != 0 {
                return Err(Error::parameter(
                    name,
                    format!("{} nm", value),
                    format!(
                        "not a multiple of {} nm, so the centred Vmim cuts would leave the {} nm grid",
                        2 * GRID,
                        GRID
                    ),
                ));
            }
        }
        let area = unit_width as i128 * unit_length as i128;
        let size = format!("{} x {} nm", unit_width, unit_length);
        if area < MIM_f {
            return Err(Error::parameter(
                "unit_width x unit_length",
                size,
                format!("a MIM of {} um2, below {} um2 (MIM.f)", square_microns(area), square_microns(MIM_f)),
            ));
        }
        if area > MIM_g {
            return Err(Error::parameter(
                "unit_width x unit_length",
                size,
                format!("a MIM of {} um2, above {} um2 (MIM.g)", square_microns(area), square_microns(MIM_g)),
            ));
        }
        let array = CapArray { unit_width, unit_length, rows, columns };
        if array.unit_capacitance_scaled() > CMIM_MAX_CAPACITANCE * 1_000_000 {
            return Err(Error::parameter(
                "unit_width x unit_length",
                size,
                format!(
                    "a unit of {:.1} fF, above {} fF, the kit's largest cmim (cmim_maxC)",
                    array.unit_capacitance(),
                    CMIM_MAX_CAPACITANCE / 1000
                ),
            ));
        }
        for (name, value) in [("rows", rows), ("columns", columns)] {
            if value == 0 {
                return Err(Error::parameter(name, value, "must be at least 1"));
            }
        }
        let total = area * rows as i128 * columns as i128;
        if total > MIM_gR {
            return Err(Error::parameter(
                "rows x columns",
                format!("{} x {}", rows, columns),
                format!(
                    "{} um2 of MIM, above {} um2, the most recommended for a whole chip (MIM.gR)",
                    square_microns(total),
                    square_microns(MIM_gR)
                ),
            ));
        }
        Ok(array)
    }

    pub fn unit_width(&self) -> Nm {
        self.unit_width
    }

    pub fn unit_length(&self) -> Nm {
        self.unit_length
    }

    pub fn rows(&self) -> u32 {
        self.rows
    }

    pub fn columns(&self) -> u32 {
        self.columns
    }

    pub fn units(&self) -> u32 {
        self.rows * self.columns
    }

    /// Unit capacitance of the kit model in aF, times 10^6 so that it stays exact.
    fn unit_capacitance_scaled(&self) -> i128 {
        let (w, l) = (self.unit_width as i128, self.unit_length as i128);
        w * l * CMIM_AREA_CAP + 2 * (w + l) * CMIM_PERIMETER_CAP * 1000
    }

    /// Drawn capacitance of one unit in fF, area and perimeter terms of the kit model.
    pub fn unit_capacitance(&self) -> f64 {
        self.unit_capacitance_scaled() as f64 * 1e-9
    }

    /// Drawn capacitance of the array in fF.
    pub fn capacitance(&self) -> f64 {
        self.unit_capacitance() * self.units() as f64
    }

    pub fn build(&self, name: &str) -> Block {
        let (w, l) = (self.unit_width, self.unit_length);
        let (rows, columns) = (self.rows as Nm, self.columns as Nm);
        let across = Side::new(w);
        let up = Side::new(l);
        let pitch_x = w + across.gap();
        let pitch_y = l + up.gap();
        let plate = |r: Nm, c: Nm| {
            Rect::new(
                c * pitch_x + across.plate.0,
                r * pitch_y + up.plate.0,
                c * pitch_x + across.plate.1,
                r * pitch_y + up.plate.1,
            )
        };
        let mut cell = Cell::new(name);

        // units
        for r in 0..rows {
            for c in 0..columns {
                let (x, y) = (c * pitch_x, r * pitch_y);
                cell.add(Layer::MIM, Rect::from_size(x, y, w, l));
                for cut_y in &up.cuts {
                    for cut_x in &across.cuts {
                        cell.add(Layer::Vmim, Rect::from_size(x + cut_x, y + cut_y, TV1_a, TV1_a));
                    }
                }
                cell.add_net(Layer::TopMetal1, plate(r, c), "PLUS");
            }
        }

        // bottom plate
        let sheet = Rect::new(0, 0, (columns - 1) * pitch_x + w, (rows - 1) * pitch_y + l).grow(MIM_c);
        cell.add_net(Layer::Metal5, sheet, "MINUS");

        // top plate straps, along every row and up the last column
        let half = TM1_a / 2;
        for r in 0..rows {
            for c in 0..columns - 1 {
                let (left, right) = (plate(r, c), plate(r, c + 1));
                let y = left.center().y;
                cell.add_net(Layer::TopMetal1, Rect::new(left.x1, y - half, right.x0, y + half), "PLUS");
            }
        }
        for r in 0..rows - 1 {
            let (low, high) = (plate(r, columns - 1), plate(r + 1, columns - 1));
            let x = low.center().x;
            cell.add_net(Layer::TopMetal1, Rect::new(x - half, low.y1, x + half, high.y0), "PLUS");
        }

        // top plate down to metal1, right of the array
        let outlet = plate(rows / 2, columns - 1);
        let y = outlet.center().y;
        let island_x = sheet.x1 + ROUTE_CLEARANCE + STACK_PAD / 2;
        let plus = via_stack(&mut cell, island_x, y, "PLUS");
        cell.add(Layer::TopVia1, Rect::new(island_x - TV1_a / 2, y - TV1_a / 2, island_x + TV1_a / 2, y + TV1_a / 2));
        cell.add_net(Layer::TopMetal1, Rect::new(outlet.x1, y - half, island_x + half, y + half), "PLUS");

        // bottom plate down to metal1, its Metal5 pad abutting the array on the left
        let minus = via_stack(&mut cell, sheet.x0 - STACK_PAD / 2, y, "MINUS");

        let mut subckt = Subckt::new(name, &PORTS);
        subckt.devices.push(Device {
            name: "C1".to_string(),
            kind: DeviceKind::CapCmim,
            terminals: vec!["PLUS".to_string(), "MINUS".to_string()],
            width: w,
            length: l,
            fingers: 1,
            multiplier: self.units(),
        });
        let pins = vec![
            Pin { name: "PLUS".to_string(), layer: Layer::Metal1, rect: plus, role: PinRole::Signal },
            Pin { name: "MINUS".to_string(), layer: Layer::Metal1, rect: minus, role: PinRole::Signal },
        ];
        Block { cell, subckt, pins }
    }
}

fn square_microns(area: i128) -> String {
    let text = format!("{:.6}", area as f64 / 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::{in_ring, RingKind};

    fn refusal(width: Nm, length: Nm, rows: u32, columns: u32) -> String {
        CapArray::new(width, length, rows, columns).unwrap_err().to_string()
    }

    fn shapes(block: &Block, layer: Layer) -> Vec<Rect> {
        block.cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
    }

    /// Squared distance between two rectangles, zero where they touch or overlap.
    fn distance_squared(a: &Rect, b: &Rect) -> i128 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as i128;
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as i128;
        dx * dx + dy * dy
    }

    fn square(value: Nm) -> i128 {
        value as i128 * value as i128
    }

    #[test]
    fn refuses_a_side_under_the_mim_width_in_either_order() {
        let text = refusal(1130, 1150, 1, 1);
        assert!(text.contains("unit_width = 1130 nm") && text.contains("MIM.a"), "{}", text);
        let text = refusal(1150, 1130, 1, 1);
        assert!(text.contains("unit_length = 1130 nm") && text.contains("MIM.a"), "{}", text);
        assert!(CapArray::new(1140, 1150, 1, 1).is_ok());
        assert!(CapArray::new(1150, 1140, 1, 1).is_ok());
    }

    #[test]
    fn refuses_a_side_over_the_kit_limit_in_either_order() {
        let text = refusal(1140, 1_000_010, 1, 1);
        assert!(text.contains("unit_length = 1000010 nm") && text.contains("cmim_maxLW"), "{}", text);
        let text = refusal(1_000_010, 1140, 1, 1);
        assert!(text.contains("unit_width = 1000010 nm") && text.contains("cmim_maxLW"), "{}", text);
        let text = refusal(1140, 1_500_000, 1, 1);
        assert!(text.contains("unit_length = 1500000 nm") && text.contains("above 1000000 nm"), "{}", text);
        assert!(CapArray::new(1140, 1_000_000, 1, 1).is_ok());
        assert!(CapArray::new(1_000_000, 1140, 1, 1).is_ok());
    }

    #[test]
    fn refuses_sides_off_the_grid() {
        let text = refusal(1145, 2000, 1, 1);
        assert!(text.contains("unit_width = 1145 nm") && text.contains("grid"), "{}", text);
        let text = refusal(2000, 2005, 1, 1);
        assert!(text.contains("unit_length = 2005 nm") && text.contains("grid"), "{}", text);
    }

    #[test]
    fn refuses_a_unit_under_the_least_mim_area() {
        let text = refusal(1140, 1140, 1, 1);
        assert!(text.contains("unit_width x unit_length = 1140 x 1140 nm"), "{}", text);
        assert!(text.contains("1.2996 um2, below 1.3 um2 (MIM.f)"), "{}", text);
    }

    #[test]
    fn refuses_a_unit_over_the_kit_capacitance_and_the_mim_area() {
        let text = refusal(72_980, 72_980, 1, 1);
        assert!(text.contains("72980 x 72980 nm") && text.contains("cmim_maxC"), "{}", text);
        assert!(CapArray::new(72_970, 72_970, 1, 1).is_ok());
        let text = refusal(75_000, 75_010, 1, 1);
        assert!(text.contains("5625.75 um2, above 5625 um2 (MIM.g)"), "{}", text);
        assert!(refusal(75_000, 75_000, 1, 1).contains("cmim_maxC"));
    }

    #[test]
    fn refuses_empty_arrays_and_too_much_mim() {
        assert!(refusal(7000, 7000, 0, 2).contains("rows = 0: must be at least 1"));
        assert!(refusal(7000, 7000, 2, 0).contains("columns = 0: must be at least 1"));
        let text = refusal(50_000, 50_000, 7, 10);
        assert!(
            text.contains("rows x columns = 7 x 10") && text.contains("175000 um2") && text.contains("MIM.gR"),
            "{}",
            text
        );
        assert!(refusal(50_000, 50_000, 10, 7).contains("MIM.gR"));
        assert!(CapArray::new(50_000, 50_000, 3, 23).is_ok());
        assert!(CapArray::new(50_000, 50_000, 23, 3).is_ok());
    }

    #[test]
    fn drawn_capacitance_follows_the_kit_model() {
        let array = CapArray::new(7000, 7000, 2, 2).unwrap();
        assert!((array.unit_capacitance() - 74.62).abs() < 1e-9);
        assert!((array.capacitance() - 298.48).abs() < 1e-9);
    }

    const SHAPES: [(Nm, Nm, u32, u32); 6] = [
        (1140, 1150, 1, 1),
        (7000, 7000, 2, 2),
        (1140, 3650, 2, 3),
        (3650, 1140, 3, 2),
        (9350, 9350, 5, 5),
        (2390, 7000, 1, 4),
    ];

    #[test]
    fn mim_area_equals_the_subcircuit() {
        for (width, length, rows, columns) in SHAPES {
            let block = CapArray::new(width, length, rows, columns).unwrap().build("probe");
            let device = &block.subckt.devices[0];
            assert_eq!(block.subckt.devices.len(), 1);
            assert_eq!(device.kind, DeviceKind::CapCmim);
            assert_eq!(device.terminals, ["PLUS", "MINUS"]);
            assert_eq!(block.subckt.ports, PORTS);
            let mims = shapes(&block, Layer::MIM);
            assert_eq!(mims.len() as u32, device.multiplier);
            for mim in &mims {
                assert_eq!((mim.width(), mim.height()), (device.width, device.length));
            }
            let drawn: i128 = mims.iter().map(|mim| mim.area()).sum();
            assert_eq!(drawn, device.width as i128 * device.length as i128 * device.multiplier as i128);
        }
    }

    #[test]
    fn every_metal_shape_carries_a_port_net() {
        for (width, length, rows, columns) in SHAPES {
            let block = CapArray::new(width, length, rows, columns).unwrap().build("probe");
            let block = in_ring(block, RingKind::Substrate, "B").unwrap();
            for shape in block.cell.shapes.iter() {
                match shape.net.as_deref() {
                    Some(net) => assert!(shape.layer.is_metal() && PORTS.contains(&net), "{:?}", shape),
                    None => assert!(!shape.layer.is_metal(), "{:?}", shape),
                }
            }
            let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
            assert_eq!(names, PORTS);
        }
    }

    type Node = (Layer, Rect, Option<String>);

    /// Groups of shapes joined on one layer or through a cut, as an extractor would see them.
    /// The MIM is the top plate's conductor; Vmim joins it to TopMetal1.
    fn connected(block: &Block) -> (Vec<Node>, Vec<usize>) {
        let conductors =
            [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1, Layer::MIM];
        let cuts = [
            (Layer::Via1, Layer::Metal1, Layer::Metal2),
            (Layer::Via2, Layer::Metal2, Layer::Metal3),
            (Layer::Via3, Layer::Metal3, Layer::Metal4),
            (Layer::Via4, Layer::Metal4, Layer::Metal5),
            (Layer::TopVia1, Layer::Metal5, Layer::TopMetal1),
            (Layer::Vmim, Layer::MIM, Layer::TopMetal1),
        ];
        let nodes: Vec<_> = block
            .cell
            .shapes
            .iter()
            .filter(|shape| conductors.contains(&shape.layer))
            .map(|shape| (shape.layer, shape.rect, shape.net.clone()))
            .collect();
        let mut group: Vec<usize> = (0..nodes.len()).collect();
        fn root(group: &mut [usize], mut i: usize) -> usize {
            while group[i] != i {
                group[i] = group[group[i]];
                i = group[i];
            }
            i
        }
        let touch = |a: &Rect, b: &Rect| {
            let (dx, dy) = (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0));
            dx >= 0 && dy >= 0 && dx + dy > 0
        };
        for i in 0..nodes.len() {
            for j in 0..i {
                if nodes[i].0 == nodes[j].0 && nodes[i].0 != Layer::MIM && touch(&nodes[i].1, &nodes[j].1) {
                    let (a, b) = (root(&mut group, i), root(&mut group, j));
                    group[a] = b;
                }
            }
        }
        for (cut_layer, below, above) in cuts {
            for cut in shapes(block, cut_layer) {
                let ends: Vec<usize> = (0..nodes.len())
                    .filter(|&i| (nodes[i].0 == below || nodes[i].0 == above) && nodes[i].1.contains(&cut))
                    .collect();
                assert!(ends.iter().any(|&i| nodes[i].0 == below), "{:?} {:?} lands on nothing", cut_layer, cut);
                assert!(ends.iter().any(|&i| nodes[i].0 == above), "{:?} {:?} is covered by nothing", cut_layer, cut);
                for pair in ends.windows(2) {
                    let (a, b) = (root(&mut group, pair[0]), root(&mut group, pair[1]));
                    group[a] = b;
                }
            }
        }
        let roots = (0..nodes.len()).map(|i| root(&mut group, i)).collect();
        (nodes, roots)
    }

    #[test]
    fn both_plates_reach_their_metal1_pins() {
        for (width, length, rows, columns) in SHAPES {
            let block = CapArray::new(width, length, rows, columns).unwrap().build("probe");
            let (nodes, roots) = connected(&block);
            let pin_root = |name: &str| {
                let pin = block.pin(name).unwrap();
                assert_eq!(pin.layer, Layer::Metal1);
                let i = nodes.iter().position(|node| node.0 == Layer::Metal1 && node.1 == pin.rect).unwrap();
                roots[i]
            };
            let (plus, minus) = (pin_root("PLUS"), pin_root("MINUS"));
            assert_ne!(plus, minus);
            for (i, node) in nodes.iter().enumerate() {
                let expected = if roots[i] == plus { "PLUS" } else { "MINUS" };
                assert!(roots[i] == plus || roots[i] == minus, "{:?} is joined to no port", node);
                if node.0 != Layer::MIM {
                    assert_eq!(node.2.as_deref(), Some(expected), "{:?}", node);
                }
            }
            for (i, node) in nodes.iter().enumerate().filter(|(_, node)| node.0 == Layer::MIM) {
                assert_eq!(roots[i], plus, "a MIM off the top plate at {:?}", node.1);
                let under = nodes.iter().position(|other| other.0 == Layer::Metal5 && other.1.contains(&node.1));
                assert_eq!(under.map(|j| roots[j]), Some(minus), "a MIM off the bottom plate at {:?}", node.1);
            }
        }
    }

    #[test]
    fn units_keep_the_mim_and_top_plate_rules() {
        for (width, length, rows, columns) in SHAPES {
            let block = CapArray::new(width, length, rows, columns).unwrap().build("probe");
            let mims = shapes(&block, Layer::MIM);
            let top = shapes(&block, Layer::TopMetal1);
            let sheet = shapes(&block, Layer::Metal5).into_iter().max_by_key(|rect| rect.area()).unwrap();
            let cuts = shapes(&block, Layer::Vmim);
            let plates: Vec<_> = top.iter().filter(|plate| cuts.iter().any(|cut| plate.contains(cut))).collect();
            for plate in &top {
                assert!(plate.width().min(plate.height()) >= TM1_a, "{:?} under TM1.a", plate);
            }
            for (i, mim) in mims.iter().enumerate() {
                assert!(sheet.contains(&mim.grow(MIM_c)), "MIM.c at {:?}", mim);
                for other in &mims[..i] {
                    assert!(distance_squared(mim, other) >= square(MIM_b), "MIM.b at {:?}", mim);
                }
                for plate in plates.iter().filter(|plate| !plate.overlaps(mim)) {
                    assert!(distance_squared(mim, plate) >= square(MIM_e), "MIM.e at {:?}", mim);
                }
            }
            for (i, plate) in plates.iter().enumerate() {
                for other in &plates[..i] {
                    assert!(distance_squared(plate, other) >= square(TM1_b), "TM1.b at {:?}", plate);
                }
            }
            for cut in &cuts {
                assert!(mims.iter().any(|mim| mim.contains(&cut.grow(MIM_d))), "MIM.d at {:?}", cut);
                assert!(top.iter().any(|plate| plate.contains(&cut.grow(TV1_d))), "TV1.d at {:?}", cut);
            }
            for mim in &mims {
                assert!(cuts.iter().any(|cut| mim.contains(cut)), "MIM.h at {:?}", mim);
            }
        }
    }

    #[test]
    fn gap_is_set_by_the_binding_rule() {
        // plates of small units overhang their MIM, so TM1.b sets the gap; wide vias leave MIM.b
        assert_eq!(Side::new(1140).gap(), TM1_b + 2 * 250);
        assert_eq!(Side::new(7000).gap(), TM1_b - 2 * 350);
        assert_eq!(Side::new(3650).gap(), MIM_b);
    }

    #[test]
    fn top_plate_route_keeps_clear_of_the_bottom_plate() {
        let block = CapArray::new(7000, 7000, 2, 2).unwrap().build("probe");
        let metal5 = |net: &str| -> Vec<Rect> {
            let on_net =
                |shape: &&crate::layout::Shape| shape.layer == Layer::Metal5 && shape.net.as_deref() == Some(net);
            block.cell.shapes.iter().filter(on_net).map(|shape| shape.rect).collect()
        };
        for island in metal5("PLUS") {
            for plate in metal5("MINUS") {
                assert!(distance_squared(&island, &plate) >= square(ROUTE_CLEARANCE), "{:?}", island);
            }
        }
        let plus = block.pin("PLUS").unwrap().rect;
        let minus = block.pin("MINUS").unwrap().rect;
        let array = block.cell.bbox_of(&[Layer::MIM]).unwrap();
        assert!(plus.x0 > array.x1 && minus.x1 < array.x0);
    }

    #[test]
    fn a_bad_case_names_itself() {
        let case = "kit = \"ihp-sg13g2\"\n[[cap_array]]\nname = \"cap_probe\"\nunit_width = 1140\nunit_length = 1150\nrows = 1\ncolumns = 1\n";
        let built = crate::cases::build_text(case).unwrap();
        assert_eq!(built[0].block.cell.name, "cap_probe");
        assert!(built[0].twin);
        let error = crate::cases::build_text(&case.replace("1150", "1140")).unwrap_err().to_string();
        assert!(error.starts_with("cap_probe.unit_width x unit_length = 1140 x 1140 nm"), "{}", error);
        let error = crate::cases::build_text(&case.replace("columns = 1\n", "")).unwrap_err().to_string();
        assert!(error.contains("columns"), "{}", error);
        assert!(crate::cases::build_text(&case.replace("rows = 1", "rows = -1")).is_err());
    }
}
