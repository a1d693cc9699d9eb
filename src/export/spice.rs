use std::fmt::Write;

use crate::export::microns;
use crate::netlist::{Device, DeviceKind, Subckt};

/// The size parameters of a device as both netlist writers put them after the model name.
pub fn parameters(device: &Device) -> String {
    let width = microns(device.width);
    let length = microns(device.length);
    match device.kind {
        DeviceKind::HvNmos | DeviceKind::HvPmos => {
            format!("w={}u l={}u ng={} m={}", width, length, device.fingers, device.multiplier)
        }
        DeviceKind::Rppd => format!("w={}u l={}u b=0 m={}", width, length, device.multiplier),
        DeviceKind::CapCmim => format!("w={}u l={}u m={}", width, length, device.multiplier),
    }
}

pub fn write(subckt: &Subckt) -> String {
    let mut text = String::new();
    writeln!(text, "* {} (written by irolay)", subckt.name).unwrap();
    writeln!(text, ".subckt {} {}", subckt.name, subckt.ports.join(" ")).unwrap();
    for device in &subckt.devices {
        let terminals = device.terminals.join(" ");
        writeln!(text, "X{} {} {} {}", device.name, terminals, device.kind.model(), parameters(device)).unwrap();
    }
    writeln!(text, ".ends {}", subckt.name).unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_device_in_port_order() {
        let mut subckt = Subckt::new("probe", &["D", "G", "S", "B"]);
        subckt.devices.push(Device {
            name: "M1".into(),
            kind: DeviceKind::HvPmos,
            terminals: vec!["D".into(), "G".into(), "S".into(), "B".into()],
            width: 8000,
            length: 400,
            fingers: 4,
            multiplier: 1,
        });
        let text = write(&subckt);
        assert!(text.contains(".subckt probe D G S B\n"));
        assert!(text.contains("XM1 D G S B sg13_hv_pmos w=8u l=0.4u ng=4 m=1\n"));
        assert!(text.ends_with(".ends probe\n"));
    }

    #[test]
    fn passives_carry_their_own_sizes() {
        let mut subckt = Subckt::new("probe", &["PLUS", "MINUS", "B"]);
        let device = |name: &str, kind, terminals: &[&str]| Device {
            name: name.into(),
            kind,
            terminals: terminals.iter().map(|terminal| terminal.to_string()).collect(),
            width: 1000,
            length: 4500,
            fingers: 1,
            multiplier: 2,
        };
        subckt.devices.push(device("R1", DeviceKind::Rppd, &["PLUS", "MINUS", "B"]));
        subckt.devices.push(device("C1", DeviceKind::CapCmim, &["PLUS", "MINUS"]));
        let text = write(&subckt);
        assert!(text.contains("XR1 PLUS MINUS B rppd w=1u l=4.5u b=0 m=2\n"), "{}", text);
        assert!(text.contains("XC1 PLUS MINUS cap_cmim w=1u l=4.5u m=2\n"), "{}", text);
    }
}
