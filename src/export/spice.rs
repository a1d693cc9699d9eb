use std::fmt::Write;

use crate::export::microns;
use crate::netlist::Subckt;

pub fn write(subckt: &Subckt) -> String {
    let mut text = String::new();
    writeln!(text, "* {} (written by irolay)", subckt.name).unwrap();
    writeln!(text, ".subckt {} {}", subckt.name, subckt.ports.join(" ")).unwrap();
    for device in &subckt.devices {
        writeln!(
            text,
            "X{} {} {} w={}u l={}u ng={} m={}",
            device.name,
            device.terminals.join(" "),
            device.kind.model(),
            microns(device.width),
            microns(device.length),
            device.fingers,
            device.multiplier
        )
        .unwrap();
    }
    writeln!(text, ".ends {}", subckt.name).unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{Device, DeviceKind};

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
}
