use crate::export::spice;
use crate::netlist::{Device, DeviceKind, Subckt};
use crate::Error;

/// Element letters of the kit's KLayout LVS reader, by model name.
const ELEMENT_LETTERS: [(&str, char); 4] =
    [("sg13_hv_nmos", 'M'), ("sg13_hv_pmos", 'M'), ("rppd", 'R'), ("cap_cmim", 'C')];

/// The element letter under which the kit's LVS reader takes a model.
pub fn element_letter(model: &str) -> Result<char, Error> {
    ELEMENT_LETTERS
        .iter()
        .find(|(known, _)| *known == model)
        .map(|(_, letter)| *letter)
        .ok_or_else(|| Error::Input(format!("model {} has no element letter in the kit's LVS reader", model)))
}

/// The subcircuit as CDL for the kit's LVS: every device under its element letter, its
/// terminals and sizes as the SPICE view writes them.
pub fn write(subckt: &Subckt) -> Result<String, Error> {
    if subckt.name.is_empty() || subckt.name.contains(char::is_whitespace) {
        return Err(Error::Input(format!("subcircuit name {:?} is empty or holds whitespace", subckt.name)));
    }
    if let Some(port) = subckt.ports.iter().find(|port| port.is_empty() || port.contains(char::is_whitespace)) {
        return Err(Error::Input(format!("{}: port {:?} is empty or holds whitespace", subckt.name, port)));
    }

    let mut lines = vec![format!("* {} (CDL, written by irolay)", subckt.name)];
    let header: Vec<&str> =
        [".SUBCKT", &subckt.name].into_iter().chain(subckt.ports.iter().map(String::as_str)).collect();
    lines.push(header.join(" "));
    for (index, device) in subckt.devices.iter().enumerate() {
        let label = match device.name.as_str() {
            "" => format!("#{}", index + 1),
            name if name.contains(char::is_whitespace) => format!("{:?}", name),
            name => name.to_string(),
        };
        let within = |fault: String| Error::Input(format!("{}: device {}: {}", subckt.name, label, fault));
        if let Some(fault) = fault_of(device, &subckt.devices[..index]) {
            return Err(within(fault));
        }

        let model = device.kind.model();
        let letter = element_letter(model).map_err(|error| within(error.to_string()))?;
        let terminals = device.terminals.join(" ");
        lines.push(format!("{}{} {} {} {}", letter, device.name, terminals, model, spice::parameters(device)));
    }
    lines.push(".ENDS".to_string());
    Ok(lines.join("\n") + "\n")
}

