mod setup;
pub mod sizing;
mod values;

pub use setup::bench_setup;
pub use values::{Capacitor, Fingers, Resistor, Units, Values, Varactor};

use crate::design::passives::{self, string_resistance};
use crate::netlist::{DeviceKind, Subckt};
use crate::prim::{
    Block, CapArray, CentroidPair, Member, Mirror, MosArray, Pattern, ResString, RingKind, Sharing, Straps,
    VaractorArray,
};
use crate::Error;

pub const NAME: &str = "phase_injector";

/// Ports in the subcircuit's order; CTL is the output node vy.
pub const PORTS: [&str; 5] = ["VDD", "VSS", "RFIN", "INJ", "CTL"];

/// Nets between groups and what they carry. Every other net belongs to one group and carries
/// its name as a prefix.
pub const NETS: [(&str, &str); 13] = [
    ("vx", "detector output, M1's drain, across CF"),
    ("m", "summing node of the shaper"),
    ("g1", "detector gate"),
    ("vb", "gate and drain of Mb, the detector's bias reference"),
    ("n2", "Ml's source, between the limiter and RF"),
    ("gl", "gate of Ml and Mlr"),
    ("vbp", "bias line, the gate of Mr, Mt and Mlp and one end of Rb3"),
    ("tail", "source of Mp1 and Mp2, fed by Mt"),
    ("vref", "V_ref from Rv1 and Rv2, the gate of Mp2"),
    ("d1", "drain of Mp1 and of the load diode Mn1"),
    ("g2", "gain stage output, the gate of M2"),
    ("g3", "M3's gate"),
    ("nz", "between Cc and Rz"),
];

/// One primitive of the injector.
#[derive(Clone, Debug, PartialEq)]
pub enum Part {
    Mos(MosArray),
    Pair(CentroidPair),
    Mirror(Mirror),
    Resistor(ResString),
    Capacitor(CapArray),
    Varactor(VaractorArray),
}

impl Part {
    pub fn build(&self, name: &str) -> Block {
        match self {
            Part::Mos(part) => part.build(name),
            Part::Pair(part) => part.build(name),
            Part::Mirror(part) => part.build(name),
            Part::Resistor(part) => part.build(name),
            Part::Capacitor(part) => part.build(name),
            Part::Varactor(part) => part.build(name),
        }
    }

    /// The ring the part needs around it; the varactor array carries its own.
    pub fn ring(&self) -> Option<RingKind> {
        let kind = match self {
            Part::Mos(part) => part.kind(),
            Part::Pair(part) => part.kind(),
            Part::Mirror(part) => part.pair().kind(),
            Part::Resistor(_) | Part::Capacitor(_) => return Some(RingKind::Substrate),
            Part::Varactor(_) => return None,
        };
        Some(match kind {
            DeviceKind::HvPmos => RingKind::Nwell,
            _ => RingKind::Substrate,
        })
    }

    pub fn primitive(&self) -> &'static str {
        match self {
            Part::Mos(_) => "MosArray",
            Part::Pair(_) => "CentroidPair",
            Part::Mirror(_) => "Mirror",
            Part::Resistor(_) => "ResString",
            Part::Capacitor(_) => "CapArray",
            Part::Varactor(_) => "VaractorArray",
        }
    }
}

type NetMap = Vec<(&'static str, &'static str)>;

/// A primitive of the block: its name, its devices under their schematic names with their
/// roles (a pair or mirror A or the reference first), and the block nets of its ports.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: &'static str,
    pub devices: Vec<(&'static str, &'static str)>,
    pub part: Part,
    pub nets: NetMap,
}

