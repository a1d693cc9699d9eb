use std::fmt;

use crate::geom::Nm;

/// Kit devices that a primitive can place.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    HvNmos,
    HvPmos,
    Rppd,
    CapCmim,
}

impl DeviceKind {
    pub fn model(&self) -> &'static str {
        match self {
            DeviceKind::HvNmos => "sg13_hv_nmos",
            DeviceKind::HvPmos => "sg13_hv_pmos",
            DeviceKind::Rppd => "rppd",
            DeviceKind::CapCmim => "cap_cmim",
        }
    }

    pub fn is_mos(&self) -> bool {
        matches!(self, DeviceKind::HvNmos | DeviceKind::HvPmos)
    }

    /// An hv MOS by its model name; the passives are not chosen this way.
    pub fn by_model(model: &str) -> Option<DeviceKind> {
        match model {
            "sg13_hv_nmos" => Some(DeviceKind::HvNmos),
            "sg13_hv_pmos" => Some(DeviceKind::HvPmos),
            _ => None,
        }
    }
}

impl fmt::Display for DeviceKind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.model())
    }
}

/// One kit device in the kit's pin order: d g s b for MOS, plus minus bulk for rppd, top
/// and bottom plate for cap_cmim.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub terminals: Vec<String>,
    /// Total gate width over all fingers for MOS, body width for rppd, plate width for cap_cmim.
    pub width: Nm,
    pub length: Nm,
    /// Gate fingers for MOS; 1 for the passives.
    pub fingers: u32,
    pub multiplier: u32,
}

/// A flat subcircuit of kit devices.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Subckt {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Subckt { name: name.into(), ports: ports.iter().map(|port| port.to_string()).collect(), devices: Vec::new() }
    }

    /// The same subcircuit under another name, for a twin drawn from the kit's PCells.
    pub fn renamed(&self, name: &str) -> Subckt {
        Subckt { name: name.to_string(), ..self.clone() }
    }

    /// Copies the devices of `other`, prefixing their names and renaming nets.
    pub fn merge(&mut self, other: &Subckt, prefix: &str, net_map: &[(&str, &str)]) {
        for device in &other.devices {
            let mut device = device.clone();
            device.name = format!("{}{}", prefix, device.name);
            for terminal in &mut device.terminals {
                if let Some((_, to)) = net_map.iter().find(|(from, _)| from == terminal) {
                    *terminal = to.to_string();
                }
            }
            self.devices.push(device);
        }
    }
}
