use std::path::Path;

use serde::Deserialize;

use crate::geom::Nm;
use crate::netlist::DeviceKind;
use crate::prim::{in_ring, Block, MosArray, RingKind, Straps};
use crate::tech::Kit;
use crate::Error;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    kit: String,
    #[serde(default)]
    mos_array: Vec<MosCase>,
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
        let kind = DeviceKind::by_model(&self.device).ok_or_else(|| {
            Error::parameter("device", &self.device, "not an hv MOS of the kit (sg13_hv_nmos, sg13_hv_pmos)")
        })?;
        let straps = match self.straps.as_deref() {
            None | Some("source_metal1") => Straps::SourceOnMetal1,
            Some("drain_metal1") => Straps::DrainOnMetal1,
            Some(other) => return Err(Error::parameter("straps", other, "must be source_metal1 or drain_metal1")),
        };
        let array = MosArray::new(kind, self.finger_width, self.length, self.fingers, straps)?;
        let ring = match kind {
            DeviceKind::HvNmos => RingKind::Substrate,
            DeviceKind::HvPmos => RingKind::Nwell,
        };
        in_ring(array.build(&self.name), ring, "B")
    }
}

/// Reads a case file and builds every case, each inside its guard ring. The first bad case
/// stops the build with its name in the error.
pub fn build_file(path: &Path) -> Result<Vec<Block>, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::Input(format!("cannot read {}: {}", path.display(), error)))?;
    build_text(&text).map_err(|error| error.within(&path.display().to_string()))
}

pub fn build_text(text: &str) -> Result<Vec<Block>, Error> {
    let file: CaseFile = toml::from_str(text).map_err(|error| Error::Input(error.to_string()))?;
    Kit::by_name(&file.kit)?;
    let mut names = std::collections::HashSet::new();
    let mut blocks = Vec::new();
    for case in &file.mos_array {
        if !names.insert(case.name.clone()) {
            return Err(Error::parameter("name", &case.name, "two cases carry this name"));
        }
        blocks.push(case.build().map_err(|error| error.within(&case.name))?);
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
        let names: Vec<_> = blocks[0].pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["D", "G", "S", "B"]);
        assert_eq!(blocks[0].cell.bbox().unwrap().x0, 0);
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
}
