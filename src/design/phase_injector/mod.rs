pub mod sizing;
mod values;

pub use values::{Capacitor, Fingers, Resistor, Units, Values, Varactor};

use crate::design::passives;
use crate::netlist::{DeviceKind, Subckt};
use crate::prim::{CapArray, CentroidPair, Mirror, MosArray, Pattern, ResString, Sharing, Straps, VaractorArray};
use crate::Error;

pub const NAME: &str = "phase_injector";

/// Ports in the subcircuit's order; CTL is the output node vy.
pub const PORTS: [&str; 5] = ["VDD", "VSS", "RFIN", "INJ", "CTL"];

/// Nets between groups. Every other net belongs to one group and carries its prefix.
pub const NETS: [&str; 13] = ["vx", "m", "g1", "vb", "n2", "gl", "vbp", "tail", "vref", "d1", "g2", "g3", "nz"];

/// The envelope-driven phase injector as the primitives that make it up.
#[derive(Clone, Debug, PartialEq)]
pub struct Injector {
    pub input_cap: CapArray,
    pub isolation: ResString,
    pub reference: ResString,
    pub detector: CentroidPair,
    pub filter_cap: CapArray,
    pub filter_res: ResString,
    pub limit: CentroidPair,
    pub limit_feed: MosArray,
    pub bias_res: ResString,
    pub bias: Mirror,
    pub divider_top: ResString,
    pub divider_bottom: ResString,
    pub pair: CentroidPair,
    pub load: Mirror,
    pub pull_down: MosArray,
    pub pull_up: MosArray,
    pub coupling: CapArray,
    pub pull_up_bias: ResString,
    pub miller: CapArray,
    pub zero: ResString,
    pub feedback: ResString,
    pub feedback_cap: Option<CapArray>,
    pub ground_res: ResString,
    pub varactor: VaractorArray,
    pub bypass: CapArray,
}

type NetMap = Vec<(&'static str, &'static str)>;

fn resistor(group: &str, value: Resistor) -> Result<ResString, Error> {
    passives::resistor(value.ohms, value.width).map_err(|error| error.within(group))
}

fn capacitor(group: &str, value: Capacitor) -> Result<CapArray, Error> {
    passives::capacitor(value.farads).map_err(|error| error.within(group))
}

fn fingers(group: &str, kind: DeviceKind, value: Fingers) -> Result<MosArray, Error> {
    MosArray::new(kind, value.finger_width, value.length, value.fingers, Straps::SourceOnMetal1)
        .map_err(|error| error.within(group))
}

fn centroid(group: &str, kind: DeviceKind, value: Units) -> Result<CentroidPair, Error> {
    let [a, b] = value.units;
    CentroidPair::new(
        kind,
        value.finger_width,
        value.length,
        value.unit_fingers,
        a,
        b,
        value.dummies,
        Pattern::Line,
        Sharing::Source,
    )
    .map_err(|error| error.within(group))
}

fn mirror(group: &str, kind: DeviceKind, value: Units) -> Result<Mirror, Error> {
    let [reference, output] = value.units;
    Mirror::new(
        kind,
        value.finger_width,
        value.length,
        value.unit_fingers,
        reference,
        output,
        value.dummies,
        Pattern::Line,
    )
    .map_err(|error| error.within(group))
}

