//! One whole Liberty library for one characterised cell at one corner.

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};

use super::expr::{self, Expr};
use super::model::{Arc, CellModel, Corner, Sense, Table};

pub const SUPPLY: &str = "VDD";
pub const GROUND: &str = "VSS";

/// Leakage of these cells is below a pW, so it gets three more decimals than the rest (nW).
pub const LEAKAGE_DECIMALS: usize = 9;

/// Decimals of table values, indexes and capacitances (ns, pF, pJ).
pub const DECIMALS: usize = 6;
const VOLT_DECIMALS: usize = 3;
const TEMPERATURE_DECIMALS: usize = 2;
const AREA_DECIMALS: usize = 4;
const MOST_INPUTS: usize = 16;

/// Fixed-point text of a number. A value that rounds to zero is written without a minus sign.
pub fn fixed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    match text.strip_prefix('-') {
        Some(magnitude) if magnitude.chars().all(|c| c == '0' || c == '.') => magnitude.to_string(),
        _ => text,
    }
}

fn identifier(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_') && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn refuse(cell: &CellModel, message: impl Into<String>) -> Error {
    Error::in_file(&format!("cell {}", cell.name), message)
}

pub fn arc_name(arc: &Arc) -> String {
    if arc.when.trim().is_empty() {
        format!("{} -> {}", arc.input, arc.output)
    } else {
        format!("{} -> {} when '{}'", arc.input, arc.output, arc.when)
    }
}

fn sense_name(sense: Sense) -> &'static str {
    match sense {
        Sense::Positive => "positive_unate",
        Sense::Negative => "negative_unate",
    }
}

fn check_axis(axis: &[f64], name: &str) -> std::result::Result<(), String> {
    if axis.is_empty() {
        return Err(format!("its {name} index is empty"));
    }
    if axis.iter().any(|value| !value.is_finite()) {
        return Err(format!("its {name} index holds a value that is not a number"));
    }
    if axis[0] < 0.0 {
        return Err(format!("its {name} index starts below zero"));
    }
    if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("its {name} index does not rise"));
    }
    Ok(())
}

fn check_table(table: &Table) -> std::result::Result<(), String> {
    check_axis(&table.slews, "slew")?;
    check_axis(&table.loads, "load")?;
    if table.values.len() != table.slews.len() {
        return Err(format!("it has {} rows for {} slews", table.values.len(), table.slews.len()));
    }
    for (row, values) in table.values.iter().enumerate() {
        if values.len() != table.loads.len() {
            return Err(format!("its row {row} has {} values for {} loads", values.len(), table.loads.len()));
        }
        if let Some(load) = values.iter().position(|value| !value.is_finite()) {
            return Err(format!("its value at slew {row}, load {load} is {}", values[load]));
        }
    }
    Ok(())
}

/// The sense of `input` in `function` over the side states that `when` allows.
fn sense_of(function: &Expr, when: Option<&Expr>, input: &str, inputs: &[String]) -> std::result::Result<Sense, String> {
    let sides: Vec<&String> = inputs.iter().filter(|name| name.as_str() != input).collect();
    let (mut allowed, mut follows, mut opposes) = (false, false, false);
    for state in 0u32..1 << sides.len() {
        let mut levels: BTreeMap<String, bool> =
            sides.iter().enumerate().map(|(bit, name)| (name.to_string(), state >> bit & 1 == 1)).collect();
        if when.is_some_and(|condition| !condition.evaluate(&levels)) {
            continue;
        }
        allowed = true;
        levels.insert(input.to_string(), false);
        let low = function.evaluate(&levels);
        levels.insert(input.to_string(), true);
        let high = function.evaluate(&levels);
        follows |= !low && high;
        opposes |= low && !high;
    }
    match (allowed, follows, opposes) {
        (false, _, _) => Err("its when is never true".to_string()),
        (true, false, false) => Err("the function does not depend on the input where its when holds".to_string()),
        (true, true, true) => Err("the function is not unate in the input where its when holds".to_string()),
        (true, true, false) => Ok(Sense::Positive),
        (true, false, true) => Ok(Sense::Negative),
    }
}

/// The condition's value in every input state, so that two spellings of one condition compare equal.
fn truth(condition: &Expr, inputs: &[String]) -> Vec<bool> {
    (0u32..1 << inputs.len())
        .map(|state| {
            let levels = inputs.iter().enumerate().map(|(bit, name)| (name.clone(), state >> bit & 1 == 1)).collect();
            condition.evaluate(&levels)
        })
        .collect()
}

