use std::path::Path;

use serde::Deserialize;

use crate::geom::Nm;
use crate::netlist::DeviceKind;
use crate::prim::{
    in_ring, Block, CapArray, CentroidPair, Connection, Mirror, MosArray, Pattern, ResString, RingKind, Sharing,
    Straps, VaractorArray,
};
use crate::tech::Kit;
use crate::Error;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    kit: String,
    #[serde(default)]
    mos_array: Vec<MosCase>,
    #[serde(default)]
    centroid_pair: Vec<PairCase>,
    #[serde(default)]
    mirror: Vec<MirrorCase>,
    #[serde(default)]
    res_string: Vec<ResCase>,
    #[serde(default)]
    cap_array: Vec<CapCase>,
    #[serde(default)]
    varactor_array: Vec<VaractorCase>,
}

/// A built case, and whether flows/pcell_twins.py draws a kit PCell twin of it.
#[derive(Clone, Debug)]
pub struct Built {
    pub block: Block,
    pub twin: bool,
}

fn mos_kind(device: &str) -> Result<DeviceKind, Error> {
    DeviceKind::by_model(device)
        .ok_or_else(|| Error::parameter("device", device, "not an hv MOS of the kit (sg13_hv_nmos, sg13_hv_pmos)"))
}

fn ring_for(kind: DeviceKind) -> RingKind {
    if kind == DeviceKind::HvPmos {
        RingKind::Nwell
    } else {
        RingKind::Substrate
    }
}

