use crate::geom::{Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::prim::mos_array::{check_finger, gate_bar, implants, FingerRow};
use crate::prim::Block;
use crate::route::{contact_column, track, via1_pad, Lengthen};
use crate::tech::sg13g2::*;
use crate::Error;

/// Placement of the units: one row, or two rows with the second row's order reversed (or A
/// and B exchanged) and the second row drawn upside down, so that both rows face the gate
/// tracks between them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pattern {
    Line,
    Grid,
}

/// Which terminals the two devices share: the source (a differential pair) or gate and
/// source (a mirror).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sharing {
    Source,
    GateAndSource,
}

/// One of the two matched devices.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Member {
    A,
    B,
}

impl Member {
    fn index(self) -> usize {
        match self {
            Member::A => 0,
            Member::B => 1,
        }
    }

    fn other(self) -> Member {
        match self {
            Member::A => Member::B,
            Member::B => Member::A,
        }
    }
}

/// Two hv MOS devices of one finger width and length, built from units of `unit_fingers`
/// fingers in a common-centroid order, with dummy fingers at both ends of every row.
///
/// A unit's finger count is even, so the unit begins and ends on a source stripe that it
/// shares with its neighbour, and every drain stripe inside it is its own. The dummies sit on
/// the same Activ with gate and both diffusions on the source net.
///
/// Each device's drain stripes are strapped to its own Metal2 track over the fingers, A's
/// below the middle and B's above, and the sources to a Metal1 strap below the row that also
/// takes the dummy gates. The unit gate bars above the row reach Metal2 gate tracks. A grid
/// shares the gate tracks between its two rows and joins their drain tracks on Metal3 and
/// their source straps on Metal1 at the row ends.
#[derive(Clone, Debug, PartialEq)]
pub struct CentroidPair {
    kind: DeviceKind,
    finger_width: Nm,
    length: Nm,
    unit_fingers: u32,
    units: [u32; 2],
    dummies: u32,
    sharing: Sharing,
    rows: Vec<Vec<Member>>,
}

/// Centre distance of two Metal2 tracks over Via1 at the least space.
const TRACK_PITCH: Nm = V1_a + 2 * Mn_c1 + Mn_b;

/// Half height of a Metal2 track over its vias.
const HALF_TRACK: Nm = V1_a / 2 + Mn_c1;

const BAR_HEIGHT: Nm = Cnt_a + 2 * Cnt_d;

const STRAP_HEIGHT: Nm = Cnt_a + 2 * Cnt_c;

/// Sideways offset of a grid row's gate stubs from its unit centre, so that the two rows'
/// stubs over one column of units keep the Metal1 space.
const STUB_SHIFT: Nm = (V1_a + 2 * V1_c + M1_e + 2 * GRID - 1) / (2 * GRID) * GRID;

/// One row of units and where its parts lie.
struct Row {
    cell: Cell,
    activ: Rect,
    bars: Vec<(Member, Rect)>,
    drain_tracks: [Rect; 2],
    strap: Rect,
}

impl Row {
    /// The row upside down about y = axis / 2.
    fn flipped(mut self, axis: Nm) -> Row {
        let flip = |rect: Rect| Rect::new(rect.x0, axis - rect.y1, rect.x1, axis - rect.y0);
        for shape in &mut self.cell.shapes {
            shape.rect = flip(shape.rect);
        }
        self.activ = flip(self.activ);
        for (_, bar) in &mut self.bars {
            *bar = flip(*bar);
        }
        self.drain_tracks = self.drain_tracks.map(flip);
        self.strap = flip(self.strap);
        self
    }
}

/// Heights shared by every row, in the row's own frame.
struct Levels {
    contacts: Vec<Rect>,
    /// Lower edge of each device's drain Via1.
    drain_via: [Nm; 2],
    strap: (Nm, Nm),
    /// Lower edge of the unit gate bars.
    bar: Nm,
}