/// Refuses a model that Liberty cannot state or that contradicts itself, naming what is wrong.
pub fn check(cell: &CellModel) -> Result<()> {
    if !identifier(&cell.name) {
        return Err(refuse(cell, "the cell name is not an identifier"));
    }
    if !(cell.area.is_finite() && cell.area > 0.0) {
        return Err(refuse(cell, format!("the area is {}", cell.area)));
    }

    if cell.inputs.len() > MOST_INPUTS {
        return Err(refuse(
            cell,
            format!("{} inputs are more than the {MOST_INPUTS} whose states can be listed", cell.inputs.len()),
        ));
    }

    // pins
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();
    let mut names = BTreeSet::new();
    for name in inputs.iter().chain(cell.outputs.iter().map(|pin| &pin.name)) {
        if !identifier(name) {
            return Err(refuse(cell, format!("pin '{name}' is not an identifier")));
        }
        if name == SUPPLY || name == GROUND {
            return Err(refuse(cell, format!("{name} is a supply, not a signal pin")));
        }
        if !names.insert(name.clone()) {
            return Err(refuse(cell, format!("pin {name} is listed twice")));
        }
    }
    for pin in &cell.inputs {
        for (edge, value) in [("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(refuse(cell, format!("the {edge} capacitance of {} is {value}", pin.name)));
            }
        }
    }
    let mut functions = BTreeMap::new();
    for pin in &cell.outputs {
        let function = expr::parse(&pin.function)
            .map_err(|why| refuse(cell, format!("the function of {} cannot be read: {why}", pin.name)))?;
        if let Some(stranger) = function.pins().into_iter().find(|name| !inputs.contains(name)) {
            return Err(refuse(cell, format!("the function of {} names {stranger}, which is no input", pin.name)));
        }
        if !(pin.max_capacitance.is_finite() && pin.max_capacitance > 0.0) {
            return Err(refuse(cell, format!("the max_capacitance of {} is {}", pin.name, pin.max_capacitance)));
        }
        functions.insert(pin.name.clone(), function);
    }

    // arcs
    let mut seen = BTreeSet::new();
    let mut conditioned = BTreeMap::new();
    for arc in &cell.arcs {
        let name = arc_name(arc);
        if !inputs.contains(&arc.input) {
            return Err(refuse(cell, format!("arc {name} starts at {}, which is no input of the cell", arc.input)));
        }
        let Some(function) = functions.get(&arc.output) else {
            return Err(refuse(cell, format!("arc {name} ends at {}, which is no output of the cell", arc.output)));
        };
        let when = match arc.when.trim() {
            "" => None,
            text => Some(expr::parse(text).map_err(|why| refuse(cell, format!("the when of arc {name} cannot be read: {why}")))?),
        };
        if let Some(condition) = &when {
            if let Some(stranger) = condition.pins().into_iter().find(|pin| !inputs.contains(pin) || *pin == arc.input) {
                return Err(refuse(cell, format!("the when of arc {name} names {stranger}, which is no side input")));
            }
        }
        let key = (arc.input.clone(), arc.output.clone(), when.as_ref().map(|condition| truth(condition, &inputs)));
        if !seen.insert(key) {
            return Err(refuse(cell, format!("arc {name} is given twice")));
        }
        let pair = (arc.input.clone(), arc.output.clone());
        if *conditioned.entry(pair).or_insert(when.is_some()) != when.is_some() {
            return Err(refuse(cell, format!("arc {name} mixes arcs with and without a when from one input to one output")));
        }
        let sense =
            sense_of(function, when.as_ref(), &arc.input, &inputs).map_err(|why| refuse(cell, format!("arc {name}: {why}")))?;
        if sense != arc.sense {
            return Err(refuse(
                cell,
                format!("arc {name} is {}, and by the function it is {}", sense_name(arc.sense), sense_name(sense)),
            ));
        }
        for (kind, table) in tables(arc).into_iter().chain(power_tables(arc)) {
            check_table(table).map_err(|why| refuse(cell, format!("the {kind} table of arc {name} is refused: {why}")))?;
        }
        for (kind, table) in [("rise_transition", &arc.rise_transition), ("fall_transition", &arc.fall_transition)] {
            if table.values.iter().flatten().any(|value| *value <= 0.0) {
                return Err(refuse(cell, format!("the {kind} table of arc {name} holds a slew of zero or less")));
            }
        }
    }

    // leakage and notes
    let mut states = BTreeSet::new();
    for state in &cell.leakage {
        let when = match state.when.trim() {
            "" => None,
            text => Some(
                expr::parse(text).map_err(|why| refuse(cell, format!("leakage when '{}' cannot be read: {why}", state.when)))?,
            ),
        };
        if let Some(stranger) = when.iter().flat_map(Expr::pins).find(|pin| !inputs.contains(pin)) {
            return Err(refuse(cell, format!("leakage when '{}' names {stranger}, which is no input", state.when)));
        }
        if !states.insert(when.as_ref().map(|condition| truth(condition, &inputs))) {
            return Err(refuse(cell, format!("leakage when '{}' is given twice", state.when)));
        }
        if !(state.power.is_finite() && state.power >= 0.0) {
            return Err(refuse(cell, format!("leakage when '{}' is {} nW", state.when, state.power)));
        }
    }
    if let Some(note) = cell.notes.iter().find(|note| note.contains("*/")) {
        return Err(refuse(cell, format!("the note '{note}' would close its comment")));
    }
    Ok(())
}

