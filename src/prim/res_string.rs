use crate::geom::Nm;
use crate::prim::Block;
use crate::Error;

/// How the segments are joined on Metal1.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Connection {
    Series,
    Parallel,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ResString {}

impl ResString {
    #[allow(clippy::too_many_arguments)]
    pub fn new(_width: Nm, _length: Nm, _segments: u32, _connection: Connection) -> Result<Self, Error> {
        Err(Error::Input("ResString is not drawn yet".to_string()))
    }

    pub fn build(&self, _name: &str) -> Block {
        unreachable!("ResString is not drawn yet")
    }
}