impl CentroidPair {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        kind: DeviceKind,
        finger_width: Nm,
        length: Nm,
        unit_fingers: u32,
        units_a: u32,
        units_b: u32,
        dummies: u32,
        pattern: Pattern,
        sharing: Sharing,
    ) -> Result<Self, Error> {
        Self::named(
            kind,
            finger_width,
            length,
            unit_fingers,
            [units_a, units_b],
            dummies,
            pattern,
            sharing,
            ["units_a", "units_b"],
        )
    }

    /// The same, naming the unit counts as the caller's parameters in its errors.
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn named(
        kind: DeviceKind,
        finger_width: Nm,
        length: Nm,
        unit_fingers: u32,
        units: [u32; 2],
        dummies: u32,
        pattern: Pattern,
        sharing: Sharing,
        names: [&str; 2],
    ) -> Result<Self, Error> {
        check_finger(kind, finger_width, length)?;
        if unit_fingers < 2 || !unit_fingers.is_multiple_of(2) {
            return Err(Error::parameter(
                "unit_fingers",
                unit_fingers,
                "must be even and at least 2, so that every unit begins and ends on a source stripe",
            ));
        }
        for (name, count) in names.iter().zip(units) {
            if count == 0 {
                return Err(Error::parameter(name, count, "must be at least 1"));
            }
            let fingers = count as u64 * unit_fingers as u64;
            if fingers > HV_MAX_FINGERS as u64 {
                return Err(Error::parameter(
                    name,
                    count,
                    format!(
                        "{} units of {} fingers make {} fingers, above {}, the kit's largest finger count",
                        count, unit_fingers, fingers, HV_MAX_FINGERS
                    ),
                ));
            }
        }
        if dummies > HV_MAX_FINGERS {
            return Err(Error::parameter(
                "dummies",
                dummies,
                format!("above {}, the kit's largest finger count, for the dummy device at a row end", HV_MAX_FINGERS),
            ));
        }
        let rows = match pattern {
            Pattern::Line => {
                if units[0] % 2 == 1 && units[1] % 2 == 1 {
                    return Err(Error::parameter(
                        names[0],
                        units[0],
                        format!(
                            "with {} = {} both counts are odd, and no order of one row puts the centroids of A \
                             and B together (the unit positions of A would have to add up to half an odd number)",
                            names[1], units[1]
                        ),
                    ));
                }
                vec![line_order(units[0] as usize, units[1] as usize)]
            }
            Pattern::Grid => {
                if let Some(odd) = (0..2).find(|&i| units[i] % 2 == 1) {
                    return Err(Error::parameter(
                        names[odd],
                        units[odd],
                        "must be even for pattern grid, which puts half of each device in each row",
                    ));
                }
                grid_rows(units[0] as usize, units[1] as usize)
            }
        };
        Ok(CentroidPair { kind, finger_width, length, unit_fingers, units, dummies, sharing, rows })
    }

    pub fn kind(&self) -> DeviceKind {
        self.kind
    }

    pub fn length(&self) -> Nm {
        self.length
    }

    /// Unit order of each row from left to right, the lower row first.
    pub fn rows(&self) -> &[Vec<Member>] {
        &self.rows
    }

    pub fn fingers(&self, member: Member) -> u32 {
        self.unit_fingers * self.units[member.index()]
    }

    /// Total gate width of a device over all its fingers.
    pub fn width(&self, member: Member) -> Nm {
        self.finger_width * self.fingers(member) as Nm
    }

    /// Ports in the subcircuit's order.
    pub fn ports(&self) -> &'static [&'static str] {
        match self.sharing {
            Sharing::Source => &["DA", "GA", "DB", "GB", "S", "B"],
            Sharing::GateAndSource => &["DA", "DB", "G", "S", "B"],
        }
    }

    fn gate_net(&self, member: Member) -> &'static str {
        match (self.sharing, member) {
            (Sharing::Source, Member::A) => "GA",
            (Sharing::Source, Member::B) => "GB",
            (Sharing::GateAndSource, _) => "G",
        }
    }

    fn gate_track(&self, member: Member) -> usize {
        match self.sharing {
            Sharing::Source => member.index(),
            Sharing::GateAndSource => 0,
        }
    }

    fn finger_row(&self) -> FingerRow {
        let units = self.rows[0].len() as Nm;
        FingerRow { length: self.length, fingers: 2 * self.dummies as Nm + units * self.unit_fingers as Nm }
    }

    /// x of the Metal3 column that joins a device's drain tracks in a grid: over the
    /// outermost source stripe, A at the left end and B at the right.
    fn drain_column(&self, member: Member) -> Nm {
        let row = self.finger_row();
        let stripe = match member {
            Member::A => 0,
            Member::B => row.fingers,
        };
        row.stripe_x(stripe) + Cnt_a / 2
    }

    /// x range of the Metal1 column that joins the source straps in a grid.
    fn source_column(&self, member: Member) -> (Nm, Nm) {
        let row = self.finger_row();
        match member {
            Member::A => (row.stripe_x(0) - M1_e - STRAP_HEIGHT, row.stripe_x(0) - M1_e),
            Member::B => {
                let x = row.stripe_x(row.fingers) + Cnt_a + M1_e;
                (x, x + STRAP_HEIGHT)
            }
        }
    }

    fn levels(&self) -> Levels {
        let w = self.finger_width;
        let contacts = contact_column((0, w), 0, Cnt_c);
        let low = contacts[0].y0 - M1_c1;
        let high = contacts[contacts.len() - 1].y1 + M1_c1;

        // drain tracks of A below and of B above the middle of the fingers, mirror images
        let drain_via = [w / 2 - TRACK_PITCH / 2 - V1_a / 2, w / 2 + TRACK_PITCH / 2 - V1_a / 2];
        let pad_a = via1_pad(Rect::from_size(0, drain_via[0], V1_a, V1_a), low, high, Lengthen::Down);
        let pad_b = via1_pad(Rect::from_size(0, drain_via[1], V1_a, V1_a), low, high, Lengthen::Up);

        // the dummy gate bars under the strap keep their poly and contacts off the Activ
        let strap_top = (pad_a.y0 - M1_e).min(-Gat_d).min(Cnt_d - Cnt_e);
        Levels { contacts, drain_via, strap: (strap_top - STRAP_HEIGHT, strap_top), bar: w.max(pad_b.y1) + M1_e }
    }

    fn draw_row(&self, order: &[Member], levels: &Levels, diode: bool, joined: bool) -> Row {
        let w = self.finger_width;
        let l = self.length;
        let unit = self.unit_fingers as Nm;
        let dummies = self.dummies as Nm;
        let row = self.finger_row();
        let fingers = row.fingers;
        let activ = row.activ(w);

        let mut cell = Cell::new("row");
        cell.add(Layer::Activ, activ);

        // dummy gates reach down to the source strap, unit gates up to their bars
        let is_dummy = |i: Nm| i < dummies || i >= fingers - dummies;
        for i in 0..fingers {
            let (low, high) = if is_dummy(i) { (levels.strap.0, w + Gat_c) } else { (-Gat_c, levels.bar) };
            cell.add(Layer::GatPoly, Rect::new(row.gate_x(i), low, row.gate_x(i) + l, high));
        }
        if dummies > 0 {
            for first in [0, fingers - dummies] {
                gate_bar(&mut cell, row.gate_x(first), row.gate_x(first + dummies - 1) + l, levels.strap.0, "S");
            }
        }
        let mut bars = Vec::new();
        for (u, member) in order.iter().enumerate() {
            let first = dummies + u as Nm * unit;
            let bar = gate_bar(
                &mut cell,
                row.gate_x(first),
                row.gate_x(first + unit - 1) + l,
                levels.bar,
                self.gate_net(*member),
            );
            bars.push((*member, bar));
        }

        // diffusion stripes
        let contact_low = levels.contacts[0].y0;
        let contact_high = levels.contacts[levels.contacts.len() - 1].y1;
        let mut drain_vias = Vec::new();
        for j in 0..=fingers {
            let x = row.stripe_x(j);
            for contact in &levels.contacts {
                cell.add(Layer::Cont, contact.translate(x, 0));
            }
            let inner = j - dummies;
            if j <= dummies || j >= fingers - dummies || inner % 2 == 0 {
                cell.add_net(Layer::Metal1, Rect::new(x, levels.strap.1, x + Cnt_a, contact_high + M1_c1), "S");
                continue;
            }
            let member = order[(inner / unit) as usize];
            let via = Rect::from_size(x + Cnt_a / 2 - V1_a / 2, levels.drain_via[member.index()], V1_a, V1_a);
            let lengthen = if member == Member::A { Lengthen::Down } else { Lengthen::Up };
            let mut pad = via1_pad(via, contact_low - M1_c1, contact_high + M1_c1, lengthen);
            if diode && member == Member::A {
                // the reference drain runs up into its own unit's gate bar
                pad.y1 = levels.bar + BAR_HEIGHT;
            }
            cell.add(Layer::Via1, via);
            cell.add_net(Layer::Metal1, pad, drain_net(member));
            drain_vias.push(via);
        }

        // drain tracks over the fingers, of equal span for A and B
        let first = drain_vias.iter().map(|via| via.x0).min().unwrap_or(0) - Mn_c1;
        let last = drain_vias.iter().map(|via| via.x1).max().unwrap_or(0) + Mn_c1;
        let reach = Vn_a / 2 + Vn_c1;
        let drain_tracks = [Member::A, Member::B].map(|member| {
            let (mut x0, mut x1) = (first, last);
            if joined {
                match member {
                    Member::A => x0 = x0.min(self.drain_column(member) - reach),
                    Member::B => x1 = x1.max(self.drain_column(member) + reach),
                }
            }
            let y = levels.drain_via[member.index()] + V1_a / 2;
            let rect = track(x0, x1, y - HALF_TRACK, y + HALF_TRACK, Mn_d);
            cell.add_net(Layer::Metal2, rect, drain_net(member));
            rect
        });

        // source strap below
        let (x0, x1) = if joined {
            (self.source_column(Member::A).0, self.source_column(Member::B).1)
        } else {
            (activ.x0, activ.x1)
        };
        let strap = Rect::new(x0, levels.strap.0, x1, levels.strap.1);
        cell.add_net(Layer::Metal1, strap, "S");

        Row { cell, activ, bars, drain_tracks, strap }
    }

    pub fn build(&self, name: &str) -> Block {
        self.draw(name, false)
    }

    /// The block, with A diode-connected at every unit when `diode` is set.
    pub(crate) fn draw(&self, name: &str, diode: bool) -> Block {
        let levels = self.levels();
        let joined = self.rows.len() > 1;
        let track_count = match self.sharing {
            Sharing::Source => 2,
            Sharing::GateAndSource => 1,
        };

        // gate tracks: on the bars of a line, between the facing bars of a grid
        let bar_top = levels.bar + BAR_HEIGHT;
        let first_track = if joined { bar_top + M1_e + V1_a / 2 + V1_c1 } else { levels.bar + BAR_HEIGHT / 2 };
        let centres: Vec<Nm> = (0..track_count).map(|t| first_track + t as Nm * TRACK_PITCH).collect();
        let axis = centres[track_count - 1] + V1_a / 2 + V1_c1 + M1_e + bar_top;

        let mut cell = Cell::new(name);
        let mut rows = Vec::new();
        for (index, order) in self.rows.iter().enumerate() {
            let mut row = self.draw_row(order, &levels, diode, joined);
            if index == 1 {
                row = row.flipped(axis);
            }
            cell.merge(&row.cell, &[]);
            rows.push(row);
        }

        // gate stubs up to the tracks
        let mut gate_vias = Vec::new();
        for (index, row) in rows.iter().enumerate() {
            let shift = match (joined, index) {
                (false, _) => 0,
                (true, 0) => -STUB_SHIFT,
                (true, _) => STUB_SHIFT,
            };
            for (member, bar) in &row.bars {
                let x = (bar.x0 + bar.x1) / 2 + shift;
                let centre = centres[self.gate_track(*member)];
                let via = Rect::from_size(x - V1_a / 2, centre - V1_a / 2, V1_a, V1_a);
                let stub =
                    Rect::new(via.x0 - V1_c, (via.y0 - V1_c1).min(bar.y0), via.x1 + V1_c, (via.y1 + V1_c1).max(bar.y1));
                if !bar.contains(&stub) {
                    cell.add_net(Layer::Metal1, stub, self.gate_net(*member));
                }
                cell.add(Layer::Via1, via);
                gate_vias.push(via);
            }
        }
        let first = gate_vias.iter().map(|via| via.x0).min().unwrap_or(0) - Mn_c1;
        let last = gate_vias.iter().map(|via| via.x1).max().unwrap_or(0) + Mn_c1;
        let gate_tracks: Vec<Rect> = centres
            .iter()
            .enumerate()
            .map(|(t, centre)| {
                let rect = track(first, last, centre - HALF_TRACK, centre + HALF_TRACK, Mn_d);
                let member = if t == 0 { Member::A } else { Member::B };
                cell.add_net(Layer::Metal2, rect, self.gate_net(member));
                rect
            })
            .collect();

        if joined {
            let (lower, upper) = (&rows[0], &rows[1]);

            // sources joined at both ends on Metal1
            for member in [Member::A, Member::B] {
                let (x0, x1) = self.source_column(member);
                cell.add_net(Layer::Metal1, Rect::new(x0, lower.strap.y0, x1, upper.strap.y1), "S");
            }

            // drains joined on Metal3, A at the left end and B at the right
            for member in [Member::A, Member::B] {
                let x = self.drain_column(member);
                let vias: Vec<Rect> = rows
                    .iter()
                    .map(|row| {
                        let y = row.drain_tracks[member.index()].center().y;
                        Rect::from_size(x - Vn_a / 2, y - Vn_a / 2, Vn_a, Vn_a)
                    })
                    .collect();
                for via in &vias {
                    cell.add(Layer::Via2, *via);
                }
                let column =
                    Rect::new(x - Vn_a / 2 - Mn_c1, vias[0].y0 - Mn_c1, x + Vn_a / 2 + Mn_c1, vias[1].y1 + Mn_c1);
                cell.add_net(Layer::Metal3, column, drain_net(member));
            }
        }

        let activ = rows.iter().map(|row| row.activ).reduce(|a, b| a.union(&b)).unwrap();
        implants(&mut cell, self.kind, activ);

        let mut pins = Vec::new();
        for port in self.ports() {
            let (layer, rect) = match *port {
                "DA" => (Layer::Metal2, rows[0].drain_tracks[0]),
                "DB" => (Layer::Metal2, rows[0].drain_tracks[1]),
                "GA" | "G" => (Layer::Metal2, gate_tracks[0]),
                "GB" => (Layer::Metal2, gate_tracks[1]),
                "S" => (Layer::Metal1, rows[0].strap),
                _ => continue,
            };
            pins.push(Pin { name: port.to_string(), layer, rect, role: PinRole::Signal });
        }

        let mut subckt = Subckt::new(name, self.ports());
        for member in [Member::A, Member::B] {
            let terminals = [drain_net(member), self.gate_net(member), "S", "B"];
            subckt.devices.push(Device {
                name: format!("M{:?}", member),
                kind: self.kind,
                terminals: terminals.iter().map(|net| net.to_string()).collect(),
                width: self.width(member),
                length: self.length,
                fingers: self.fingers(member),
                multiplier: 1,
            });
        }
        if self.dummies > 0 {
            for number in 1..=2 * self.rows.len() {
                subckt.devices.push(Device {
                    name: format!("MD{}", number),
                    kind: self.kind,
                    terminals: ["S", "S", "S", "B"].iter().map(|net| net.to_string()).collect(),
                    width: self.finger_width * self.dummies as Nm,
                    length: self.length,
                    fingers: self.dummies,
                    multiplier: 1,
                });
            }
        }

        Block { cell, subckt, pins }
    }
}