/// What makes a device unfit for a netlist line, if anything; `before` holds the devices
/// already written.
fn fault_of(device: &Device, before: &[Device]) -> Option<String> {
    if device.name.is_empty() {
        return Some("the name is empty".to_string());
    }
    if device.name.contains(char::is_whitespace) {
        return Some("the name holds whitespace".to_string());
    }
    if let Some(other) = before.iter().find(|other| other.name.eq_ignore_ascii_case(&device.name)) {
        return Some(format!("the name repeats that of device {}", other.name));
    }

    let expected = match device.kind {
        DeviceKind::HvNmos | DeviceKind::HvPmos => 4,
        DeviceKind::Rppd => 3,
        DeviceKind::CapCmim => 2,
    };
    if device.terminals.len() != expected {
        return Some(format!("{} terminals where {} takes {}", device.terminals.len(), device.kind.model(), expected));
    }
    for (index, net) in device.terminals.iter().enumerate() {
        if net.is_empty() {
            return Some(format!("terminal {} has an empty net name", index + 1));
        }
        if net.contains(char::is_whitespace) {
            return Some(format!("net {:?} on terminal {} holds whitespace", net, index + 1));
        }
    }

    if device.width <= 0 {
        return Some(format!("width is {} nm, not above 0", device.width));
    }
    if device.length <= 0 {
        return Some(format!("length is {} nm, not above 0", device.length));
    }
    if device.fingers == 0 {
        return Some("finger count is 0".to_string());
    }
    if device.multiplier == 0 {
        return Some("multiplier is 0".to_string());
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(name: &str, kind: DeviceKind, terminals: &[&str]) -> Device {
        Device {
            name: name.into(),
            kind,
            terminals: terminals.iter().map(|terminal| terminal.to_string()).collect(),
            width: 1000,
            length: 4500,
            fingers: 1,
            multiplier: 2,
        }
    }

    fn probe() -> Subckt {
        let mut subckt = Subckt::new("probe", &["D", "G", "S", "B", "PLUS", "MINUS"]);
        subckt.devices.push(Device {
            width: 8000,
            length: 400,
            fingers: 4,
            multiplier: 1,
            ..device("M1", DeviceKind::HvPmos, &["D", "G", "S", "B"])
        });
        subckt.devices.push(device("R1", DeviceKind::Rppd, &["PLUS", "MINUS", "B"]));
        subckt.devices.push(device("C1", DeviceKind::CapCmim, &["PLUS", "MINUS"]));
        subckt
    }

    #[test]
    fn kit_letters_lead_each_device_line() {
        let text = write(&probe()).unwrap();
        assert_eq!(
            text,
            "* probe (CDL, written by irolay)\n\
             .SUBCKT probe D G S B PLUS MINUS\n\
             MM1 D G S B sg13_hv_pmos w=8u l=0.4u ng=4 m=1\n\
             RR1 PLUS MINUS B rppd w=1u l=4.5u b=0 m=2\n\
             CC1 PLUS MINUS cap_cmim w=1u l=4.5u m=2\n\
             .ENDS\n"
        );
    }

    type Garble = fn(&mut Subckt);

    #[test]
    fn garbled_devices_are_refused() {
        let garbled: [(Garble, &str); 13] = [
            (
                |subckt| {
                    subckt.devices[0].terminals.pop();
                },
                "device M1: 3 terminals where sg13_hv_pmos takes 4",
            ),
            (|subckt| subckt.devices[1].terminals.truncate(2), "device R1: 2 terminals where rppd takes 3"),
            (|subckt| subckt.devices[2].terminals.push("B".into()), "device C1: 3 terminals where cap_cmim takes 2"),
            (|subckt| subckt.devices[1].terminals[2].clear(), "device R1: terminal 3 has an empty net name"),
            (
                |subckt| subckt.devices[0].terminals[1] = "G 2".into(),
                "device M1: net \"G 2\" on terminal 2 holds whitespace",
            ),
            (|subckt| subckt.devices[2].width = 0, "device C1: width is 0 nm, not above 0"),
            (|subckt| subckt.devices[1].length = 0, "device R1: length is 0 nm, not above 0"),
            (|subckt| subckt.devices[0].fingers = 0, "device M1: finger count is 0"),
            (|subckt| subckt.devices[2].multiplier = 0, "device C1: multiplier is 0"),
            (|subckt| subckt.devices[1].name.clear(), "device #2: the name is empty"),
            (|subckt| subckt.devices[1].name = "R 1".into(), "device \"R 1\": the name holds whitespace"),
            (|subckt| subckt.devices[2].name = "m1".into(), "device m1: the name repeats that of device M1"),
            (|subckt| subckt.ports[1].clear(), "port \"\" is empty or holds whitespace"),
        ];
        for (garble, expected) in garbled {
            let mut subckt = probe();
            garble(&mut subckt);
            let error = write(&subckt).unwrap_err();
            assert!(matches!(error, Error::Input(_)), "{:?}", error);
            assert_eq!(error.to_string(), format!("probe: {}", expected));
        }
    }

    #[test]
    fn a_model_without_a_kit_letter_is_refused() {
        assert_eq!(element_letter("rppd"), Ok('R'));
        let error = element_letter("nokit_nmos").unwrap_err();
        assert_eq!(error, Error::Input("model nokit_nmos has no element letter in the kit's LVS reader".into()));
    }
}
