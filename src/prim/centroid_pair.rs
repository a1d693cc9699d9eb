use crate::geom::Nm;
use crate::prim::Block;
use crate::Error;

/// Placement of the units: one row, or two rows with the order reversed in the second.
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

#[derive(Clone, Debug, PartialEq)]
pub struct CentroidPair {}

impl CentroidPair {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        _kind: crate::netlist::DeviceKind,
        _finger_width: Nm,
        _length: Nm,
        _unit_fingers: u32,
        _units_a: u32,
        _units_b: u32,
        _dummies: u32,
        _pattern: Pattern,
        _sharing: Sharing,
    ) -> Result<Self, Error> {
        Err(Error::Input("CentroidPair is not drawn yet".to_string()))
    }

    pub fn build(&self, _name: &str) -> Block {
        unreachable!("CentroidPair is not drawn yet")
    }
}