fn pattern(text: Option<&str>) -> Result<Pattern, Error> {
    match text {
        None | Some("line") => Ok(Pattern::Line),
        Some("grid") => Ok(Pattern::Grid),
        Some(other) => Err(Error::parameter("pattern", other, "must be line or grid")),
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MosCase {
    name: String,
    device: String,
    finger_width: Nm,
    length: Nm,
    fingers: u32,
    straps: Option<String>,
}

impl MosCase {
    fn build(&self) -> Result<Block, Error> {
        let kind = mos_kind(&self.device)?;
        let straps = match self.straps.as_deref() {
            None | Some("source_metal1") => Straps::SourceOnMetal1,
            Some("drain_metal1") => Straps::DrainOnMetal1,
            Some(other) => return Err(Error::parameter("straps", other, "must be source_metal1 or drain_metal1")),
        };
        let array = MosArray::new(kind, self.finger_width, self.length, self.fingers, straps)?;
        in_ring(array.build(&self.name), ring_for(kind), "B")
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PairCase {
    name: String,
    device: String,
    finger_width: Nm,
    length: Nm,
    unit_fingers: u32,
    units_a: u32,
    units_b: u32,
    dummies: u32,
    pattern: Option<String>,
    shared: Option<String>,
}

impl PairCase {
    fn build(&self) -> Result<Block, Error> {
        let kind = mos_kind(&self.device)?;
        let sharing = match self.shared.as_deref() {
            None | Some("source") => Sharing::Source,
            Some("gate_source") => Sharing::GateAndSource,
            Some(other) => return Err(Error::parameter("shared", other, "must be source or gate_source")),
        };
        let pair = CentroidPair::new(
            kind,
            self.finger_width,
            self.length,
            self.unit_fingers,
            self.units_a,
            self.units_b,
            self.dummies,
            pattern(self.pattern.as_deref())?,
            sharing,
        )?;
        in_ring(pair.build(&self.name), ring_for(kind), "B")
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MirrorCase {
    name: String,
    device: String,
    finger_width: Nm,
    length: Nm,
    unit_fingers: u32,
    reference_units: u32,
    output_units: u32,
    dummies: u32,
    pattern: Option<String>,
}

impl MirrorCase {
    fn build(&self) -> Result<Block, Error> {
        let kind = mos_kind(&self.device)?;
        let mirror = Mirror::new(
            kind,
            self.finger_width,
            self.length,
            self.unit_fingers,
            self.reference_units,
            self.output_units,
            self.dummies,
            pattern(self.pattern.as_deref())?,
        )?;
        in_ring(mirror.build(&self.name), ring_for(kind), "B")
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResCase {
    name: String,
    width: Nm,
    length: Nm,
    segments: u32,
    connection: Option<String>,
}

impl ResCase {
    fn build(&self) -> Result<Block, Error> {
        let connection = match self.connection.as_deref() {
            None | Some("series") => Connection::Series,
            Some("parallel") => Connection::Parallel,
            Some(other) => return Err(Error::parameter("connection", other, "must be series or parallel")),
        };
        let string = ResString::new(self.width, self.length, self.segments, connection)?;
        in_ring(string.build(&self.name), RingKind::Substrate, "B")
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CapCase {
    name: String,
    unit_width: Nm,
    unit_length: Nm,
    rows: u32,
    columns: u32,
}

impl CapCase {
    fn build(&self) -> Result<Block, Error> {
        let array = CapArray::new(self.unit_width, self.unit_length, self.rows, self.columns)?;
        in_ring(array.build(&self.name), RingKind::Substrate, "B")
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct VaractorCase {
    name: String,
    finger_width: Nm,
    length: Nm,
    fingers: u32,
    rows: u32,
}

impl VaractorCase {
    fn build(&self) -> Result<Block, Error> {
        // the array carries its own n-well ring on the well net
        Ok(VaractorArray::new(self.finger_width, self.length, self.fingers, self.rows)?.build(&self.name))
    }
}

/// Reads a case file and builds every case, each inside its guard ring. The first bad case
/// stops the build with its name in the error.
pub fn build_file(path: &Path) -> Result<Vec<Built>, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::Input(format!("cannot read {}: {}", path.display(), error)))?;
    build_text(&text).map_err(|error| error.within(&path.display().to_string()))
}

pub fn build_text(text: &str) -> Result<Vec<Built>, Error> {
    let file: CaseFile = toml::from_str(text).map_err(|error| Error::Input(error.to_string()))?;
    Kit::by_name(&file.kit)?;

    type Builder<'a> = Box<dyn Fn() -> Result<Block, Error> + 'a>;
    let mut cases: Vec<(&str, bool, Builder)> = Vec::new();
    cases.extend(file.mos_array.iter().map(|case| (case.name.as_str(), true, Box::new(|| case.build()) as Builder)));
    cases.extend(
        file.centroid_pair.iter().map(|case| (case.name.as_str(), false, Box::new(|| case.build()) as Builder)),
    );
    cases.extend(file.mirror.iter().map(|case| (case.name.as_str(), false, Box::new(|| case.build()) as Builder)));
    cases.extend(file.res_string.iter().map(|case| (case.name.as_str(), true, Box::new(|| case.build()) as Builder)));
    cases.extend(file.cap_array.iter().map(|case| (case.name.as_str(), true, Box::new(|| case.build()) as Builder)));
    cases.extend(
        file.varactor_array.iter().map(|case| (case.name.as_str(), true, Box::new(|| case.build()) as Builder)),
    );

    let mut names = std::collections::HashSet::new();
    let mut blocks = Vec::new();
    for (name, twin, build) in cases {
        if !names.insert(name) {
            return Err(Error::parameter("name", name, "two cases carry this name"));
        }
        let block = build().map_err(|error| error.within(name))?;
        blocks.push(Built { block, twin });
    }
    if blocks.is_empty() {
        return Err(Error::Input("the case file lists no case".to_string()));
    }
    Ok(blocks)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
kit = "ihp-sg13g2"
[[mos_array]]
name = "probe"
device = "sg13_hv_nmos"
finger_width = 300
length = 450
fingers = 1
"#;

    #[test]
    fn builds_a_case_inside_its_ring() {
        let blocks = build_text(GOOD).unwrap();
        assert_eq!(blocks.len(), 1);
        let names: Vec<_> = blocks[0].block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["D", "G", "S", "B"]);
        assert_eq!(blocks[0].block.cell.bbox().unwrap().x0, 0);
        assert!(blocks[0].twin);
    }

    #[test]
    fn unknown_kit_is_refused() {
        let error = build_text(&GOOD.replace("ihp-sg13g2", "nokit")).unwrap_err();
        assert_eq!(error.to_string(), "kit = nokit: irolay draws only for the ihp-sg13g2 kit");
    }

    #[test]
    fn bad_case_names_itself() {
        let error = build_text(&GOOD.replace("fingers = 1", "fingers = 0")).unwrap_err();
        assert!(error.to_string().starts_with("probe.fingers = 0"), "{}", error);
        let error = build_text(&GOOD.replace("sg13_hv_nmos", "sg13_lv_nmos")).unwrap_err();
        assert!(error.to_string().starts_with("probe.device = sg13_lv_nmos"), "{}", error);
    }

    #[test]
    fn garbled_file_is_refused() {
        assert!(build_text("kit = ").is_err());
        assert!(build_text(&GOOD.replace("length", "lenght")).is_err());
        assert!(build_text("kit = \"ihp-sg13g2\"\n").is_err());
        assert!(build_text(&format!("{}{}", GOOD, GOOD.replace("kit = \"ihp-sg13g2\"", ""))).is_err());
    }

    #[test]
    fn every_table_names_its_bad_case() {
        let cases = [
            ("[[res_string]]\nname = \"r\"\nwidth = 495\nlength = 500\nsegments = 1\n", "r.width = 495 nm"),
            (
                "[[res_string]]\nname = \"r\"\nwidth = 500\nlength = 500\nsegments = 1\nconnection = \"star\"\n",
                "r.connection = star",
            ),
            (
                "[[cap_array]]\nname = \"c\"\nunit_width = 7000\nunit_length = 7000\nrows = 0\ncolumns = 1\n",
                "c.rows = 0",
            ),
            (
                "[[varactor_array]]\nname = \"v\"\nfinger_width = 2500\nlength = 1000\nfingers = 4\nrows = 0\n",
                "v.rows = 0",
            ),
            (
                "[[centroid_pair]]\nname = \"p\"\ndevice = \"sg13_hv_nmos\"\nfinger_width = 300\nlength = 450\n\
                 unit_fingers = 2\nunits_a = 2\nunits_b = 2\ndummies = 1\npattern = \"ring\"\n",
                "p.pattern = ring",
            ),
            (
                "[[mirror]]\nname = \"m\"\ndevice = \"sg13_lv_nmos\"\nfinger_width = 300\nlength = 450\n\
                 unit_fingers = 2\nreference_units = 1\noutput_units = 2\ndummies = 1\n",
                "m.device = sg13_lv_nmos",
            ),
        ];
        for (table, expected) in cases {
            let text = format!("kit = \"ihp-sg13g2\"\n{}", table);
            let error = build_text(&text).unwrap_err().to_string();
            assert!(error.starts_with(expected), "{}", error);
        }
    }

    #[test]
    fn only_kinds_with_a_kit_pcell_have_twins() {
        let text = "kit = \"ihp-sg13g2\"\n\
                    [[mirror]]\nname = \"m\"\ndevice = \"sg13_hv_nmos\"\nfinger_width = 300\nlength = 450\n\
                    unit_fingers = 2\nreference_units = 1\noutput_units = 2\ndummies = 1\n\
                    [[varactor_array]]\nname = \"v\"\nfinger_width = 2500\nlength = 1000\nfingers = 4\nrows = 1\n";
        let built = build_text(text).unwrap();
        let twins: Vec<_> = built.iter().map(|one| (one.block.cell.name.as_str(), one.twin)).collect();
        assert_eq!(twins, [("m", false), ("v", true)]);
    }
}
