//! What characterisation measures, in the units that the Liberty files use:
//! ns, pF, pJ (energy per transition), nW and V.

/// One corner of the specification.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    /// `tt` or `ss`
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// The section of the kit's cornerMOShv.lib that holds this process.
    pub fn model_section(&self) -> String {
        format!("mos_{}", self.process)
    }
}

/// A two-dimensional table: input slew (ns, 20 % to 80 %) by output load (pF).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
}

/// Whether the output follows the input (positive) or opposes it (negative) in a side state.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

/// One timing and power arc from an input to an output, in one state of the side inputs.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    /// Liberty condition on the side inputs, for example "!B & CI"; empty when there are none.
    pub when: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// energy of an output rise and an output fall, from the supplies, less leakage and less
    /// the load's CV2 where the supplies charge it (pJ)
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// charge over swing at the lightest table load, worst side state (pF)
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

impl InputPin {
    pub fn capacitance(&self) -> f64 {
        self.rise_capacitance.max(self.fall_capacitance)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    /// Liberty function, for example "(A^B)" or "!A"
    pub function: String,
    /// the largest table load (pF)
    pub max_capacitance: f64,
}

/// Leakage power in one input state (nW).
#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    /// Liberty condition over every input, for example "A & !B"
    pub when: String,
    pub power: f64,
}

/// A characterised cell at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub arcs: Vec<Arc>,
    pub leakage: Vec<Leakage>,
    /// lines for the cell's comment in the Liberty file, such as an unrestored pass depth
    pub notes: Vec<String>,
}

impl CellModel {
    /// The mean of the leakage states, for cell_leakage_power.
    pub fn cell_leakage(&self) -> f64 {
        if self.leakage.is_empty() {
            return 0.0;
        }
        self.leakage.iter().map(|state| state.power).sum::<f64>() / self.leakage.len() as f64
    }
}

/// The corners of the specification's limits file.
pub fn load_corners(path: &str) -> crate::error::Result<Vec<Corner>> {
    use crate::error::Error;
    let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
    let value: toml::Value = text.parse().map_err(|e| Error::in_file(path, format!("{e}")))?;
    let corners = value
        .get("corner")
        .and_then(|corners| corners.as_array())
        .ok_or_else(|| Error::in_file(path, "no [[corner]]"))?;
    corners
        .iter()
        .map(|corner| {
            let text = |key: &str| corner.get(key).and_then(|v| v.as_str()).map(str::to_string);
            let number = |key: &str| corner.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)));
            match (text("name"), text("process"), number("vdd"), number("temp")) {
                (Some(name), Some(process), Some(vdd), Some(temp)) if process == "tt" || process == "ss" => {
                    Ok(Corner { name, process, vdd, temp })
                }
                _ => Err(Error::in_file(path, "a [[corner]] needs name, process (tt or ss), vdd and temp")),
            }
        })
        .collect()
}
