pub mod sg13g2;

use std::fmt;

/// The kits irolay draws for. Only one is on this machine.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kit {
    IhpSg13g2,
}

impl Kit {
    pub fn by_name(name: &str) -> Result<Kit, crate::Error> {
        match name {
            "ihp-sg13g2" => Ok(Kit::IhpSg13g2),
            other => Err(crate::Error::parameter("kit", other, "irolay draws only for the ihp-sg13g2 kit")),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Kit::IhpSg13g2 => "ihp-sg13g2",
        }
    }
}

impl fmt::Display for Kit {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}
