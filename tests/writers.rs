use std::path::PathBuf;

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefLibrary, LefShape};
use rust_decimal::Decimal;

use irolay::export::{cdl, gds, lef, spice};
use irolay::netlist::Subckt;
use irolay::tech::sg13g2::{Layer, Purpose};

fn case(name: &str) -> irolay::prim::Block {
    let blocks = irolay::cases::build_file(&PathBuf::from("tests/cases/primitives.toml")).unwrap();
    blocks.into_iter().map(|built| built.block).find(|block| block.cell.name == name).unwrap()
}

#[test]
fn gds_reads_back_with_every_shape_and_label() {
    let block = case("pmos_hv_large");
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("writers_pmos_hv_large.gds");
    gds::save(&block.cell, &block.pins, &path).unwrap();
    let library = GdsLibrary::load(&path).unwrap();
    assert_eq!(library.structs.len(), 1);
    let elements = &library.structs[0].elems;

    let boundaries = elements.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
    assert_eq!(boundaries, block.cell.shapes.len() + block.pins.len());
    for pin in &block.pins {
        let label = elements.iter().find_map(|element| match element {
            GdsElement::GdsTextElem(text) if text.string == pin.name => Some(text),
            _ => None,
        });
        let label = label.unwrap_or_else(|| panic!("no label {}", pin.name));
        assert_eq!((label.layer, label.texttype), (pin.layer.number(), pin.layer.datatype(Purpose::Text)));
        let centre = pin.rect.center();
        assert_eq!((label.xy.x as i64, label.xy.y as i64), (centre.x, centre.y));
    }
    let activ = block.cell.shapes.iter().filter(|shape| shape.layer == Layer::Activ).count();
    let written =
        elements.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(b) if b.layer == 1 && b.datatype == 0)).count();
    assert_eq!(activ, written);
}

#[test]
fn lef_and_spice_carry_the_same_ports() {
    let block = case("nmos_hv_large");
    let text = lef::write(&block.cell, &block.pins).unwrap();
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("writers_nmos_hv_large.lef");
    std::fs::write(&path, &text).unwrap();
    let library = LefLibrary::open(&path).unwrap();
    let view = &library.macros[0];

    let names: Vec<_> = view.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, block.subckt.ports.iter().map(String::as_str).collect::<Vec<_>>());
    let netlist = spice::write(&block.subckt);
    assert!(netlist.contains(".subckt nmos_hv_large D G S B\n"), "{}", netlist);

    let bbox = block.cell.bbox().unwrap();
    let size = view.size.unwrap();
    assert_eq!(size, (Decimal::new(bbox.width(), 3).normalize(), Decimal::new(bbox.height(), 3).normalize()));

    // drain strapped on Metal1 in this case, source on Metal2
    let layers = |name: &str| -> Vec<String> {
        let pin = view.pins.iter().find(|pin| pin.name == name).unwrap();
        pin.ports[0].layers.iter().map(|layer| layer.layer_name.clone()).collect()
    };
    assert_eq!(layers("S"), ["Metal1", "Metal2"]);
    assert_eq!(layers("G"), ["Metal1"]);

    let metal = block.cell.shapes.iter().filter(|shape| shape.layer.is_metal()).count();
    let covered: usize = view
        .pins
        .iter()
        .flat_map(|pin| &pin.ports[0].layers)
        .map(|layer| {
            layer.geometries.iter().filter(|g| matches!(g, lef21::LefGeometry::Shape(LefShape::Rect(..)))).count()
        })
        .sum();
    assert_eq!(metal, covered);
    assert!(view.obs.is_empty());
}

#[test]
fn lef_reads_in_openroad() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("openroad_lef");
    std::fs::create_dir_all(&folder).unwrap();
    let technology = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is needed"))
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
    let mut script = format!("read_lef {}\n", technology.display());
    for name in ["nmos_hv_min", "pmos_hv_large"] {
        let block = case(name);
        let path = folder.join(format!("{}.lef", name));
        lef::save(&block.cell, &block.pins, &path).unwrap();
        script += &format!("read_lef {}\n", path.display());
    }
    script += "puts \"lef read\"\nexit\n";
    let script_path = folder.join("read.tcl");
    std::fs::write(&script_path, script).unwrap();
    let output = std::process::Command::new("openroad").args(["-no_init", "-exit"]).arg(&script_path).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && text.contains("lef read"), "{}", text);
    assert_eq!(text.matches("created 1 library cells").count(), 2, "{}", text);
    assert!(!text.contains("ERROR") && !text.contains("WARNING"), "{}", text);
}

#[derive(Clone, Debug, PartialEq)]
struct Element {
    letter: char,
    name: String,
    nets: Vec<String>,
    model: String,
    parameters: Vec<String>,
}

/// The subckt line after its keyword, and every device line split at its first parameter.
fn parse(text: &str) -> (Vec<String>, Vec<Element>) {
    let mut header = Vec::new();
    let mut elements = Vec::new();
    for line in text.lines().filter(|line| !line.is_empty() && !line.starts_with('*')) {
        let fields: Vec<String> = line.split_whitespace().map(String::from).collect();
        if fields[0].eq_ignore_ascii_case(".subckt") {
            header = fields[1..].to_vec();
        } else if !fields[0].starts_with('.') {
            let first = fields.iter().position(|field| field.contains('=')).unwrap_or_else(|| panic!("{}", line));
            let mut letters = fields[0].chars();
            elements.push(Element {
                letter: letters.next().unwrap(),
                name: letters.collect(),
                nets: fields[1..first - 1].to_vec(),
                model: fields[first - 1].clone(),
                parameters: fields[first..].to_vec(),
            });
        }
    }
    (header, elements)
}

fn kit_letter(model: &str) -> char {
    match model {
        "sg13_hv_nmos" | "sg13_hv_pmos" => 'M',
        "rppd" => 'R',
        "cap_cmim" => 'C',
        other => panic!("{} has no letter in the kit's globals.lvs", other),
    }
}

fn same_devices(subckt: &Subckt) {
    let (spice_header, spice_devices) = parse(&spice::write(subckt));
    let text = cdl::write(subckt).unwrap();
    let (cdl_header, cdl_devices) = parse(&text);
    assert!(text.ends_with("\n.ENDS\n"), "{}", text);

    let mut header = vec![subckt.name.clone()];
    header.extend(subckt.ports.iter().cloned());
    assert_eq!(spice_header, header);
    assert_eq!(cdl_header, header);
    assert_eq!(spice_devices.len(), subckt.devices.len());
    assert_eq!(cdl_devices.len(), spice_devices.len());
    for (called, element) in spice_devices.iter().zip(&cdl_devices) {
        assert_eq!(called.letter, 'X');
        assert_eq!(element, &Element { letter: kit_letter(&called.model), ..called.clone() });
    }
}

#[test]
fn cdl_holds_the_spice_devices_of_every_primitive_kind() {
    for name in ["nmos_hv_large", "pair_large", "mirror_large", "rppd_large", "cmim_large", "var_large"] {
        same_devices(&case(name).subckt);
    }
}

#[test]
fn cdl_holds_the_spice_devices_of_the_injector() {
    let subckt = irolay::design::phase_injector::Injector::reference().unwrap().subckt().unwrap();
    same_devices(&subckt);
}
