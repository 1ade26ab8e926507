//! Hand-made models for the writers' tests, with values on a 1 ps grid.

use super::model::{Arc, CellModel, Corner, InputPin, Leakage, OutputPin, Sense, Table};

pub const SLEWS: [f64; 5] = [0.02, 0.05, 0.1, 0.2, 0.5];
pub const LOADS: [f64; 5] = [0.001, 0.005, 0.01, 0.02, 0.05];
const SITE_AREA: f64 = 0.96 * 5.04;

pub fn typical() -> Corner {
    Corner { name: "typ".to_string(), process: "tt".to_string(), vdd: 3.3, temp: 25.0 }
}

/// base + 10 ps per slew step + 20 ps per load step
pub fn table(base: f64) -> Table {
    Table {
        slews: SLEWS.to_vec(),
        loads: LOADS.to_vec(),
        values: (0..SLEWS.len())
            .map(|slew| (0..LOADS.len()).map(|load| base + 0.010 * slew as f64 + 0.020 * load as f64).collect())
            .collect(),
    }
}

/// The k-th arc's delays start at 100 ps + 50 k (rise) and 125 ps + 50 k (fall), so no two arcs share an entry.
pub fn arc(k: usize, input: &str, output: &str, when: &str, sense: Sense) -> Arc {
    let step = 0.050 * k as f64;
    Arc {
        input: input.to_string(),
        output: output.to_string(),
        when: when.to_string(),
        sense,
        cell_rise: table(0.100 + step),
        cell_fall: table(0.125 + step),
        rise_transition: table(0.060 + step),
        fall_transition: table(0.040 + step),
        rise_power: table(0.011 + step),
        fall_power: table(0.007 + step),
    }
}

fn input(name: &str, rise: f64, fall: f64) -> InputPin {
    InputPin { name: name.to_string(), rise_capacitance: rise, fall_capacitance: fall }
}

fn output(name: &str, function: &str) -> OutputPin {
    OutputPin { name: name.to_string(), function: function.to_string(), max_capacitance: 0.05 }
}

fn leakage(when: &str, power: f64) -> Leakage {
    Leakage { when: when.to_string(), power }
}

pub fn inverter() -> CellModel {
    CellModel {
        name: "inv_1_hv".to_string(),
        area: 2.0 * SITE_AREA,
        inputs: vec![input("A", 0.0021, 0.0019)],
        outputs: vec![output("Y", "!A")],
        arcs: vec![arc(0, "A", "Y", "", Sense::Negative)],
        leakage: vec![leakage("!A", 0.012), leakage("A", 0.008)],
        notes: Vec::new(),
    }
}

/// Each arc split by the other input, as XOR arcs are unate only under a `when`.
pub fn xx2() -> CellModel {
    let arcs = [
        ("A", "X", "!B", Sense::Positive),
        ("A", "X", "B", Sense::Negative),
        ("B", "X", "!A", Sense::Positive),
        ("B", "X", "A", Sense::Negative),
        ("A", "XN", "!B", Sense::Negative),
        ("A", "XN", "B", Sense::Positive),
        ("B", "XN", "!A", Sense::Negative),
        ("B", "XN", "A", Sense::Positive),
    ];
    CellModel {
        name: "xx2_hv".to_string(),
        area: 7.0 * SITE_AREA,
        inputs: vec![input("A", 0.0042, 0.0045), input("B", 0.0051, 0.0047)],
        outputs: vec![output("X", "(A^B)"), output("XN", "!(A^B)")],
        arcs: arcs.iter().enumerate().map(|(k, (input, output, when, sense))| arc(k, input, output, when, *sense)).collect(),
        leakage: vec![leakage("!A & !B", 0.02), leakage("A & !B", 0.03), leakage("!A & B", 0.03), leakage("A & B", 0.02)],
        notes: vec!["A and B reach X through pass devices.".to_string()],
    }
}

pub fn tap() -> CellModel {
    CellModel {
        name: "tap_hv".to_string(),
        area: SITE_AREA,
        inputs: Vec::new(),
        outputs: Vec::new(),
        arcs: Vec::new(),
        leakage: Vec::new(),
        notes: Vec::new(),
    }
}

/// Constant outputs and one leakage state with no condition.
pub fn tie() -> CellModel {
    CellModel {
        name: "tie_hv".to_string(),
        area: 3.0 * SITE_AREA,
        inputs: Vec::new(),
        outputs: vec![output("HI", "1"), output("LO", "0")],
        arcs: Vec::new(),
        leakage: vec![leakage("", 0.0004)],
        notes: Vec::new(),
    }
}