fn drain_net(member: Member) -> &'static str {
    match member {
        Member::A => "DA",
        Member::B => "DB",
    }
}

/// Share of row-end fingers against the share of units: |e_A b - e_B a|, zero when each
/// device has as many end fingers per unit as the other.
fn edge_mismatch(ends_a: usize, ends: usize, a: usize, b: usize) -> i64 {
    (ends_a as i64 * b as i64 - (ends - ends_a) as i64 * a as i64).abs()
}

/// Cost of an order, compared in this sequence: row ends matched to the unit counts, units
/// next to a unit of the same device, and the second moment of A's unit positions against
/// its share of all (quadratic gradients).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Cost {
    edge: i64,
    adjacent: i64,
    moment: i64,
}

/// The kinds of a mirror pair of slots i and n-1-i, left member first.
const PAIRS: [(Member, Member); 4] =
    [(Member::A, Member::A), (Member::B, Member::B), (Member::A, Member::B), (Member::B, Member::A)];

fn count_a(pair: (Member, Member)) -> usize {
    usize::from(pair.0 == Member::A) + usize::from(pair.1 == Member::A)
}

/// A common-centroid order of one row of a + b units (not both odd).
///
/// Slots i and n-1-i form a pair, and when n is odd the middle slot holds either device. A
/// pair of one device adds nothing to the centroid difference, and a mixed pair adds plus or
/// minus its span n-1-2i, so the search runs over pairs from the outside in, keeping per
/// count of A units placed, summed offset and kind of the last pair the order of least cost,
/// and ends where the offset is zero. Ties in the second moment are broken on the partial
/// sums, which keeps the search small but is not exact for that last criterion.
fn line_order(a: usize, b: usize) -> Vec<Member> {
    let centres = if (a + b) % 2 == 1 { vec![Some(Member::A), Some(Member::B)] } else { vec![None] };
    centres
        .into_iter()
        .filter_map(|centre| line_search(a, b, centre))
        .min_by_key(|(cost, _)| *cost)
        .map(|(_, order)| order)
        .expect("a line with at most one odd count has a symmetric order")
}