impl Group {
    fn net(&self, port: &str) -> &'static str {
        self.nets.iter().find(|(from, _)| *from == port).map(|(_, to)| *to).unwrap_or("?")
    }

    /// The part's device names and the schematic names they take in the block.
    fn names(&self, part: &Subckt) -> Vec<(String, &'static str)> {
        match (&self.part, self.devices.as_slice()) {
            (Part::Pair(_) | Part::Mirror(_), [a, b]) => vec![("MA".to_string(), a.0), ("MB".to_string(), b.0)],
            (_, [only]) if part.devices.len() == 1 => vec![(part.devices[0].name.clone(), only.0)],
            _ => Vec::new(),
        }
    }

    /// The nets of each device, d g s for a MOS device, the two ends of a passive and g and
    /// well for the varactor.
    fn device_nets(&self) -> Vec<String> {
        let net = |port| self.net(port);
        match &self.part {
            Part::Mos(_) => vec![format!("{} {} {}", net("D"), net("G"), net("S"))],
            Part::Pair(_) => vec![
                format!("{} {} {}", net("DA"), net("GA"), net("S")),
                format!("{} {} {}", net("DB"), net("GB"), net("S")),
            ],
            Part::Mirror(_) => vec![
                format!("{} {} {}", net("IN"), net("IN"), net("S")),
                format!("{} {} {}", net("OUT"), net("IN"), net("S")),
            ],
            Part::Resistor(_) | Part::Capacitor(_) => vec![format!("{} {}", net("PLUS"), net("MINUS"))],
            Part::Varactor(_) => vec![format!("{} {}", net("G"), net("W"))],
        }
    }

    /// Each device's drawn value.
    fn device_values(&self) -> Vec<String> {
        let um = |nm: i64| nm as f64 / 1000.0;
        let mos = |width: i64, length: i64, fingers: u32| {
            format!("{} um / {} um, {} finger{}", um(width), um(length), fingers, if fingers == 1 { "" } else { "s" })
        };
        match &self.part {
            Part::Mos(part) => vec![mos(part.width(), part.length(), part.fingers())],
            Part::Pair(part) => pair_values(part, &mos),
            Part::Mirror(part) => pair_values(part.pair(), &mos),
            Part::Resistor(part) => {
                vec![format!("{} (w {} um)", significant(string_resistance(part), "ohm", "kohm"), um(part.width()))]
            }
            Part::Capacitor(part) => vec![significant(part.capacitance(), "fF", "pF")],
            Part::Varactor(part) => {
                let row = part.row();
                vec![format!("{} rows of {}", part.rows(), mos(row.width(), row.length(), row.fingers()))]
            }
        }
    }
}

fn pair_values(pair: &CentroidPair, mos: &dyn Fn(i64, i64, u32) -> String) -> Vec<String> {
    [Member::A, Member::B].iter().map(|member| mos(pair.width(*member), pair.length(), pair.fingers(*member))).collect()
}

/// A value to three significant digits in the larger of two units.
fn significant(value: f64, small: &str, large: &str) -> String {
    let (value, unit) = if value >= 999.5 { (value / 1000.0, large) } else { (value, small) };
    let decimals = if value >= 99.95 {
        0
    } else if value >= 9.995 {
        1
    } else {
        2
    };
    format!("{:.*} {}", decimals, value, unit)
}

/// The envelope-driven phase injector as the primitives that make it up, in netlist order.
#[derive(Clone, Debug, PartialEq)]
pub struct Injector {
    pub groups: Vec<Group>,
}

fn resistor(value: Resistor) -> Result<Part, Error> {
    Ok(Part::Resistor(passives::resistor(value.ohms, value.width)?))
}

fn capacitor(value: Capacitor) -> Result<Part, Error> {
    Ok(Part::Capacitor(passives::capacitor(value.farads)?))
}

fn fingers(kind: DeviceKind, value: Fingers) -> Result<Part, Error> {
    Ok(Part::Mos(MosArray::new(kind, value.finger_width, value.length, value.fingers, Straps::SourceOnMetal1)?))
}

fn centroid(kind: DeviceKind, value: Units) -> Result<Part, Error> {
    let [a, b] = value.units;
    Ok(Part::Pair(CentroidPair::new(
        kind,
        value.finger_width,
        value.length,
        value.unit_fingers,
        a,
        b,
        value.dummies,
        Pattern::Line,
        Sharing::Source,
    )?))
}

fn mirror(kind: DeviceKind, value: Units) -> Result<Part, Error> {
    let [reference, output] = value.units;
    Ok(Part::Mirror(Mirror::new(
        kind,
        value.finger_width,
        value.length,
        value.unit_fingers,
        reference,
        output,
        value.dummies,
        Pattern::Line,
    )?))
}

fn varactor(value: Varactor) -> Result<Part, Error> {
    Ok(Part::Varactor(VaractorArray::new(value.finger_width, value.length, value.fingers, value.rows)?))
}