fn varactor(group: &str, value: Varactor) -> Result<VaractorArray, Error> {
    VaractorArray::new(value.finger_width, value.length, value.fingers, value.rows).map_err(|error| error.within(group))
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
        Ok(Injector {
            input_cap: capacitor("input_cap", values.input_cap)?,
            isolation: resistor("isolation", values.isolation)?,
            reference: resistor("reference", values.reference)?,
            detector: centroid("detector", HvPmos, values.detector)?,
            filter_cap: capacitor("filter_cap", values.filter_cap)?,
            filter_res: resistor("filter_res", values.filter_res)?,
            limit: centroid("limit", HvNmos, values.limit)?,
            limit_feed: fingers("limit_feed", HvPmos, values.limit_feed)?,
            bias_res: resistor("bias_res", values.bias_res)?,
            bias: mirror("bias", HvPmos, values.bias)?,
            divider_top: resistor("divider_top", values.divider_top)?,
            divider_bottom: resistor("divider_bottom", values.divider_bottom)?,
            pair: centroid("pair", HvPmos, values.pair)?,
            load: mirror("load", HvNmos, values.load)?,
            pull_down: fingers("pull_down", HvNmos, values.pull_down)?,
            pull_up: fingers("pull_up", HvPmos, values.pull_up)?,
            coupling: capacitor("coupling", values.coupling)?,
            pull_up_bias: resistor("pull_up_bias", values.pull_up_bias)?,
            miller: capacitor("miller", values.miller)?,
            zero: resistor("zero", values.zero)?,
            feedback: resistor("feedback", values.feedback)?,
            feedback_cap: values.feedback_cap.map(|value| capacitor("feedback_cap", value)).transpose()?,
            ground_res: resistor("ground_res", values.ground_res)?,
            varactor: varactor("varactor", values.varactor)?,
            bypass: capacitor("bypass", values.bypass)?,
        })
    }

    /// The present design point.
    pub fn reference() -> Result<Injector, Error> {
        Injector::new(&Values::reference())
    }

    /// Every group's subcircuit with the block nets of its ports, in netlist order.
    fn groups(&self) -> Vec<(&'static str, Subckt, NetMap)> {
        let mut groups = vec![
            ("input_cap", self.input_cap.build("input_cap").subckt, two("RFIN", "g1")),
            ("isolation", self.isolation.build("isolation").subckt, two("vb", "g1")),
            ("reference", self.reference.build("reference").subckt, two("vb", "VSS")),
            ("detector", self.detector.build("detector").subckt, pair(["vb", "vb"], ["vx", "g1"], "VDD", "VDD")),
            ("filter_cap", self.filter_cap.build("filter_cap").subckt, two("vx", "VSS")),
            ("filter_res", self.filter_res.build("filter_res").subckt, two("n2", "m")),
            ("limit", self.limit.build("limit").subckt, pair(["vx", "gl"], ["gl", "gl"], "n2", "VSS")),
            ("limit_feed", self.limit_feed.build("limit_feed").subckt, mos("gl", "vbp", "VDD", "VDD")),
            ("bias_res", self.bias_res.build("bias_res").subckt, two("vbp", "VSS")),
            ("bias", self.bias.build("bias").subckt, mirrored("vbp", "tail", "VDD", "VDD")),
            ("divider_top", self.divider_top.build("divider_top").subckt, two("VDD", "vref")),
            ("divider_bottom", self.divider_bottom.build("divider_bottom").subckt, two("vref", "VSS")),
            ("pair", self.pair.build("pair").subckt, pair(["d1", "m"], ["g2", "vref"], "tail", "VDD")),
            ("load", self.load.build("load").subckt, mirrored("d1", "g2", "VSS", "VSS")),
            ("pull_down", self.pull_down.build("pull_down").subckt, mos("CTL", "g2", "VSS", "VSS")),
            ("pull_up", self.pull_up.build("pull_up").subckt, mos("CTL", "g3", "VDD", "VDD")),
            ("coupling", self.coupling.build("coupling").subckt, two("g2", "g3")),
            ("pull_up_bias", self.pull_up_bias.build("pull_up_bias").subckt, two("vbp", "g3")),
            ("miller", self.miller.build("miller").subckt, two("g2", "nz")),
            ("zero", self.zero.build("zero").subckt, two("nz", "CTL")),
            ("feedback", self.feedback.build("feedback").subckt, two("CTL", "m")),
        ];
        if let Some(cap) = &self.feedback_cap {
            groups.push(("feedback_cap", cap.build("feedback_cap").subckt, two("CTL", "m")));
        }
        groups.extend([
            ("ground_res", self.ground_res.build("ground_res").subckt, two("m", "VSS")),
            ("varactor", self.varactor.build("varactor").subckt, vec![("G", "INJ"), ("W", "CTL")]),
            ("bypass", self.bypass.build("bypass").subckt, two("CTL", "VSS")),
        ]);
        groups
    }

    /// The flat subcircuit of kit devices, each group's devices and internal nets under the
    /// group's name.
    pub fn subckt(&self) -> Result<Subckt, Error> {
        let mut subckt = Subckt::new(NAME, &PORTS);
        for (group, part, nets) in self.groups() {
            subckt.place(&part, group, &nets)?;
        }
        Ok(subckt)
    }
}

#[cfg(test)]
mod tests;