fn line_search(a: usize, b: usize, centre: Option<Member>) -> Option<(Cost, Vec<Member>)> {
    let n = a + b;
    let pairs = n / 2;
    let a_in_pairs = a.checked_sub(usize::from(centre == Some(Member::A)))?;
    let span = |i: usize| (n - 1 - 2 * i) as i64;
    let offset = |kind: usize, i: usize| match PAIRS[kind] {
        (Member::A, Member::B) => -span(i),
        (Member::B, Member::A) => span(i),
        _ => 0,
    };

    // offsets that the pairs still to come can cancel
    let total: i64 = (0..pairs).map(span).sum();
    let mut bounds = Vec::with_capacity(pairs);
    let mut placed = 0;
    for i in 0..pairs {
        placed += span(i);
        bounds.push(placed.min(total - placed));
    }
    let mut weights = Vec::with_capacity(pairs);
    let mut weight = 0;
    for i in 0..pairs {
        weight += 2 * span(i) * span(i);
        weights.push(weight);
    }
    let states = |i: usize| (a_in_pairs + 1) * (2 * bounds[i] as usize + 1) * PAIRS.len();
    let index = |i: usize, count: usize, sum: i64, kind: usize| {
        ((count * (2 * bounds[i] as usize + 1)) + (sum + bounds[i]) as usize) * PAIRS.len() + kind
    };
    let key = |cost: &(i64, i64, i64), i: usize| (cost.0, cost.1, (n as i64 * cost.2 - a as i64 * weights[i]).abs());

    // (edge, adjacent, moment so far) per state, and the kind of the pair before
    let mut costs: Vec<Option<(i64, i64, i64)>> = vec![None; states(0)];
    let mut back: Vec<Vec<u8>> = vec![vec![u8::MAX; states(0)]];
    for (kind, pair) in PAIRS.iter().enumerate() {
        let count = count_a(*pair);
        let sum = offset(kind, 0);
        if count <= a_in_pairs && sum.abs() <= bounds[0] {
            let edge = edge_mismatch(count, 2, a, b);
            costs[index(0, count, sum, kind)] = Some((edge, 0, count as i64 * span(0) * span(0)));
        }
    }
    for i in 1..pairs {
        let mut next: Vec<Option<(i64, i64, i64)>> = vec![None; states(i)];
        let mut from = vec![u8::MAX; states(i)];
        for count in 0..=a_in_pairs {
            for sum in -bounds[i - 1]..=bounds[i - 1] {
                for previous in 0..PAIRS.len() {
                    let Some(cost) = costs[index(i - 1, count, sum, previous)] else { continue };
                    for (kind, pair) in PAIRS.iter().enumerate() {
                        let count = count + count_a(*pair);
                        let sum = sum + offset(kind, i);
                        if count > a_in_pairs || sum.abs() > bounds[i] {
                            continue;
                        }
                        let before = PAIRS[previous];
                        let adjacent = usize::from(before.0 == pair.0) + usize::from(before.1 == pair.1);
                        let candidate =
                            (cost.0, cost.1 + adjacent as i64, cost.2 + count_a(*pair) as i64 * span(i) * span(i));
                        let slot = index(i, count, sum, kind);
                        if next[slot].is_none_or(|held| key(&candidate, i) < key(&held, i)) {
                            next[slot] = Some(candidate);
                            from[slot] = previous as u8;
                        }
                    }
                }
            }
        }
        costs = next;
        back.push(from);
    }

    // close the middle and pick the least cost
    let last = pairs - 1;
    let mut best: Option<(Cost, usize)> = None;
    for (kind, pair) in PAIRS.iter().enumerate() {
        let Some(cost) = costs[index(last, a_in_pairs, 0, kind)] else { continue };
        let closing = match centre {
            Some(middle) => usize::from(pair.0 == middle) + usize::from(middle == pair.1),
            None => usize::from(pair.0 == pair.1),
        };
        let (edge, adjacent, moment) = key(&(cost.0, cost.1 + closing as i64, cost.2), last);
        let cost = Cost { edge, adjacent, moment };
        if best.is_none_or(|(held, _)| cost < held) {
            best = Some((cost, kind));
        }
    }
    let (cost, mut kind) = best?;

    let mut order = vec![centre.unwrap_or(Member::A); n];
    let (mut count, mut sum) = (a_in_pairs, 0);
    for i in (0..pairs).rev() {
        let pair = PAIRS[kind];
        order[i] = pair.0;
        order[n - 1 - i] = pair.1;
        let previous = back[i][index(i, count, sum, kind)];
        count -= count_a(pair);
        sum -= offset(kind, i);
        kind = previous as usize;
    }
    Some((cost, order))
}

