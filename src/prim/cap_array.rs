use crate::geom::Nm;
use crate::prim::Block;
use crate::Error;

#[derive(Clone, Debug, PartialEq)]
pub struct CapArray {}

impl CapArray {
    #[allow(clippy::too_many_arguments)]
    pub fn new(_unit_width: Nm, _unit_length: Nm, _rows: u32, _columns: u32) -> Result<Self, Error> {
        Err(Error::Input("CapArray is not drawn yet".to_string()))
    }

    pub fn build(&self, _name: &str) -> Block {
        unreachable!("CapArray is not drawn yet")
    }
}