fn tables(arc: &Arc) -> [(&'static str, &Table); 4] {
    [
        ("cell_rise", &arc.cell_rise),
        ("cell_fall", &arc.cell_fall),
        ("rise_transition", &arc.rise_transition),
        ("fall_transition", &arc.fall_transition),
    ]
}

fn power_tables(arc: &Arc) -> [(&'static str, &Table); 2] {
    [("rise_power", &arc.rise_power), ("fall_power", &arc.fall_power)]
}

fn shape(table: &Table) -> (usize, usize) {
    (table.slews.len(), table.loads.len())
}

fn axis(values: &[f64]) -> String {
    values.iter().map(|value| fixed(*value, DECIMALS)).collect::<Vec<_>>().join(", ")
}

struct Text {
    body: String,
}

impl Text {
    fn line(&mut self, depth: usize, text: impl AsRef<str>) {
        self.body.push_str(&"  ".repeat(depth));
        self.body.push_str(text.as_ref());
        self.body.push('\n');
    }

    fn attribute(&mut self, depth: usize, key: &str, value: impl AsRef<str>) {
        self.line(depth, format!("{key} : {};", value.as_ref()));
    }

    fn template(&mut self, kind: &str, name: &str, table: &Table) {
        self.line(1, format!("{kind} ({name}) {{"));
        self.attribute(2, "variable_1", "input_net_transition");
        self.attribute(2, "variable_2", "total_output_net_capacitance");
        self.line(2, format!("index_1 (\"{}\");", axis(&table.slews)));
        self.line(2, format!("index_2 (\"{}\");", axis(&table.loads)));
        self.line(1, "}");
    }

    fn table(&mut self, depth: usize, kind: &str, template: &str, table: &Table) {
        self.line(depth, format!("{kind} ({template}) {{"));
        self.line(depth + 1, format!("index_1 (\"{}\");", axis(&table.slews)));
        self.line(depth + 1, format!("index_2 (\"{}\");", axis(&table.loads)));
        let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", axis(row))).collect();
        let indent = " ".repeat("values (".len());
        self.line(depth + 1, format!("values ({}", rows.join(&format!(", \\\n{}{indent}", "  ".repeat(depth + 1)))) + ");");
        self.line(depth, "}");
    }
}

fn delay_template((slews, loads): (usize, usize)) -> String {
    format!("delay_{slews}x{loads}")
}

fn energy_template((slews, loads): (usize, usize)) -> String {
    format!("energy_{slews}x{loads}")
}

/// The Liberty library `library` holding `cell` alone, characterised at `corner`.
pub fn write_liberty(cell: &CellModel, corner: &Corner, library: &str) -> Result<String> {
    check(cell)?;
    if !identifier(library) || !identifier(&corner.name) {
        return Err(refuse(cell, format!("library '{library}' or corner '{}' is not an identifier", corner.name)));
    }
    if !(corner.vdd.is_finite() && corner.vdd > 0.0 && corner.temp.is_finite()) {
        return Err(refuse(cell, format!("corner {} has vdd {} and temperature {}", corner.name, corner.vdd, corner.temp)));
    }
    let vdd = fixed(corner.vdd, VOLT_DECIMALS);
    let temperature = fixed(corner.temp, TEMPERATURE_DECIMALS);
    let mut text = Text { body: String::new() };

    // header
    text.line(0, format!("/* Generated by udgrid char for {} at corner {}; do not edit. */", cell.name, corner.name));
    text.line(0, format!("library ({library}) {{"));
    text.attribute(1, "delay_model", "table_lookup");
    text.attribute(1, "time_unit", "\"1ns\"");
    text.attribute(1, "voltage_unit", "\"1V\"");
    text.attribute(1, "current_unit", "\"1mA\"");
    text.line(1, "capacitive_load_unit (1, pf);");
    text.attribute(1, "leakage_power_unit", "\"1nW\"");
    text.attribute(1, "pulling_resistance_unit", "\"1kohm\"");
    for edge in ["rise", "fall"] {
        text.attribute(1, &format!("input_threshold_pct_{edge}"), "50");
        text.attribute(1, &format!("output_threshold_pct_{edge}"), "50");
        text.attribute(1, &format!("slew_lower_threshold_pct_{edge}"), "20");
        text.attribute(1, &format!("slew_upper_threshold_pct_{edge}"), "80");
    }
    text.attribute(1, "slew_derate_from_library", "1.0");
    text.attribute(1, "nom_process", "1");
    text.attribute(1, "nom_voltage", &vdd);
    text.attribute(1, "nom_temperature", &temperature);
    text.line(1, format!("operating_conditions ({}) {{", corner.name));
    text.attribute(2, "process", "1");
    text.attribute(2, "voltage", &vdd);
    text.attribute(2, "temperature", &temperature);
    text.line(1, "}");
    text.attribute(1, "default_operating_conditions", &corner.name);
    text.line(1, format!("voltage_map ({SUPPLY}, {vdd});"));
    text.line(1, format!("voltage_map ({GROUND}, {});", fixed(0.0, VOLT_DECIMALS)));

    // templates, each with the indexes of the first table of its shape
    let mut delays = BTreeMap::new();
    let mut energies = BTreeMap::new();
    for arc in &cell.arcs {
        for (_, table) in tables(arc) {
            delays.entry(shape(table)).or_insert(table);
        }
        for (_, table) in power_tables(arc) {
            energies.entry(shape(table)).or_insert(table);
        }
    }
    for (&size, table) in &delays {
        text.template("lu_table_template", &delay_template(size), table);
    }
    for (&size, table) in &energies {
        text.template("power_lut_template", &energy_template(size), table);
    }

    // cell
    text.line(1, format!("cell ({}) {{", cell.name));
    if !cell.notes.is_empty() {
        text.line(2, "/*");
        for note in &cell.notes {
            text.line(2, format!(" * {note}").trim_end());
        }
        text.line(2, " */");
    }
    text.attribute(2, "area", fixed(cell.area, AREA_DECIMALS));
    if !cell.leakage.is_empty() {
        text.attribute(2, "cell_leakage_power", fixed(cell.cell_leakage(), LEAKAGE_DECIMALS));
    }
    for (name, kind) in [(SUPPLY, "primary_power"), (GROUND, "primary_ground")] {
        text.line(2, format!("pg_pin ({name}) {{"));
        text.attribute(3, "voltage_name", name);
        text.attribute(3, "pg_type", kind);
        text.line(2, "}");
    }
    for state in &cell.leakage {
        text.line(2, "leakage_power () {");
        if !state.when.trim().is_empty() {
            text.attribute(3, "when", format!("\"{}\"", liberty_text(&state.when)));
        }
        text.attribute(3, "value", fixed(state.power, LEAKAGE_DECIMALS));
        text.line(2, "}");
    }

    for pin in &cell.inputs {
        text.line(2, format!("pin ({}) {{", pin.name));
        text.attribute(3, "direction", "input");
        text.attribute(3, "related_power_pin", SUPPLY);
        text.attribute(3, "related_ground_pin", GROUND);
        text.attribute(3, "capacitance", fixed(pin.capacitance(), DECIMALS));
        text.attribute(3, "rise_capacitance", fixed(pin.rise_capacitance, DECIMALS));
        text.attribute(3, "fall_capacitance", fixed(pin.fall_capacitance, DECIMALS));
        text.line(2, "}");
    }

    for pin in &cell.outputs {
        let arcs: Vec<&Arc> = cell.arcs.iter().filter(|arc| arc.output == pin.name).collect();
        text.line(2, format!("pin ({}) {{", pin.name));
        text.attribute(3, "direction", "output");
        text.attribute(3, "function", format!("\"{}\"", liberty_text(&pin.function)));
        text.attribute(3, "related_power_pin", SUPPLY);
        text.attribute(3, "related_ground_pin", GROUND);
        text.attribute(3, "max_capacitance", fixed(pin.max_capacitance, DECIMALS));
        for arc in &arcs {
            text.line(3, "timing () {");
            text.attribute(4, "related_pin", format!("\"{}\"", arc.input));
            text.attribute(4, "timing_sense", sense_name(arc.sense));
            if !arc.when.trim().is_empty() {
                text.attribute(4, "when", format!("\"{}\"", liberty_text(&arc.when)));
                text.attribute(4, "sdf_cond", format!("\"{}\"", verilog_text(&arc.when)));
            }
            for (kind, table) in tables(arc) {
                text.table(4, kind, &delay_template(shape(table)), table);
            }
            text.line(3, "}");
        }
        for arc in &arcs {
            text.line(3, "internal_power () {");
            text.attribute(4, "related_pin", format!("\"{}\"", arc.input));
            if !arc.when.trim().is_empty() {
                text.attribute(4, "when", format!("\"{}\"", liberty_text(&arc.when)));
            }
            for (kind, table) in power_tables(arc) {
                text.table(4, kind, &energy_template(shape(table)), table);
            }
            text.line(3, "}");
        }
        text.line(2, "}");
    }
    text.line(1, "}");
    text.line(0, "}");
    Ok(text.body)
}

/// Expressions are rewritten in one spelling after `check` has read them all.
fn liberty_text(source: &str) -> String {
    expr::parse(source).expect("checked before writing").liberty()
}

pub(crate) fn verilog_text(source: &str) -> String {
    expr::parse(source).expect("checked before writing").verilog()
}

#[cfg(test)]
mod tests {
    use super::super::samples::{inverter, tap, tie, typical, xx2};
    use super::*;

    fn count(text: &str, needle: &str) -> usize {
        text.matches(needle).count()
    }

    /// The text of every group that starts with `head`, up to its closing brace.
    fn groups<'a>(text: &'a str, head: &str) -> Vec<&'a str> {
        let mut found = Vec::new();
        let mut rest = text;
        while let Some(start) = rest.find(head) {
            let mut depth = 0;
            let mut end = start;
            for (offset, c) in rest[start..].char_indices() {
                match c {
                    '{' => depth += 1,
                    '}' => {
                        depth -= 1;
                        if depth == 0 {
                            end = start + offset + 1;
                            break;
                        }
                    }
                    _ => {}
                }
            }
            found.push(&rest[start..end]);
            rest = &rest[end..];
        }
        found
    }

    fn refused_with(cell: &CellModel, words: &str) {
        match write_liberty(cell, &typical(), "hvadders_typ") {
            Ok(_) => panic!("a model with '{words}' was written"),
            Err(error) => assert!(error.to_string().contains(words), "'{error}' does not say '{words}'"),
        }
    }

    #[test]
    fn first_line_says_generated() {
        let text = write_liberty(&inverter(), &typical(), "hvadders_typ").unwrap();
        let first = text.lines().next().unwrap();
        assert!(first.starts_with("/* Generated by udgrid char") && first.contains("do not edit"), "{first}");
        assert!(text.lines().nth(1).unwrap().starts_with("library (hvadders_typ) {"));
    }

    #[test]
    fn header_states_units_thresholds_and_corner() {
        let text = write_liberty(&inverter(), &typical(), "hvadders_typ").unwrap();
        for line in [
            "  delay_model : table_lookup;",
            "  time_unit : \"1ns\";",
            "  voltage_unit : \"1V\";",
            "  current_unit : \"1mA\";",
            "  capacitive_load_unit (1, pf);",
            "  leakage_power_unit : \"1nW\";",
            "  pulling_resistance_unit : \"1kohm\";",
            "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1.0;",
            "  nom_voltage : 3.300;",
            "  nom_temperature : 25.00;",
            "  operating_conditions (typ) {",
            "  default_operating_conditions : typ;",
            "  voltage_map (VDD, 3.300);",
            "  voltage_map (VSS, 0.000);",
        ] {
            assert!(text.contains(&format!("{line}\n")), "missing: {line}");
        }
        assert_eq!(count(&text, "_threshold_pct_"), 8);
    }

    #[test]
    fn slow_corner_is_stated() {
        let slow = Corner { name: "slow".to_string(), process: "ss".to_string(), vdd: 3.0, temp: 125.0 };
        let text = write_liberty(&inverter(), &slow, "hvadders_slow").unwrap();
        assert!(text.contains("  nom_voltage : 3.000;\n  nom_temperature : 125.00;\n  operating_conditions (slow) {\n"));
        assert!(text.contains("    voltage : 3.000;\n    temperature : 125.00;\n"));
    }

    #[test]
    fn templates_take_the_tables_indexes() {
        let text = write_liberty(&inverter(), &typical(), "hvadders_typ").unwrap();
        let templates = groups(&text, "lu_table_template (");
        assert_eq!(templates.len(), 1);
        assert!(templates[0].starts_with("lu_table_template (delay_5x5) {"));
        assert!(templates[0].contains("variable_1 : input_net_transition;"));
        assert!(templates[0].contains("variable_2 : total_output_net_capacitance;"));
        assert!(templates[0].contains("index_1 (\"0.020000, 0.050000, 0.100000, 0.200000, 0.500000\");"));
        assert!(templates[0].contains("index_2 (\"0.001000, 0.005000, 0.010000, 0.020000, 0.050000\");"));
        assert_eq!(groups(&text, "power_lut_template (energy_5x5)").len(), 1);
    }

    #[test]
    fn inverter_pins_and_arc() {
        let text = write_liberty(&inverter(), &typical(), "hvadders_typ").unwrap();
        let input = groups(&text, "pin (A)")[0];
        for line in [
            "direction : input;",
            "related_power_pin : VDD;",
            "related_ground_pin : VSS;",
            "capacitance : 0.002100;",
            "rise_capacitance : 0.002100;",
            "fall_capacitance : 0.001900;",
        ] {
            assert!(input.contains(line), "pin A lacks {line}");
        }
        let output = groups(&text, "pin (Y)")[0];
        assert!(output.contains("function : \"!A\";"));
        assert!(output.contains("max_capacitance : 0.050000;"));
        let timing = groups(output, "timing ()");
        assert_eq!(timing.len(), 1);
        assert!(timing[0].contains("related_pin : \"A\";") && timing[0].contains("timing_sense : negative_unate;"));
        assert!(!timing[0].contains("when") && !timing[0].contains("sdf_cond"));
        assert_eq!(groups(output, "internal_power ()").len(), 1);
        assert!(text.contains("pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n"));
        assert!(text.contains("pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n"));
    }

    #[test]
    fn every_xx2_arc_is_written_with_its_when_and_sense() {
        let cell = xx2();
        let text = write_liberty(&cell, &typical(), "hvadders_typ").unwrap();
        assert_eq!(count(&text, "timing () {"), 8);
        assert_eq!(count(&text, "internal_power () {"), 8);
        for arc in &cell.arcs {
            let pin = groups(&text, &format!("pin ({}) {{", arc.output))[0];
            let when = format!("when : \"{}\";", expr::parse(&arc.when).unwrap().liberty());
            let sense = if arc.sense == Sense::Positive { "positive_unate" } else { "negative_unate" };
            let related = format!("related_pin : \"{}\";", arc.input);
            let timing: Vec<&str> =
                groups(pin, "timing ()").into_iter().filter(|group| group.contains(&related) && group.contains(&when)).collect();
            assert_eq!(timing.len(), 1, "arc {}", arc_name(arc));
            assert!(timing[0].contains(&format!("timing_sense : {sense};")), "arc {}", arc_name(arc));
            let sdf = format!("sdf_cond : \"{}\";", expr::parse(&arc.when).unwrap().verilog());
            assert!(timing[0].contains(&sdf), "arc {} lacks {sdf}", arc_name(arc));
            let power: Vec<&str> = groups(pin, "internal_power ()")
                .into_iter()
                .filter(|group| group.contains(&related) && group.contains(&when))
                .collect();
            assert_eq!(power.len(), 1, "arc {}", arc_name(arc));
        }
        assert!(text.contains("function : \"A ^ B\";") && text.contains("function : \"!(A ^ B)\";"));
    }

    #[test]
    fn tables_are_five_by_five() {
        let text = write_liberty(&xx2(), &typical(), "hvadders_typ").unwrap();
        let kinds = [
            "cell_rise (delay_5x5)",
            "cell_fall (delay_5x5)",
            "rise_transition (delay_5x5)",
            "fall_transition (delay_5x5)",
            "rise_power (energy_5x5)",
            "fall_power (energy_5x5)",
        ];
        for kind in kinds {
            let found = groups(&text, kind);
            assert_eq!(found.len(), 8, "{kind}");
            for table in found {
                let values = &table[table.find("values (").unwrap()..];
                let rows: Vec<&str> = values.split('"').skip(1).step_by(2).collect();
                assert_eq!(rows.len(), 5, "{table}");
                assert!(rows.iter().all(|row| row.split(", ").count() == 5), "{table}");
            }
        }
    }

    #[test]
    fn leakage_states_and_their_mean() {
        let text = write_liberty(&xx2(), &typical(), "hvadders_typ").unwrap();
        assert_eq!(count(&text, "leakage_power () {"), 4);
        assert!(text.contains("leakage_power () {\n      when : \"A & !B\";\n      value : 0.030000000;\n"));
        assert!(text.contains("cell_leakage_power : 0.025000000;"));
    }

    #[test]
    fn capacitance_is_the_larger_edge_in_either_order() {
        let mut cell = inverter();
        cell.inputs[0].rise_capacitance = 0.0031;
        cell.inputs[0].fall_capacitance = 0.0032;
        let text = write_liberty(&cell, &typical(), "hvadders_typ").unwrap();
        assert!(text.contains("      capacitance : 0.003200;\n"));
        cell.inputs[0].rise_capacitance = 0.0033;
        let text = write_liberty(&cell, &typical(), "hvadders_typ").unwrap();
        assert!(text.contains("      capacitance : 0.003300;\n"));
    }

    #[test]
    fn notes_become_a_comment() {
        let text = write_liberty(&xx2(), &typical(), "hvadders_typ").unwrap();
        assert!(text
            .contains("  cell (xx2_hv) {\n    /*\n     * A and B reach X through pass devices.\n     */\n    area : 33.8688;\n"));
    }

    #[test]
    fn same_model_gives_same_bytes() {
        let first = write_liberty(&xx2(), &typical(), "hvadders_typ").unwrap();
        let second = write_liberty(&xx2().clone(), &typical(), "hvadders_typ").unwrap();
        assert_eq!(first, second);
    }

    #[test]
    fn numbers_are_fixed_point() {
        assert_eq!(fixed(0.1, 6), "0.100000");
        assert_eq!(fixed(1.0 / 3.0, 6), "0.333333");
        assert_eq!(fixed(2.0 / 3.0, 6), "0.666667");
        assert_eq!(fixed(-0.0, 6), "0.000000");
        assert_eq!(fixed(-0.0000004, 6), "0.000000");
        assert_eq!(fixed(-0.0000006, 6), "-0.000001");
        assert_eq!(fixed(-0.21, 6), "-0.210000");
        assert_eq!(fixed(1234.5, 3), "1234.500");
        assert_eq!(fixed(3.3, 3), "3.300");
    }

    #[test]
    fn negative_energy_is_written() {
        let mut cell = xx2();
        cell.arcs[0].rise_power.values[0][0] = -0.21;
        let text = write_liberty(&cell, &typical(), "hvadders_typ").unwrap();
        assert!(text.contains("\"-0.210000, "));
    }

    #[test]
    fn tap_has_supplies_only() {
        let text = write_liberty(&tap(), &typical(), "hvadders_typ").unwrap();
        assert!(text.contains("  cell (tap_hv) {\n    area : 4.8384;\n    pg_pin (VDD) {"));
        assert_eq!(count(&text, "pin ("), 2);
        assert!(!text.contains("_template (") && !text.contains("leakage_power ("));
        assert!(text.ends_with("    }\n  }\n}\n"));
    }

    #[test]
    fn tie_has_constant_functions_and_no_arcs() {
        let text = write_liberty(&tie(), &typical(), "hvadders_typ").unwrap();
        assert!(!text.contains("_template (") && !text.contains("timing ()") && !text.contains("internal_power ()"));
        assert!(!text.contains("direction : input;") && !text.contains("when :"));
        assert!(text.contains("    cell_leakage_power : 0.000400000;\n"));
        assert!(text.contains("    leakage_power () {\n      value : 0.000400000;\n    }\n"));
        for (pin, function) in [("HI", "1"), ("LO", "0")] {
            let group = groups(&text, &format!("pin ({pin})"))[0];
            assert!(group.contains("direction : output;"), "{pin}");
            assert!(group.contains(&format!("function : \"{function}\";")), "{pin}");
        }
    }

    #[test]
    fn tie_function_that_names_a_pin_is_refused() {
        let mut cell = tie();
        cell.outputs[0].function = "A".to_string();
        refused_with(&cell, "the function of HI names A, which is no input");
        let mut cell = tie();
        cell.leakage[0].when = "HI".to_string();
        refused_with(&cell, "leakage when 'HI' names HI, which is no input");
    }

    #[test]
    fn short_row_is_refused() {
        let mut cell = xx2();
        cell.arcs[3].cell_fall.values[2].pop();
        refused_with(&cell, "the cell_fall table of arc B -> X when 'A' is refused: its row 2 has 4 values for 5 loads");
    }

    #[test]
    fn missing_row_is_refused() {
        let mut cell = inverter();
        cell.arcs[0].fall_power.values.pop();
        refused_with(&cell, "the fall_power table of arc A -> Y is refused: it has 4 rows for 5 slews");
    }

    #[test]
    fn not_a_number_is_refused() {
        let mut cell = inverter();
        cell.arcs[0].cell_rise.values[1][3] = f64::NAN;
        refused_with(&cell, "its value at slew 1, load 3 is NaN");
        let mut cell = inverter();
        cell.arcs[0].rise_power.values[4][4] = f64::INFINITY;
        refused_with(&cell, "its value at slew 4, load 4 is inf");
        let mut cell = inverter();
        cell.arcs[0].cell_rise.loads[2] = f64::NAN;
        refused_with(&cell, "its load index holds a value that is not a number");
        let mut cell = inverter();
        cell.inputs[0].fall_capacitance = f64::NAN;
        refused_with(&cell, "the fall capacitance of A is NaN");
        let mut cell = inverter();
        cell.leakage[0].power = f64::NEG_INFINITY;
        refused_with(&cell, "leakage when '!A' is -inf nW");
    }

    #[test]
    fn index_that_does_not_rise_is_refused() {
        let mut cell = inverter();
        cell.arcs[0].cell_rise.slews[3] = cell.arcs[0].cell_rise.slews[2];
        refused_with(&cell, "its slew index does not rise");
        let mut cell = inverter();
        cell.arcs[0].cell_rise.loads[0] = -0.001;
        refused_with(&cell, "its load index starts below zero");
        let mut cell = inverter();
        cell.arcs[0].cell_rise.loads[0] = 0.0;
        assert!(write_liberty(&cell, &typical(), "hvadders_typ").is_ok());
    }

    #[test]
    fn slew_of_zero_is_refused() {
        let mut cell = inverter();
        cell.arcs[0].fall_transition.values[0][0] = 0.0;
        refused_with(&cell, "the fall_transition table of arc A -> Y holds a slew of zero or less");
        cell.arcs[0].fall_transition.values[0][0] = 0.000001;
        assert!(write_liberty(&cell, &typical(), "hvadders_typ").is_ok());
    }

    #[test]
    fn arc_to_an_unknown_pin_is_refused() {
        let mut cell = inverter();
        cell.arcs[0].output = "Z".to_string();
        refused_with(&cell, "arc A -> Z ends at Z, which is no output of the cell");
        let mut cell = inverter();
        cell.arcs[0].input = "B".to_string();
        refused_with(&cell, "arc B -> Y starts at B, which is no input of the cell");
        let mut cell = xx2();
        cell.arcs[0].when = "!C".to_string();
        refused_with(&cell, "the when of arc A -> X when '!C' names C, which is no side input");
        let mut cell = xx2();
        cell.arcs[0].when = "!A".to_string();
        refused_with(&cell, "names A, which is no side input");
        let mut cell = inverter();
        cell.outputs[0].function = "!B".to_string();
        refused_with(&cell, "the function of Y names B, which is no input");
        let mut cell = xx2();
        cell.leakage[0].when = "A & !C".to_string();
        refused_with(&cell, "leakage when 'A & !C' names C, which is no input");
    }

    #[test]
    fn sense_against_the_function_is_refused() {
        let mut cell = xx2();
        cell.arcs[0].sense = Sense::Negative;
        refused_with(&cell, "arc A -> X when '!B' is negative_unate, and by the function it is positive_unate");
        let mut cell = inverter();
        cell.arcs[0].sense = Sense::Positive;
        refused_with(&cell, "arc A -> Y is positive_unate, and by the function it is negative_unate");
    }

    #[test]
    fn xor_arc_without_when_is_refused() {
        let mut cell = xx2();
        cell.arcs.retain(|arc| !(arc.input == "A" && arc.output == "X" && arc.when == "B"));
        cell.arcs[0].when = String::new();
        refused_with(&cell, "arc A -> X: the function is not unate in the input where its when holds");
    }

    #[test]
    fn arc_that_cannot_happen_is_refused() {
        let mut cell = xx2();
        cell.arcs[0].when = "B & !B".to_string();
        refused_with(&cell, "its when is never true");
        let mut cell = xx2();
        cell.outputs[0].function = "B".to_string();
        refused_with(&cell, "arc A -> X when '!B': the function does not depend on the input where its when holds");
    }

    #[test]
    fn repeated_or_mixed_arcs_are_refused() {
        let mut cell = xx2();
        cell.arcs[1] = cell.arcs[0].clone();
        cell.arcs[1].when = "B'".to_string();
        refused_with(&cell, "arc A -> X when 'B'' is given twice");
        let mut cell = inverter();
        let mut copy = cell.arcs[0].clone();
        copy.when = "1".to_string();
        cell.arcs.push(copy);
        refused_with(&cell, "mixes arcs with and without a when");
    }

    #[test]
    fn garbled_expressions_are_refused() {
        let mut cell = xx2();
        cell.arcs[2].when = "(A".to_string();
        refused_with(&cell, "the when of arc B -> X when '(A' cannot be read");
        let mut cell = inverter();
        cell.outputs[0].function = "A ~ A".to_string();
        refused_with(&cell, "the function of Y cannot be read: '~' is no Liberty operator");
        let mut cell = inverter();
        cell.outputs[0].function = String::new();
        refused_with(&cell, "the function of Y cannot be read: it is empty");
    }

    #[test]
    fn bad_names_and_values_are_refused() {
        let mut cell = inverter();
        cell.name = "inv 1".to_string();
        refused_with(&cell, "the cell name is not an identifier");
        let mut cell = inverter();
        cell.inputs[0].name = "VDD".to_string();
        refused_with(&cell, "VDD is a supply, not a signal pin");
        let mut cell = xx2();
        cell.inputs[1].name = "A".to_string();
        refused_with(&cell, "pin A is listed twice");
        let mut cell = inverter();
        cell.area = 0.0;
        refused_with(&cell, "the area is 0");
        let mut cell = inverter();
        cell.inputs[0].rise_capacitance = 0.0;
        refused_with(&cell, "the rise capacitance of A is 0");
        let mut cell = inverter();
        cell.leakage[1].power = -0.001;
        refused_with(&cell, "leakage when 'A' is -0.001 nW");
        let mut cell = inverter();
        cell.outputs[0].max_capacitance = f64::NAN;
        refused_with(&cell, "the max_capacitance of Y is NaN");
        let mut cell = xx2();
        cell.notes.push("ends */ early".to_string());
        refused_with(&cell, "would close its comment");
        let mut cell = xx2();
        cell.leakage[3].when = "B & !A".to_string();
        refused_with(&cell, "leakage when 'B & !A' is given twice");
    }

    #[test]
    fn bad_corner_is_refused() {
        let mut corner = typical();
        corner.vdd = f64::NAN;
        assert!(write_liberty(&inverter(), &corner, "hvadders_typ").is_err());
        assert!(write_liberty(&inverter(), &typical(), "hvadders typ").is_err());
    }
}
