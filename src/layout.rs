use crate::geom::{Nm, Rect};
use crate::tech::sg13g2::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// Net of a metal shape, for the LEF writer; None on layers that carry no net.
    pub net: Option<String>,
}

/// What a pin carries, for the LEF USE statement.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinRole {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    /// Metal under the label; the GDS writer repeats it on the pin purpose.
    pub rect: Rect,
    pub role: PinRole,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), shapes: Vec::new() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    /// Bounding box of every shape, or None for an empty cell.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|shape| layers.contains(&shape.layer))
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
    }

    /// Copies the shapes of `other` into this cell, renaming nets through `net_map`
    /// (a net missing from the map keeps its name).
    pub fn merge(&mut self, other: &Cell, net_map: &[(&str, &str)]) {
        for shape in &other.shapes {
            let net = shape.net.as_ref().map(|net| {
                net_map
                    .iter()
                    .find(|(from, _)| from == net)
                    .map(|(_, to)| to.to_string())
                    .unwrap_or_else(|| net.clone())
            });
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect, net });
        }
    }
}
