use super::sizing::Conditions;
use super::NAME;

/// The setup that every bench of the injector includes: the input range, the lower carrier,
/// the supply, the block, RFIN's source, INJ's feed and load and the carrier marker. A deck
/// adds its envelope (the node envelope), its window marker and its control block, and steps
/// the carrier with alterparam.
pub fn bench_setup(a_hi: f64, conditions: &Conditions) -> String {
    let lines = [
        format!("* phase injector bench setup, written by irolay build {} from its sizing", NAME),
        format!(".param a_hi = {:.2}", a_hi),
        format!(".param a_lo = {{a_hi/10**({}/20)}}", conditions.range_db),
        ".param a_mid = {sqrt(a_hi*a_lo)}".to_string(),
        format!(".param a_od = {{a_hi*10**({}/20)}}", conditions.overdrive_db),
        format!(".param fc = {:e}", conditions.carriers_ghz[0] * 1e9),
        ".csparam step_max = {1/(40*fc)}".to_string(),
        String::new(),
        "* supply and block".to_string(),
        "vsupply vdd 0 dc {vdd}".to_string(),
        format!("xdut vdd 0 rfin inj ctl {}", NAME),
        String::new(),
        format!("* rfin from a {} ohm source that carries the deck's envelope", conditions.rfin_resistance),
        "brf source 0 v = v(envelope)*sin(2*pi*fc*time)".to_string(),
        format!("rsource source rfin {}", conditions.rfin_resistance),
        String::new(),
        "* inj from the driver's matched source and loaded by its gate, the pin current through vpin".to_string(),
        format!("vfeed feed 0 dc {:?} ac 1", conditions.v_inj),
        format!("rfeed feed load {}", conditions.inj_resistance),
        format!("cload load 0 {:e}", conditions.gate_capacitance),
        "vpin load inj 0".to_string(),
        String::new(),
        "* carrier marker in GHz".to_string(),
        "vcarrier carrier 0 dc {fc/1e9}".to_string(),
    ];
    lines.join("\n") + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_setup_carries_the_conditions_of_the_sizing() {
        let text = bench_setup(0.44, &Conditions::reference());
        for line in [
            ".param a_hi = 0.44",
            ".param a_lo = {a_hi/10**(20.5/20)}",
            ".param a_od = {a_hi*10**(10/20)}",
            ".param fc = 9e8",
            "xdut vdd 0 rfin inj ctl phase_injector",
            "rsource source rfin 50",
            "vfeed feed 0 dc 1.0 ac 1",
            "rfeed feed load 50",
            "cload load 0 2e-12",
        ] {
            assert!(text.lines().any(|written| written == line), "{} is missing from\n{}", line, text);
        }
    }
}
