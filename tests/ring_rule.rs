use std::path::PathBuf;

use irolay::export::gds;
use irolay::geom::Rect;
use irolay::layout::Shape;
use irolay::netlist::DeviceKind;
use irolay::prim::{in_ring, Block, MosArray, NwellRing, RingKind, Straps, RING_CLEARANCE, RING_WIDTH};
use irolay::rules::rings::{check_file, Report};
use irolay::tech::sg13g2::{Layer, CONTACT_PITCH};

fn array(kind: DeviceKind) -> Block {
    MosArray::new(kind, 2000, 450, 4, Straps::SourceOnMetal1).unwrap().build("probe")
}

fn ringed(kind: DeviceKind) -> Block {
    let ring = if kind == DeviceKind::HvNmos { RingKind::Substrate } else { RingKind::Nwell };
    in_ring(array(kind), ring, "B").unwrap()
}

fn check(block: &Block, name: &str) -> Report {
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("{}.gds", name));
    gds::save(&block.cell, &block.pins, &path).unwrap();
    check_file(&path).unwrap()
}

fn failed_with(report: &Report, words: &str) {
    assert!(!report.passed(), "passed: {:?}", report);
    assert!(report.findings.iter().all(|f| f.message.contains(words)), "{:?}", report.findings);
}

/// The ring's bottom side on `layer`: the widest shape of that layer lowest in the cell.
fn bottom_side(block: &Block, layer: Layer) -> usize {
    let shapes = &block.cell.shapes;
    (0..shapes.len())
        .filter(|i| shapes[*i].layer == layer)
        .min_by_key(|i| (shapes[*i].rect.y0, -shapes[*i].rect.width()))
        .unwrap()
}

fn cut(block: &mut Block, layer: Layer, gap: i64) {
    let index = bottom_side(block, layer);
    let side = block.cell.shapes.remove(index);
    let middle = side.rect.center().x;
    for rect in [
        Rect::new(side.rect.x0, side.rect.y0, middle - gap / 2, side.rect.y1),
        Rect::new(middle + gap / 2, side.rect.y0, side.rect.x1, side.rect.y1),
    ] {
        block.cell.shapes.push(Shape { layer, rect, net: side.net.clone() });
    }
}

#[test]
fn good_rings_pass() {
    for kind in [DeviceKind::HvNmos, DeviceKind::HvPmos] {
        let report = check(&ringed(kind), &format!("good_{}", kind));
        assert!(report.passed(), "{:?}", report.findings);
        assert_eq!(report.cells, vec![("probe".to_string(), 4)]);
    }
}

#[test]
fn missing_ring_fails() {
    let report = check(&array(DeviceKind::HvNmos), "missing_nmos");
    failed_with(&report, "no closed p+ substrate ring");

    // first gate by hand: 340 nm of end diffusion, half of 450 nm, half of the 2000 nm finger
    assert_eq!(report.findings[0].at, irolay::geom::Point::new(340 + 225, 1000));
    assert_eq!(report.findings[1].at.x - report.findings[0].at.x, 450 + 380);
    failed_with(&check(&array(DeviceKind::HvPmos), "missing_pmos"), "no closed n+ ring inside its n-well");
}

#[test]
fn ring_with_a_gap_fails() {
    let mut block = ringed(DeviceKind::HvNmos);
    cut(&mut block, Layer::Activ, 500);
    let report = check(&block, "activ_gap");
    failed_with(&report, "no closed p+ substrate ring");
    assert_eq!(report.findings.len(), 4);
}

#[test]
fn open_metal_loop_fails() {
    let mut block = ringed(DeviceKind::HvPmos);
    cut(&mut block, Layer::Metal1, 400);
    failed_with(&check(&block, "metal_gap"), "no closed Metal1 loop");
}

#[test]
fn contacts_just_past_the_pitch_fail() {
    for (shift, passes) in [(0, true), (5, false), (10, false)] {
        let mut block = ringed(DeviceKind::HvNmos);
        let side = block.cell.shapes[bottom_side(&block, Layer::Activ)].rect;
        let middle = side.center().x;
        for shape in block.cell.shapes.iter_mut() {
            if shape.layer == Layer::Cont && shape.rect.y1 <= side.y1 && shape.rect.x0 > middle {
                shape.rect = shape.rect.translate(shift, 0);
            }
        }
        let report = check(&block, &format!("pitch_{}", shift));
        if passes {
            assert!(report.passed(), "{:?}", report.findings);
        } else {
            failed_with(&report, &format!("contacts at the generator's pitch ({} nm)", CONTACT_PITCH));
        }
    }
}

#[test]
fn ring_of_the_wrong_kind_fails() {
    // nmos in an n+ loop: no well, so no p+ ring
    let nmos = array(DeviceKind::HvNmos);
    let inner = nmos.cell.bbox_of(&[Layer::ThickGateOx, Layer::Metal1, Layer::Metal2]).unwrap().grow(RING_CLEARANCE);
    let ring = NwellRing::new(inner, RING_WIDTH, "B").unwrap().build("ring");
    let mut block = nmos.clone();
    block.cell.merge(&ring.cell, &[]);
    block.cell.shapes.retain(|shape| shape.layer != Layer::NWell);
    failed_with(&check(&block, "wrong_nmos"), "no closed p+ substrate ring");

    // pmos in a p+ substrate ring outside its well
    let block = in_ring(array(DeviceKind::HvPmos), RingKind::Substrate, "B").unwrap();
    failed_with(&check(&block, "wrong_pmos"), "no closed n+ ring inside its n-well");

    // pmos whose n+ ring lies in an n-well of its own
    let pmos = array(DeviceKind::HvPmos);
    let inner = pmos.cell.bbox_of(&[Layer::ThickGateOx, Layer::Metal1, Layer::Metal2]).unwrap().grow(2000);
    let ring = NwellRing::new(inner, RING_WIDTH, "B").unwrap();
    let (outside, inside) = (ring.outer().grow(240), ring.inner().grow(-240));
    let mut block = pmos.clone();
    block.cell.merge(&ring.build("ring").cell, &[]);
    block.cell.shapes.retain(|shape| shape.layer != Layer::NWell || shape.rect.width() < inside.width());
    for rect in [
        Rect::new(outside.x0, outside.y0, outside.x1, inside.y0),
        Rect::new(outside.x0, inside.y1, outside.x1, outside.y1),
        Rect::new(outside.x0, outside.y0, inside.x0, outside.y1),
        Rect::new(inside.x1, outside.y0, outside.x1, outside.y1),
    ] {
        block.cell.shapes.push(Shape { layer: Layer::NWell, rect, net: None });
    }
    failed_with(&check(&block, "other_well"), "no closed n+ ring inside its n-well");
}

#[test]
fn missing_and_garbled_files_fail() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    let error = check_file(&folder.join("absent.gds")).unwrap_err();
    assert!(error.to_string().contains("no such file"), "{}", error);

    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, b"\x00\x06\x00\x02\x00\x03not a gds stream at all").unwrap();
    let error = check_file(&garbled).unwrap_err();
    assert!(error.to_string().contains("not a readable GDS file"), "{}", error);

    let good = folder.join("truncated_source.gds");
    let block = ringed(DeviceKind::HvNmos);
    gds::save(&block.cell, &block.pins, &good).unwrap();
    let bytes = std::fs::read(&good).unwrap();
    let truncated = folder.join("truncated.gds");
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
    assert!(check_file(&truncated).is_err());
}
