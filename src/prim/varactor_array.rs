use crate::geom::Nm;
use crate::prim::Block;
use crate::Error;

#[derive(Clone, Debug, PartialEq)]
pub struct VaractorArray {}

impl VaractorArray {
    #[allow(clippy::too_many_arguments)]
    pub fn new(_finger_width: Nm, _length: Nm, _fingers: u32, _rows: u32) -> Result<Self, Error> {
        Err(Error::Input("VaractorArray is not drawn yet".to_string()))
    }

    pub fn build(&self, _name: &str) -> Block {
        unreachable!("VaractorArray is not drawn yet")
    }
}
