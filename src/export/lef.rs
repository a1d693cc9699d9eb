use std::path::Path;

use lef21::{
    LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::geom::{Nm, Rect};
use crate::layout::{Cell, Pin, PinRole};
use crate::tech::sg13g2::Layer;
use crate::Error;

fn microns(nm: Nm) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn geometries(rects: &[(Layer, Rect)]) -> Vec<LefLayerGeometries> {
    let mut layers: Vec<Layer> = rects.iter().map(|(layer, _)| *layer).collect();
    layers.sort();
    layers.dedup();
    layers
        .into_iter()
        .map(|layer| LefLayerGeometries {
            layer_name: layer.lef_name().unwrap_or_default().to_string(),
            geometries: rects
                .iter()
                .filter(|(on, _)| *on == layer)
                .map(|(_, rect)| {
                    LefGeometry::Shape(LefShape::Rect(
                        LefPoint::new(microns(rect.x0), microns(rect.y0)),
                        LefPoint::new(microns(rect.x1), microns(rect.y1)),
                    ))
                })
                .collect(),
            ..Default::default()
        })
        .collect()
}

/// A block abstract of a cell whose lower left corner is the origin: every metal shape of a
/// pin's net goes under that PIN, all other metal under OBS.
pub fn abstract_view(cell: &Cell, pins: &[Pin]) -> Result<LefMacro, Error> {
    let bbox = cell.bbox().ok_or_else(|| Error::Input(format!("cell {} is empty", cell.name)))?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(Error::Input(format!("cell {} does not start at the origin", cell.name)));
    }
    let metal: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer.is_metal()).collect();

    let mut lef_pins = Vec::new();
    for pin in pins {
        let rects: Vec<_> = metal
            .iter()
            .filter(|shape| shape.net.as_deref() == Some(pin.name.as_str()))
            .map(|shape| (shape.layer, shape.rect))
            .collect();
        let use_ = match pin.role {
            PinRole::Signal => LefPinUse::Signal,
            PinRole::Power => LefPinUse::Power,
            PinRole::Ground => LefPinUse::Ground,
        };
        lef_pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort { class: None, layers: geometries(&rects) }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ..Default::default()
        });
    }
    let obstructions: Vec<_> = metal
        .iter()
        .filter(|shape| !pins.iter().any(|pin| shape.net.as_deref() == Some(pin.name.as_str())))
        .map(|shape| (shape.layer, shape.rect))
        .collect();

    let mut view = LefMacro::new(cell.name.clone());
    view.class = Some(LefMacroClass::Block { tp: None });
    view.foreign =
        Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: Default::default() });
    view.origin = Some(LefPoint::new(0, 0));
    view.size = Some((microns(bbox.width()), microns(bbox.height())));
    view.pins = lef_pins;
    view.obs = geometries(&obstructions);
    Ok(view)
}

pub fn write(cell: &Cell, pins: &[Pin]) -> Result<String, Error> {
    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.macros.push(abstract_view(cell, pins)?);
    let text =
        library.to_string().map_err(|error| Error::Input(format!("cannot write LEF of {}: {:?}", cell.name, error)))?;

    // lef21 ends the MACRO line with a semicolon, which LEF does not allow and its own reader refuses
    Ok(text.replacen(&format!("MACRO {} ; ", cell.name), &format!("MACRO {}", cell.name), 1))
}

pub fn save(cell: &Cell, pins: &[Pin], path: &Path) -> Result<(), Error> {
    let text = write(cell, pins)?;
    std::fs::write(path, text).map_err(|error| Error::Input(format!("cannot write {}: {}", path.display(), error)))
}
