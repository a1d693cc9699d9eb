pub mod cases;
pub mod design;
pub mod export;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod prim;
pub mod route;
pub mod rules;
pub mod tech;

use std::fmt;

#[derive(Clone, Debug, PartialEq)]
pub enum Error {
    /// An illegal primitive parameter: its name, its value and the rule it breaks.
    Parameter { parameter: String, value: String, rule: String },
    /// A file that is missing, unreadable or not what it claims to be.
    Input(String),
}

impl Error {
    pub fn parameter(parameter: &str, value: impl fmt::Display, rule: impl Into<String>) -> Self {
        Error::Parameter { parameter: parameter.to_string(), value: value.to_string(), rule: rule.into() }
    }

    /// The same error with the case or cell it came from in front.
    pub fn within(self, place: &str) -> Self {
        match self {
            Error::Parameter { parameter, value, rule } => {
                Error::Parameter { parameter: format!("{}.{}", place, parameter), value, rule }
            }
            Error::Input(message) => Error::Input(format!("{}: {}", place, message)),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Parameter { parameter, value, rule } => {
                write!(f, "{} = {}: {}", parameter, value, rule)
            }
            Error::Input(message) => f.write_str(message),
        }
    }
}

impl std::error::Error for Error {}
