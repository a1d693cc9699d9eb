use std::fmt;

use crate::geom::Nm;
use crate::Error;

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

    /// Copies the devices of `part` as the group `group`: a device that `names` lists takes the
    /// name given there, every other device and the part's own internal nets take the prefix
    /// `group_`, and every port of the part is joined to the net that `net_map` gives it. A port
    /// left out, a net map entry that names no port, a name for a device the part lacks and a
    /// device name already taken are refused.
    pub fn place(
        &mut self,
        part: &Subckt,
        group: &str,
        names: &[(&str, &str)],
        net_map: &[(&str, &str)],
    ) -> Result<(), Error> {
        for port in &part.ports {
            let joined = net_map.iter().filter(|(from, _)| from == port).count();
            if joined != 1 {
                return Err(Error::Input(format!(
                    "{}: port {} of {} is joined {} times, not once",
                    group, port, part.name, joined
                )));
            }
        }
        if let Some((from, _)) = net_map.iter().find(|(from, _)| !part.ports.iter().any(|port| port == from)) {
            return Err(Error::Input(format!("{}: {} is not a port of {}", group, from, part.name)));
        }

        if let Some((from, _)) = names.iter().find(|(from, _)| part.devices.iter().all(|device| device.name != *from)) {
            return Err(Error::Input(format!("{}: {} is not a device of {}", group, from, part.name)));
        }

        let mut placed = Vec::with_capacity(part.devices.len());
        for device in &part.devices {
            let mut device = device.clone();
            device.name = match names.iter().find(|(from, _)| *from == device.name) {
                Some((_, to)) => to.to_string(),
                None => format!("{}_{}", group, device.name),
            };
            let taken = |name: &str| {
                self.devices.iter().chain(&placed).any(|other: &Device| other.name.eq_ignore_ascii_case(name))
            };
            if taken(&device.name) {
                return Err(Error::Input(format!("{}: device {} is already placed", group, device.name)));
            }
            for terminal in &mut device.terminals {
                *terminal = match net_map.iter().find(|(from, _)| from == terminal) {
                    Some((_, to)) => to.to_string(),
                    None => format!("{}_{}", group, terminal),
                };
            }
            placed.push(device);
        }
        self.devices.extend(placed);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn string(segments: usize) -> Subckt {
        let mut subckt = Subckt::new("string", &["PLUS", "MINUS", "B"]);
        for i in 0..segments {
            let node = |k: usize| match k {
                0 => "PLUS".to_string(),
                k if k == segments => "MINUS".to_string(),
                k => format!("N{}", k),
            };
            subckt.devices.push(Device {
                name: format!("R{}", i + 1),
                kind: DeviceKind::Rppd,
                terminals: vec![node(i), node(i + 1), "B".to_string()],
                width: 500,
                length: 5000,
                fingers: 1,
                multiplier: 1,
            });
        }
        subckt
    }

    fn terminals(subckt: &Subckt) -> Vec<String> {
        subckt.devices.iter().map(|device| format!("{} {}", device.name, device.terminals.join(" "))).collect()
    }

    #[test]
    fn placed_groups_keep_their_internal_nets_apart() {
        let mut top = Subckt::new("top", &["A", "C", "VSS"]);
        top.place(&string(3), "upper", &[], &[("PLUS", "A"), ("MINUS", "mid"), ("B", "VSS")]).unwrap();
        top.place(&string(2), "lower", &[], &[("PLUS", "mid"), ("MINUS", "C"), ("B", "VSS")]).unwrap();
        assert_eq!(
            terminals(&top),
            [
                "upper_R1 A upper_N1 VSS",
                "upper_R2 upper_N1 upper_N2 VSS",
                "upper_R3 upper_N2 mid VSS",
                "lower_R1 mid lower_N1 VSS",
                "lower_R2 lower_N1 C VSS",
            ]
        );
    }

    #[test]
    fn place_refuses_a_loose_or_unknown_port() {
        let mut top = Subckt::new("top", &["A", "C", "VSS"]);
        let error = top.place(&string(2), "upper", &[], &[("PLUS", "A"), ("MINUS", "C")]).unwrap_err();
        assert_eq!(error.to_string(), "upper: port B of string is joined 0 times, not once");
        let twice = [("PLUS", "A"), ("PLUS", "C"), ("MINUS", "C"), ("B", "VSS")];
        let error = top.place(&string(2), "upper", &[], &twice).unwrap_err();
        assert_eq!(error.to_string(), "upper: port PLUS of string is joined 2 times, not once");
        let error = top
            .place(&string(2), "upper", &[], &[("PLUS", "A"), ("MINUS", "C"), ("B", "VSS"), ("G", "A")])
            .unwrap_err();
        assert_eq!(error.to_string(), "upper: G is not a port of string");
        assert!(top.devices.is_empty());
    }

    #[test]
    fn named_devices_take_their_names() {
        let mut top = Subckt::new("top", &["A", "C", "VSS"]);
        top.place(&string(2), "upper", &[("R2", "Rtop")], &[("PLUS", "A"), ("MINUS", "C"), ("B", "VSS")]).unwrap();
        assert_eq!(terminals(&top), ["upper_R1 A upper_N1 VSS", "Rtop upper_N1 C VSS"]);

        let error = top.place(&string(1), "lower", &[("R2", "Rlow")], &[("PLUS", "A"), ("MINUS", "C"), ("B", "VSS")]);
        assert_eq!(error.unwrap_err().to_string(), "lower: R2 is not a device of string");
        let error = top.place(&string(1), "lower", &[("R1", "RTOP")], &[("PLUS", "A"), ("MINUS", "C"), ("B", "VSS")]);
        assert_eq!(error.unwrap_err().to_string(), "lower: device RTOP is already placed");
    }

    #[test]
    fn place_refuses_a_group_placed_twice() {
        let mut top = Subckt::new("top", &["A", "C", "VSS"]);
        let nets = [("PLUS", "A"), ("MINUS", "C"), ("B", "VSS")];
        top.place(&string(2), "upper", &[], &nets).unwrap();
        let error = top.place(&string(1), "UPPER", &[], &nets).unwrap_err();
        assert_eq!(error.to_string(), "UPPER: device UPPER_R1 is already placed");
        assert_eq!(top.devices.len(), 2);
    }
}
