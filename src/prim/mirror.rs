use crate::geom::Nm;
use crate::prim::Block;
use crate::Error;

#[derive(Clone, Debug, PartialEq)]
pub struct Mirror {}

impl Mirror {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        _kind: crate::netlist::DeviceKind,
        _finger_width: Nm,
        _length: Nm,
        _unit_fingers: u32,
        _reference_units: u32,
        _output_units: u32,
        _dummies: u32,
        _pattern: crate::prim::Pattern,
    ) -> Result<Self, Error> {
        Err(Error::Input("Mirror is not drawn yet".to_string()))
    }

    pub fn build(&self, _name: &str) -> Block {
        unreachable!("Mirror is not drawn yet")
    }
}
