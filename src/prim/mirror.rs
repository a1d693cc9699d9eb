use crate::geom::Nm;
use crate::layout::Cell;
use crate::netlist::{DeviceKind, Subckt};
use crate::prim::centroid_pair::{CentroidPair, Pattern, Sharing};
use crate::prim::Block;
use crate::Error;

/// Ports in the subcircuit's order.
pub const PORTS: [&str; 4] = ["IN", "OUT", "S", "B"];

/// A current mirror on a common-centroid pair that shares gate and source: A is the
/// reference, diode-connected inside every unit, and B the output, so the ratio is
/// output_units : reference_units.
#[derive(Clone, Debug, PartialEq)]
pub struct Mirror {
    pair: CentroidPair,
}

impl Mirror {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        kind: DeviceKind,
        finger_width: Nm,
        length: Nm,
        unit_fingers: u32,
        reference_units: u32,
        output_units: u32,
        dummies: u32,
        pattern: Pattern,
    ) -> Result<Self, Error> {
        let pair = CentroidPair::named(
            kind,
            finger_width,
            length,
            unit_fingers,
            [reference_units, output_units],
            dummies,
            pattern,
            Sharing::GateAndSource,
            ["reference_units", "output_units"],
        )?;
        Ok(Mirror { pair })
    }

    pub fn pair(&self) -> &CentroidPair {
        &self.pair
    }

    pub fn build(&self, name: &str) -> Block {
        let drawn = self.pair.draw(name, true);
        let nets = [("DA", "IN"), ("G", "IN"), ("DB", "OUT")];

        let mut cell = Cell::new(name);
        cell.merge(&drawn.cell, &nets);
        let mut subckt = Subckt::new(name, &PORTS);
        subckt.merge(&drawn.subckt, "", &nets);

        // the gate track is joined to the reference drain, so IN is labelled once
        let mut pins = Vec::new();
        for mut pin in drawn.pins {
            match nets.iter().find(|(from, _)| *from == pin.name) {
                Some(("G", _)) => continue,
                Some((_, to)) => pin.name = to.to_string(),
                None => {}
            }
            pins.push(pin);
        }

        Block { cell, subckt, pins }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::centroid_pair::tests::{end_fingers, gates};
    use crate::tech::sg13g2::{Layer, M1_d, Mn_d};

    fn mirror(reference: u32, output: u32, pattern: Pattern) -> Result<Mirror, Error> {
        Mirror::new(DeviceKind::HvPmos, 2000, 1000, 2, reference, output, 1, pattern)
    }

    #[test]
    fn errors_name_the_mirror_parameters() {
        let text = mirror(1, 1, Pattern::Line).unwrap_err().to_string();
        assert!(text.contains("reference_units = 1") && text.contains("output_units = 1"), "{}", text);
        let text = mirror(2, 3, Pattern::Grid).unwrap_err().to_string();
        assert!(text.starts_with("output_units = 3"), "{}", text);
        let text = mirror(0, 2, Pattern::Line).unwrap_err().to_string();
        assert!(text.starts_with("reference_units = 0"), "{}", text);
        let text = mirror(51, 2, Pattern::Line).unwrap_err().to_string();
        assert!(text.starts_with("reference_units = 51"), "{}", text);
        let text = Mirror::new(DeviceKind::HvNmos, 2000, 440, 2, 1, 2, 1, Pattern::Line).unwrap_err().to_string();
        assert!(text.starts_with("length = 440 nm"), "{}", text);
        assert!(mirror(1, 2, Pattern::Line).is_ok());
        assert!(mirror(2, 2, Pattern::Grid).is_ok());
    }

    #[test]
    fn reference_is_diode_connected() {
        for (reference, output, pattern) in [(1, 2, Pattern::Line), (2, 4, Pattern::Line), (2, 8, Pattern::Grid)] {
            let block = mirror(reference, output, pattern).unwrap().build("probe");
            assert_eq!(block.subckt.ports, PORTS);
            let terminals: Vec<_> = block.subckt.devices.iter().map(|d| d.terminals.join(" ")).collect();
            assert_eq!(terminals[..2], ["IN IN S B", "OUT IN S B"]);
            let (input, output_device) = (&block.subckt.devices[0], &block.subckt.devices[1]);
            assert_eq!(output_device.width * reference as Nm, input.width * output as Nm);

            // every reference drain pad reaches a gate bar of its own unit
            let found = gates(&block, ["IN", "OUT"]);
            let bars: Vec<_> = block
                .cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::GatPoly && !found.iter().any(|(gate, _, _)| *gate == s.rect))
                .collect();
            let pads: Vec<_> = block
                .cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some("IN"))
                .filter(|s| found.iter().any(|(_, activ, _)| s.rect.overlaps(activ)))
                .collect();
            assert_eq!(pads.len(), reference as usize);
            for pad in pads {
                assert!(bars.iter().any(|bar| bar.rect.overlaps(&pad.rect)), "{:?}", pad);
            }
            assert!(end_fingers(&found, ["IN", "OUT"]).iter().sum::<usize>() > 0);
        }
    }

    #[test]
    fn pins_and_metal_carry_the_mirror_nets() {
        for pattern in [Pattern::Line, Pattern::Grid] {
            let block = mirror(2, 4, pattern).unwrap().build("probe");
            let names: Vec<_> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
            assert_eq!(names, ["IN", "OUT", "S"]);
            for shape in block.cell.shapes.iter().filter(|s| s.layer.is_metal()) {
                let net = shape.net.as_deref().unwrap();
                assert!(PORTS.contains(&net), "{}", net);
                let least = if shape.layer == Layer::Metal1 { M1_d } else { Mn_d };
                assert!(shape.rect.area() >= least, "{:?}", shape);
            }
            for pin in &block.pins {
                let under =
                    block.cell.shapes.iter().any(|s| s.rect == pin.rect && s.net.as_deref() == Some(pin.name.as_str()));
                assert!(under, "{}", pin.name);
            }
        }
    }
}