/// Two rows for even a and b: the lower row holds half of each device, and the upper row
/// is the lower one reversed, or for a = b the lower one with A and B exchanged, whichever
/// costs less. Both put the centroids together; the search runs over the lower row slot by
/// slot, keeping per count of A units, first and last member the order of least cost.
fn grid_rows(a: usize, b: usize) -> Vec<Vec<Member>> {
    let slots = (a + b) / 2;
    let half = a / 2;
    let span = |s: usize| (2 * s as i64 - (slots as i64 - 1)).abs();
    let index = |count: usize, first: Member, last: Member| (count * 2 + first.index()) * 2 + last.index();
    let members = [Member::A, Member::B];
    let mut weight = 0;
    let key = |cost: &(i64, i64), weight: i64| (cost.0, (slots as i64 * cost.1 - half as i64 * weight).abs());

    // (adjacent, moment so far) per state, and the member before
    let states = (half + 1) * 4;
    let mut costs: Vec<Option<(i64, i64)>> = vec![None; states];
    let mut back: Vec<Vec<u8>> = Vec::with_capacity(slots);
    for member in members {
        let count = usize::from(member == Member::A);
        if count <= half {
            costs[index(count, member, member)] = Some((0, count as i64 * span(0) * span(0)));
        }
    }
    back.push(vec![u8::MAX; states]);
    weight += span(0) * span(0);
    for s in 1..slots {
        weight += span(s) * span(s);
        let mut next: Vec<Option<(i64, i64)>> = vec![None; states];
        let mut from = vec![u8::MAX; states];
        for count in 0..=half {
            for first in members {
                for previous in members {
                    let Some(cost) = costs[index(count, first, previous)] else { continue };
                    for member in members {
                        let count = count + usize::from(member == Member::A);
                        if count > half {
                            continue;
                        }
                        let moment = if member == Member::A { span(s) * span(s) } else { 0 };
                        let candidate = (cost.0 + i64::from(member == previous), cost.1 + moment);
                        let slot = index(count, first, member);
                        if next[slot].is_none_or(|held| key(&candidate, weight) < key(&held, weight)) {
                            next[slot] = Some(candidate);
                            from[slot] = previous.index() as u8;
                        }
                    }
                }
            }
        }
        costs = next;
        back.push(from);
    }

    // choose the ends and the upper row
    let mut best: Option<(Cost, bool, Member, Member)> = None;
    for first in members {
        for last in members {
            let Some(cost) = costs[index(half, first, last)] else { continue };
            let ends_a = 2 * (usize::from(first == Member::A) + usize::from(last == Member::A));
            let reversed =
                Cost { edge: edge_mismatch(ends_a, 4, a, b), adjacent: cost.0, moment: key(&cost, weight).1 };
            let mut options = vec![(reversed, false)];
            if a == b {
                options.push((Cost { edge: edge_mismatch(2, 4, a, b), adjacent: cost.0, moment: 0 }, true));
            }
            for (cost, exchanged) in options {
                if best.is_none_or(|held| cost < held.0) {
                    best = Some((cost, exchanged, first, last));
                }
            }
        }
    }
    let (_, exchanged, first, mut last) = best.expect("a row of half of each device exists");

    let mut lower = vec![Member::A; slots];
    let mut count = half;
    for s in (0..slots).rev() {
        lower[s] = last;
        let previous = back[s][index(count, first, last)];
        count -= usize::from(last == Member::A);
        if s > 0 {
            last = members[previous as usize];
        }
    }
    let upper = if exchanged {
        lower.iter().map(|member| member.other()).collect()
    } else {
        lower.iter().rev().copied().collect()
    };
    vec![lower, upper]
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::prim::Block;

    fn pair(units_a: u32, units_b: u32, pattern: Pattern, sharing: Sharing) -> Result<CentroidPair, Error> {
        CentroidPair::new(DeviceKind::HvNmos, 2000, 450, 2, units_a, units_b, 1, pattern, sharing)
    }

    fn refused(result: Result<CentroidPair, Error>, parts: &[&str]) {
        let text = result.unwrap_err().to_string();
        for part in parts {
            assert!(text.contains(part), "{:?} not in: {}", part, text);
        }
    }

    /// Each gate over an Activ with the drain net beside it, or None for a dummy.
    pub(crate) fn gates(block: &Block, drains: [&str; 2]) -> Vec<(Rect, Rect, Option<String>)> {
        let rows: Vec<Rect> = block.cell.shapes.iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
        let mut found = Vec::new();
        for gate in block.cell.shapes.iter().filter(|s| s.layer == Layer::GatPoly) {
            let Some(activ) = rows.iter().find(|activ| gate.rect.y0 < activ.y0 && gate.rect.y1 > activ.y1) else {
                continue;
            };
            let window =
                Rect::new(gate.rect.x0 - Cnt_f - Cnt_a - V1_a, activ.y0, gate.rect.x1 + Cnt_f + Cnt_a + V1_a, activ.y1);
            let mut nets: Vec<String> = block
                .cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Metal1 && s.rect.overlaps(&window))
                .filter_map(|s| s.net.clone())
                .filter(|net| drains.contains(&net.as_str()))
                .collect();
            nets.dedup();
            assert!(nets.len() <= 1, "gate {:?} between drains {:?}", gate.rect, nets);
            found.push((gate.rect, *activ, nets.pop()));
        }
        found
    }

    /// Twice the summed gate centres and the gate count of one device.
    fn centre_sums(gates: &[(Rect, Rect, Option<String>)], net: &str) -> (i128, i128, i128) {
        gates.iter().filter(|(_, _, on)| on.as_deref() == Some(net)).fold(
            (0, 0, 0),
            |(x, y, count), (gate, activ, _)| {
                (x + (gate.x0 + gate.x1) as i128, y + (activ.y0 + activ.y1) as i128, count + 1)
            },
        )
    }

    /// Fingers of each device next to a dummy or a row end.
    pub(crate) fn end_fingers(gates: &[(Rect, Rect, Option<String>)], drains: [&str; 2]) -> [usize; 2] {
        let mut ends = [0, 0];
        let mut rows: Vec<Rect> = gates.iter().map(|(_, activ, _)| *activ).collect();
        rows.dedup();
        for activ in rows {
            let mut row: Vec<_> = gates.iter().filter(|(_, on, net)| *on == activ && net.is_some()).collect();
            row.sort_by_key(|(gate, _, _)| gate.x0);
            for (_, _, net) in [row[0], row[row.len() - 1]] {
                ends[drains.iter().position(|drain| Some(*drain) == net.as_deref()).unwrap()] += 1;
            }
        }
        ends
    }

    fn adjacent(order: &[Member]) -> i64 {
        order.windows(2).filter(|pair| pair[0] == pair[1]).count() as i64
    }

    #[test]
    fn finger_limits_follow_the_kit() {
        let with =
            |kind, width, length| CentroidPair::new(kind, width, length, 2, 2, 2, 1, Pattern::Line, Sharing::Source);
        refused(with(DeviceKind::HvNmos, 290, 450), &["finger_width = 290 nm", "Cnt.a + 2 Cnt.c"]);
        assert!(with(DeviceKind::HvNmos, 300, 450).is_ok());
        refused(with(DeviceKind::HvNmos, 10_010, 450), &["finger_width = 10010 nm", "largest"]);
        assert!(with(DeviceKind::HvNmos, 10_000, 450).is_ok());
        refused(with(DeviceKind::HvNmos, 305, 450), &["finger_width = 305 nm", "grid"]);
        refused(with(DeviceKind::HvNmos, 300, 440), &["length = 440 nm", "Gat.a3"]);
        refused(with(DeviceKind::HvPmos, 300, 390), &["length = 390 nm", "Gat.a4"]);
        assert!(with(DeviceKind::HvPmos, 300, 400).is_ok());
        refused(with(DeviceKind::HvNmos, 300, 10_010), &["length = 10010 nm", "longest"]);
        assert!(with(DeviceKind::HvNmos, 300, 10_000).is_ok());
        refused(with(DeviceKind::Rppd, 300, 450), &["device = rppd"]);
    }

    #[test]
    fn unit_and_dummy_limits() {
        let with = |unit_fingers, units_a, units_b, dummies| {
            CentroidPair::new(
                DeviceKind::HvNmos,
                300,
                450,
                unit_fingers,
                units_a,
                units_b,
                dummies,
                Pattern::Grid,
                Sharing::Source,
            )
        };
        for odd in [0, 1, 3] {
            refused(with(odd, 2, 2, 1), &[&format!("unit_fingers = {}", odd), "even"]);
        }
        assert!(with(2, 2, 2, 1).is_ok());
        refused(with(52, 2, 2, 1), &["units_a = 2", "104 fingers", "largest finger count"]);
        assert!(with(50, 2, 2, 1).is_ok());
        refused(with(2, 52, 2, 1), &["units_a = 52", "104 fingers"]);
        refused(with(2, 2, 52, 1), &["units_b = 52", "104 fingers"]);
        assert!(with(2, 50, 50, 1).is_ok());
        refused(with(2, 0, 2, 1), &["units_a = 0"]);
        refused(with(2, 2, 0, 1), &["units_b = 0"]);
        refused(with(2, 2, 2, 101), &["dummies = 101", "largest finger count"]);
        assert!(with(2, 2, 2, 100).is_ok());
        assert!(with(2, 2, 2, 0).is_ok());
    }

    #[test]
    fn counts_without_a_common_centroid_are_refused() {
        refused(pair(3, 5, Pattern::Line, Sharing::Source), &["units_a = 3", "units_b = 5", "odd"]);
        refused(pair(1, 1, Pattern::Line, Sharing::Source), &["units_a = 1", "units_b = 1"]);
        assert!(pair(3, 4, Pattern::Line, Sharing::Source).is_ok());
        assert!(pair(4, 3, Pattern::Line, Sharing::Source).is_ok());
        refused(pair(3, 4, Pattern::Grid, Sharing::Source), &["units_a = 3", "grid"]);
        refused(pair(4, 3, Pattern::Grid, Sharing::Source), &["units_b = 3", "grid"]);
        assert!(pair(4, 2, Pattern::Grid, Sharing::Source).is_ok());
    }

    #[test]
    fn orders_put_the_centroids_together() {
        for a in 1..=14 {
            for b in 1..=14 {
                if a % 2 == 0 || b % 2 == 0 {
                    let order = line_order(a, b);
                    let sum: usize = (0..a + b).filter(|&p| order[p] == Member::A).sum();
                    assert_eq!(2 * sum, a * (a + b - 1), "{}:{} {:?}", a, b, order);
                    assert_eq!(order.iter().filter(|m| **m == Member::A).count(), a);
                }
                if a % 2 == 0 && b % 2 == 0 {
                    let rows = grid_rows(a, b);
                    assert_eq!(rows.len(), 2);
                    let mut sums = [0usize; 2];
                    for row in &rows {
                        for (slot, member) in row.iter().enumerate() {
                            sums[member.index()] += slot;
                        }
                        assert_eq!(row.iter().filter(|m| **m == Member::A).count(), a / 2);
                    }
                    assert_eq!(sums[0] * b, sums[1] * a, "{}:{} {:?}", a, b, rows);
                }
            }
        }
    }

    #[test]
    fn line_search_is_least_on_ends_then_neighbours() {
        for n in 3..=12usize {
            for a in 1..n {
                let b = n - a;
                if a % 2 == 1 && b % 2 == 1 {
                    continue;
                }
                let mut least = None;
                for mask in 0u32..1 << n {
                    if mask.count_ones() as usize != a {
                        continue;
                    }
                    let order: Vec<Member> =
                        (0..n).map(|p| if mask >> p & 1 == 1 { Member::A } else { Member::B }).collect();
                    let sum: usize = (0..n).filter(|&p| order[p] == Member::A).sum();
                    if 2 * sum != a * (n - 1) {
                        continue;
                    }
                    let ends = usize::from(order[0] == Member::A) + usize::from(order[n - 1] == Member::A);
                    let cost = (edge_mismatch(ends, 2, a, b), adjacent(&order));
                    least = Some(least.map_or(cost, |held: (i64, i64)| held.min(cost)));
                }
                let order = line_order(a, b);
                let ends = usize::from(order[0] == Member::A) + usize::from(order[n - 1] == Member::A);
                assert_eq!(Some((edge_mismatch(ends, 2, a, b), adjacent(&order))), least, "{}:{} {:?}", a, b, order);
            }
        }
    }

    #[test]
    fn grid_search_is_least_on_ends_then_neighbours() {
        for a in (2..=8).step_by(2) {
            for b in (2..=8).step_by(2) {
                let slots = (a + b) / 2;
                let mut least: Option<(i64, i64)> = None;
                for mask in 0u32..1 << slots {
                    if mask.count_ones() as usize != a / 2 {
                        continue;
                    }
                    let lower: Vec<Member> =
                        (0..slots).map(|p| if mask >> p & 1 == 1 { Member::A } else { Member::B }).collect();
                    let ends = 2 * (usize::from(lower[0] == Member::A) + usize::from(lower[slots - 1] == Member::A));
                    let mut options = vec![edge_mismatch(ends, 4, a, b)];
                    if a == b {
                        options.push(edge_mismatch(2, 4, a, b));
                    }
                    for edge in options {
                        let cost = (edge, adjacent(&lower));
                        least = Some(least.map_or(cost, |held| held.min(cost)));
                    }
                }
                let rows = grid_rows(a, b);
                let ends: usize = rows
                    .iter()
                    .map(|row| usize::from(row[0] == Member::A) + usize::from(row[slots - 1] == Member::A))
                    .sum();
                assert_eq!(Some((edge_mismatch(ends, 4, a, b), adjacent(&rows[0]))), least, "{}:{} {:?}", a, b, rows);
                assert_eq!(adjacent(&rows[0]), adjacent(&rows[1]));
            }
        }
    }

    #[test]
    fn drawn_gates_share_one_centroid() {
        let cases = [
            (1, 2, Pattern::Line),
            (2, 2, Pattern::Line),
            (4, 4, Pattern::Line),
            (3, 4, Pattern::Line),
            (2, 6, Pattern::Line),
            (2, 2, Pattern::Grid),
            (4, 4, Pattern::Grid),
            (2, 8, Pattern::Grid),
            (6, 4, Pattern::Grid),
        ];
        for (a, b, pattern) in cases {
            for sharing in [Sharing::Source, Sharing::GateAndSource] {
                let block = pair(a, b, pattern, sharing).unwrap().build("probe");
                let found = gates(&block, ["DA", "DB"]);
                let (xa, ya, na) = centre_sums(&found, "DA");
                let (xb, yb, nb) = centre_sums(&found, "DB");
                assert_eq!((na, nb), (2 * a as i128, 2 * b as i128));
                assert_eq!(xa * nb, xb * na, "{}:{} {:?}", a, b, pattern);
                assert_eq!(ya * nb, yb * na, "{}:{} {:?}", a, b, pattern);
            }
        }
    }

    #[test]
    fn equal_devices_have_equal_end_fingers() {
        let cases =
            [(4, Pattern::Line), (6, Pattern::Line), (8, Pattern::Line), (2, Pattern::Grid), (4, Pattern::Grid)];
        for (units, pattern) in cases {
            let block = pair(units, units, pattern, Sharing::Source).unwrap().build("probe");
            let ends = end_fingers(&gates(&block, ["DA", "DB"]), ["DA", "DB"]);
            assert_eq!(ends[0], ends[1], "{} {:?}", units, pattern);
        }

        // two units each in one line only allow ABBA or BAAB
        let block = pair(2, 2, Pattern::Line, Sharing::Source).unwrap().build("probe");
        assert_eq!(end_fingers(&gates(&block, ["DA", "DB"]), ["DA", "DB"]).iter().sum::<usize>(), 2);
    }

    #[test]
    fn ratioed_devices_share_the_row_ends_by_unit_count() {
        // 2:8 in a grid: both reference units off the ends beats one at each end of a row
        let block = pair(2, 8, Pattern::Grid, Sharing::GateAndSource).unwrap().build("probe");
        assert_eq!(end_fingers(&gates(&block, ["DA", "DB"]), ["DA", "DB"]), [0, 4]);
        // 4:6 in a line: one end each
        let block = pair(4, 6, Pattern::Line, Sharing::GateAndSource).unwrap().build("probe");
        assert_eq!(end_fingers(&gates(&block, ["DA", "DB"]), ["DA", "DB"]), [1, 1]);
    }

    #[test]
    fn drawn_gate_width_equals_the_netlist() {
        for (a, b, pattern) in [(1, 2, Pattern::Line), (4, 4, Pattern::Grid), (2, 8, Pattern::Grid)] {
            let pair = CentroidPair::new(DeviceKind::HvPmos, 1500, 600, 4, a, b, 2, pattern, Sharing::Source).unwrap();
            let block = pair.build("probe");
            let found = gates(&block, ["DA", "DB"]);
            for (index, device) in block.subckt.devices.iter().take(2).enumerate() {
                let net = ["DA", "DB"][index];
                let drawn: Nm = found
                    .iter()
                    .filter(|(_, _, on)| on.as_deref() == Some(net))
                    .map(|(_, activ, _)| activ.height())
                    .sum();
                assert_eq!(drawn, device.width, "{}", device.name);
                assert_eq!(
                    device.fingers as usize,
                    found.iter().filter(|(_, _, on)| on.as_deref() == Some(net)).count()
                );
                assert_eq!(device.length, 600);
                assert!(found.iter().all(|(gate, _, _)| gate.width() == 600));
            }
            let dummies: Vec<_> = block.subckt.devices.iter().skip(2).collect();
            assert_eq!(dummies.len(), 2 * pair.rows().len());
            let drawn = found.iter().filter(|(_, _, on)| on.is_none()).count() as u32;
            assert_eq!(drawn, dummies.iter().map(|device| device.fingers).sum::<u32>());
            for device in dummies {
                assert_eq!(device.terminals, ["S", "S", "S", "B"]);
                assert_eq!(device.width, 3000);
            }
        }
    }

    #[test]
    fn dummy_gates_sit_on_the_source_strap() {
        let block = pair(2, 2, Pattern::Grid, Sharing::Source).unwrap().build("probe");
        let found = gates(&block, ["DA", "DB"]);
        let contacts: Vec<Rect> = block.cell.shapes.iter().filter(|s| s.layer == Layer::Cont).map(|s| s.rect).collect();
        for (gate, activ, _) in found.iter().filter(|(_, _, on)| on.is_none()) {
            let reach = gate.y0.min(activ.y0 + activ.y1 - gate.y1);
            assert!(reach < activ.y0, "{:?}", gate);
            let bar = block
                .cell
                .shapes
                .iter()
                .find(|s| s.layer == Layer::GatPoly && s.rect != *gate && s.rect.overlaps(gate))
                .unwrap_or_else(|| panic!("no bar joins the dummy at {:?}", gate));
            let contact = contacts.iter().find(|c| bar.rect.contains(c)).unwrap();
            let strap =
                block.cell.shapes.iter().find(|s| s.layer == Layer::Metal1 && s.rect.contains(contact)).unwrap();
            assert_eq!(strap.net.as_deref(), Some("S"));
            assert!(contact.y1 + Cnt_e <= activ.y0 || contact.y0 >= activ.y1 + Cnt_e);
        }
    }

    #[test]
    fn every_metal_shape_carries_a_port_net() {
        for sharing in [Sharing::Source, Sharing::GateAndSource] {
            for pattern in [Pattern::Line, Pattern::Grid] {
                let pair = pair(2, 4, pattern, sharing).unwrap();
                let block = pair.build("probe");
                for shape in block.cell.shapes.iter().filter(|s| s.layer.is_metal()) {
                    let net = shape.net.as_deref().unwrap_or_else(|| panic!("{:?} has no net", shape));
                    assert!(pair.ports().contains(&net), "{}", net);
                    let least = if shape.layer == Layer::Metal1 { M1_d } else { Mn_d };
                    assert!(shape.rect.area() >= least, "{:?}", shape);
                    if shape.layer != Layer::Metal1 {
                        assert!(shape.rect.width().min(shape.rect.height()) >= Mn_a, "{:?}", shape);
                    }
                }
                assert_eq!(block.cell.shapes.iter().any(|s| s.layer == Layer::Metal3), pattern == Pattern::Grid);
            }
        }
    }

    #[test]
    fn ports_are_listed_in_order() {
        let block = pair(2, 2, Pattern::Line, Sharing::Source).unwrap().build("probe");
        assert_eq!(block.subckt.ports, ["DA", "GA", "DB", "GB", "S", "B"]);
        let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["DA", "GA", "DB", "GB", "S"]);
        let terminals: Vec<_> = block.subckt.devices.iter().take(2).map(|d| d.terminals.join(" ")).collect();
        assert_eq!(terminals, ["DA GA S B", "DB GB S B"]);

        let block = pair(2, 2, Pattern::Grid, Sharing::GateAndSource).unwrap().build("probe");
        assert_eq!(block.subckt.ports, ["DA", "DB", "G", "S", "B"]);
        let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["DA", "DB", "G", "S"]);
        for pin in &block.pins {
            let under = block
                .cell
                .shapes
                .iter()
                .any(|s| s.layer == pin.layer && s.rect == pin.rect && s.net.as_deref() == Some(pin.name.as_str()));
            assert!(under, "pin {} is not on its own metal", pin.name);
        }
    }
}
