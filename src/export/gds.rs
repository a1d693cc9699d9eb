use std::path::Path;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::Rect;
use crate::layout::{Cell, Pin};
use crate::tech::sg13g2::Purpose;
use crate::Error;

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

/// One library holding the flat cell, its pins on the pin purpose and a label on the text
/// purpose at each pin's centre. Dates are fixed, so equal cells give equal files.
pub fn library(cell: &Cell, pins: &[Pin]) -> GdsLibrary {
    let date = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    let dates = GdsDateTimes { modified: date, accessed: date };

    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = dates.clone();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer.number(), shape.layer.datatype(Purpose::Drawing), &shape.rect));
    }
    for pin in pins {
        structure.elems.push(boundary(pin.layer.number(), pin.layer.datatype(Purpose::Pin), &pin.rect));
        let centre = pin.rect.center();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: pin.layer.number(),
            texttype: pin.layer.datatype(Purpose::Text),
            xy: GdsPoint::new(centre.x as i32, centre.y as i32),
            ..Default::default()
        }));
    }

    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn save(cell: &Cell, pins: &[Pin], path: &Path) -> Result<(), Error> {
    library(cell, pins)
        .save(path)
        .map_err(|error| Error::Input(format!("cannot write {}: {:?}", path.display(), error)))
}