fn two(plus: &'static str, minus: &'static str) -> NetMap {
    vec![("PLUS", plus), ("MINUS", minus), ("B", "VSS")]
}

fn mos(drain: &'static str, gate: &'static str, source: &'static str, bulk: &'static str) -> NetMap {
    vec![("D", drain), ("G", gate), ("S", source), ("B", bulk)]
}

fn pair(a: [&'static str; 2], b: [&'static str; 2], source: &'static str, bulk: &'static str) -> NetMap {
    vec![("DA", a[0]), ("GA", a[1]), ("DB", b[0]), ("GB", b[1]), ("S", source), ("B", bulk)]
}

fn mirrored(input: &'static str, output: &'static str, source: &'static str, bulk: &'static str) -> NetMap {
    vec![("IN", input), ("OUT", output), ("S", source), ("B", bulk)]
}

impl Injector {
    pub fn new(values: &Values) -> Result<Injector, Error> {
        use DeviceKind::{HvNmos, HvPmos};
        let group = |name: &'static str, devices: &[(&'static str, &'static str)], part: Result<Part, Error>, nets| {
            Ok(Group { name, devices: devices.to_vec(), part: part.map_err(|error| error.within(name))?, nets })
        };
        let groups = vec![
            group("Cin", &[("Cin", "couples RFIN onto g1")], capacitor(values.cin), two("RFIN", "g1"))?,
            group(
                "Riso",
                &[("Riso", "brings Mb's gate voltage to g1 and keeps the carrier off vb")],
                resistor(values.riso),
                two("vb", "g1"),
            )?,
            group("Rref", &[("Rref", "sets the current of Mb")], resistor(values.rref), two("vb", "VSS"))?,
            group(
                "Mb_M1",
                &[("Mb", "diode that biases M1 near class B"), ("M1", "common-source envelope detector")],
                centroid(HvPmos, values.mb_m1),
                pair(["vb", "vb"], ["vx", "g1"], "VDD", "VDD"),
            )?,
            group("CF", &[("CF", "detector filter capacitor")], capacitor(values.cf), two("vx", "VSS"))?,
            group("RF", &[("RF", "detector filter resistor into m")], resistor(values.rf), two("n2", "m"))?,
            group(
                "Ml_Mlr",
                &[
                    ("Ml", "limiter: passes M1's current from vx to n2, at most 10 times that of Mlr"),
                    ("Mlr", "diode reference of Ml"),
                ],
                centroid(HvNmos, values.ml_mlr),
                pair(["vx", "gl"], ["gl", "gl"], "n2", "VSS"),
            )?,
            group(
                "Mlp",
                &[("Mlp", "feeds Mlr from the bias line")],
                fingers(HvPmos, values.mlp),
                mos("gl", "vbp", "VDD", "VDD"),
            )?,
            group("Rbias", &[("Rbias", "sets the shaper's bias current")], resistor(values.rbias), two("vbp", "VSS"))?,
            group(
                "Mr_Mt",
                &[("Mr", "diode of the bias line"), ("Mt", "tail current of Mp1 and Mp2")],
                mirror(HvPmos, values.mr_mt),
                mirrored("vbp", "tail", "VDD", "VDD"),
            )?,
            group("Rv1", &[("Rv1", "upper leg of the V_ref divider")], resistor(values.rv1), two("VDD", "vref"))?,
            group("Rv2", &[("Rv2", "lower leg of the V_ref divider")], resistor(values.rv2), two("vref", "VSS"))?,
            group(
                "Mp1_Mp2",
                &[("Mp1", "input device on m"), ("Mp2", "input device on V_ref")],
                centroid(HvPmos, values.mp1_mp2),
                pair(["d1", "m"], ["g2", "vref"], "tail", "VDD"),
            )?,
            group(
                "Mn1_Mn2",
                &[("Mn1", "diode of the mirror load"), ("Mn2", "output of the mirror load")],
                mirror(HvNmos, values.mn1_mn2),
                mirrored("d1", "g2", "VSS", "VSS"),
            )?,
            group("M2", &[("M2", "pull-down of vy")], fingers(HvNmos, values.m2), mos("CTL", "g2", "VSS", "VSS"))?,
            group("M3", &[("M3", "pull-up of vy")], fingers(HvPmos, values.m3), mos("CTL", "g3", "VDD", "VDD"))?,
            group("Cac", &[("Cac", "couples g2 onto M3's gate")], capacitor(values.cac), two("g2", "g3"))?,
            group("Rb3", &[("Rb3", "biases M3's gate from the bias line")], resistor(values.rb3), two("vbp", "g3"))?,
            group("Cc", &[("Cc", "Miller compensation from g2")], capacitor(values.cc), two("g2", "nz"))?,
            group("Rz", &[("Rz", "nulling resistor in series with Cc")], resistor(values.rz), two("nz", "CTL"))?,
            group("RT", &[("RT", "transimpedance feedback from vy to m")], resistor(values.rt), two("CTL", "m"))?,
            group("Rq", &[("Rq", "from m to VSS, sets vy_q with RT by ratio")], resistor(values.rq), two("m", "VSS"))?,
            group(
                "CV",
                &[("CV", "varactor, gate on INJ, source, drain and well on vy")],
                varactor(values.cv),
                vec![("G", "INJ"), ("W", "CTL")],
            )?,
            group("Cbyp", &[("Cbyp", "RF ground of vy")], capacitor(values.cbyp), two("CTL", "VSS"))?,
        ];
        Ok(Injector { groups })
    }

    /// The present design point.
    pub fn reference() -> Result<Injector, Error> {
        Injector::new(&Values::reference())
    }

    pub fn group(&self, name: &str) -> Result<&Group, Error> {
        self.groups
            .iter()
            .find(|group| group.name == name)
            .ok_or_else(|| Error::Input(format!("the injector has no group {}", name)))
    }

    /// Drawn resistance in ohms of a resistor group at the typical corner.
    pub fn resistance(&self, name: &str) -> Result<f64, Error> {
        match &self.group(name)?.part {
            Part::Resistor(string) => Ok(string_resistance(string)),
            other => Err(Error::Input(format!("{} is a {}, not a resistor", name, other.primitive()))),
        }
    }

    /// Drawn capacitance in farads of a capacitor group at the typical corner.
    pub fn capacitance(&self, name: &str) -> Result<f64, Error> {
        match &self.group(name)?.part {
            Part::Capacitor(array) => Ok(array.capacitance() * 1e-15),
            other => Err(Error::Input(format!("{} is a {}, not a capacitor", name, other.primitive()))),
        }
    }

    /// The flat subcircuit of kit devices. Named devices keep their schematic names; a string's
    /// segments, the varactor's rows, dummies and internal nets carry their group's name.
    pub fn subckt(&self) -> Result<Subckt, Error> {
        let mut subckt = Subckt::new(NAME, &PORTS);
        for group in &self.groups {
            let part = group.part.build(group.name).subckt;
            let names = group.names(&part);
            let names: Vec<(&str, &str)> = names.iter().map(|(from, to)| (from.as_str(), *to)).collect();
            subckt.place(&part, group.name, &names, &group.nets)?;
        }
        Ok(subckt)
    }

    /// Every device as a Markdown table: name, primitive, nets, drawn value and role.
    pub fn device_table(&self) -> String {
        let mut lines =
            vec!["| Device | Primitive | Nets | Value | Role |".to_string(), "|---|---|---|---|---|".to_string()];
        for group in &self.groups {
            let primitive = match group.devices.len() {
                1 => group.part.primitive().to_string(),
                _ => format!("{} {}", group.part.primitive(), group.name),
            };
            let nets = group.device_nets();
            let values = group.device_values();
            for (k, (device, role)) in group.devices.iter().enumerate() {
                lines.push(format!("| {} | {} | {} | {} | {} |", device, primitive, nets[k], values[k], role));
            }
        }
        lines.join("\n") + "\n"
    }

    /// The nets between groups as a Markdown table.
    pub fn net_table() -> String {
        let mut lines = vec!["| Net | Carries |".to_string(), "|---|---|".to_string()];
        lines.extend(NETS.iter().map(|(net, meaning)| format!("| {} | {} |", net, meaning)));
        lines.join("\n") + "\n"
    }
}

#[cfg(test)]
mod tests;
