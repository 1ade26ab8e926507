//! Decks for one cell at one corner, one ngspice session to run them, and the tables read back.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::char::function::Logic;
use crate::char::measure::{Edge, Waveforms};
use crate::char::model::{Arc, CellModel, Corner, InputPin, Leakage, OutputPin, Sense, Table};
use crate::char::plan::{arcs, PlannedArc};
use crate::error::{Error, Result};

/// Input slews (ns, 20 % to 80 %) of every table and the loads (pF) that every cell's load axis
/// starts from. Steps of about 1.4 keep a timer's linear reading between points within 5 % or
/// 2 ps, because delay and slew bend sharply in the input slew where a pass device follows its input.
pub const SLEWS: [f64; 14] = [0.05, 0.07, 0.1, 0.15, 0.2, 0.25, 0.35, 0.5, 0.7, 0.95, 1.3, 1.65, 2.0, 2.5];
pub const BASE_LOADS: [f64; 9] = [0.002, 0.003, 0.0045, 0.0067, 0.01, 0.014, 0.02, 0.028, 0.04];

/// The widest step that an axis keeps as it is, the step that a wider one is split into, and the
/// least ratio between a base load and an output's max_capacitance below which the base load
/// gives way to it.
const LOAD_WIDEST: f64 = 1.5 + 1e-9;
const LOAD_STEP: f64 = 1.45;
const LOAD_GAP: f64 = 1.15;

/// The table entry of the Verilog path delays: slew 0.15 ns and load 0.01 pF.
pub const SPECIFY_AT: (f64, f64) = (0.15, 0.01);

/// Row and column of a slew and a load that lie on the grid of a cell's load axis.
pub fn entry((slew, load): (f64, f64), loads: &[f64]) -> Result<(usize, usize)> {
    let row = SLEWS.iter().position(|value| *value == slew);
    let column = loads.iter().position(|value| *value == load);
    match (row, column) {
        (Some(row), Some(column)) => Ok((row, column)),
        _ => Err(Error::in_file("udgrid char", format!("slew {slew} ns and load {load} pF are not a table entry"))),
    }
}

/// A cell's load axis: the base loads, every output's max_capacitance as a point of its own, and
/// geometric steps of at most LOAD_STEP where a step is wider than 1.5. A base load within LOAD_GAP of a
/// max_capacitance gives way to it, and the axis ends at the largest max_capacitance.
pub fn load_axis(limits: &[f64]) -> Result<Vec<f64>> {
    let refuse = |message: String| Error::in_file("udgrid char", message);
    if limits.is_empty() || limits.iter().any(|limit| !(limit.is_finite() && *limit > 0.0)) {
        return Err(refuse(format!("the max_capacitance values {limits:?} must be positive")));
    }
    let largest = limits.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let mut axis: Vec<f64> = BASE_LOADS
        .iter()
        .cloned()
        .filter(|load| *load < largest && limits.iter().all(|limit| (load / limit).max(limit / load) >= LOAD_GAP))
        .collect();
    axis.extend_from_slice(limits);
    axis.sort_by(|a, b| a.partial_cmp(b).unwrap());
    axis.dedup();

    // fill every wide step with equal ratios, on a 0.1 fF grid
    let mut filled = vec![axis[0]];
    for pair in axis.windows(2) {
        let ratio = pair[1] / pair[0];
        let steps = if ratio <= LOAD_WIDEST { 1 } else { (ratio.ln() / LOAD_STEP.ln()).ceil() as i32 };
        for k in 1..steps {
            let point = (pair[0] * ratio.powf(k as f64 / steps as f64) * 1e4).round() / 1e4;
            filled.push(point);
        }
        filled.push(pair[1]);
    }
    if !filled.contains(&SPECIFY_AT.1) {
        return Err(refuse(format!("a max_capacitance within {LOAD_GAP} of {} pF takes the Verilog's table entry", SPECIFY_AT.1)));
    }
    Ok(filled)
}

/// Each output's max_capacitance (pF) from the [max_capacitance] table of a TOML file, where every
/// cell is an inline table of its outputs. Every output must be there, and no other.
pub fn read_max_capacitance(path: &str, text: &str, cell: &str, outputs: &[String]) -> Result<BTreeMap<String, f64>> {
    let refuse = |message: String| Error::in_file(path, message);
    let value: toml::Value = text.parse().map_err(|e| refuse(format!("{e}")))?;
    let table = value
        .get("max_capacitance")
        .and_then(|table| table.get(cell))
        .and_then(|entry| entry.as_table())
        .ok_or_else(|| refuse(format!("no max_capacitance for {cell}")))?;
    let mut found = BTreeMap::new();
    for (name, value) in table {
        if !outputs.contains(name) {
            return Err(refuse(format!("{cell} has no output {name}")));
        }
        let load = value
            .as_float()
            .filter(|load| load.is_finite() && *load > 0.0)
            .ok_or_else(|| refuse(format!("the max_capacitance of {cell}/{name} must be a positive number of pF")))?;
        found.insert(name.clone(), load);
    }
    if let Some(missing) = outputs.iter().find(|output| !found.contains_key(*output)) {
        return Err(refuse(format!("no max_capacitance for {cell}/{missing}")));
    }
    Ok(found)
}

/// Time from the start of a run to the first input edge, and the settling time allowed after
/// each ramp (s). The window must hold the slowest output of the slow corner at the largest load,
/// where a sharp input gives an output slew of 2.5 ns, which settles within 5 % of the rail after
/// about 5.4 ns.
const START: f64 = 0.1e-9;
const SETTLE: f64 = 7e-9;

/// The longest transient step (s). On FA18 at typ, 50 ps moved a delay by 0.4 ps against 10 ps
/// and took a third of the time, because the PSP devices dominate the run.
const STEP_LIMIT: f64 = 50e-12;

/// A cell to characterise and where its views are.
#[derive(Debug, Clone)]
pub struct CellSource {
    pub name: String,
    pub netlist: PathBuf,
    pub logic: Logic,
    pub area: f64,
    /// max_capacitance of each output (pF), and each output's load axis, which ends there
    pub max_capacitance: BTreeMap<String, f64>,
    pub loads: BTreeMap<String, Vec<f64>>,
}

impl CellSource {
    /// The load axis of an arc's output.
    pub fn axis(&self, arc: &PlannedArc) -> &[f64] {
        self.loads.get(&arc.output).map(Vec::as_slice).unwrap_or(&[])
    }

    /// The first instance of each arc in a batch, where every arc has one instance for each load
    /// of its own axis, and the count of all instances.
    pub fn instances(&self, planned: &[PlannedArc]) -> (Vec<usize>, usize) {
        let mut first = Vec::new();
        let mut count = 0;
        for arc in planned {
            first.push(count);
            count += self.axis(arc).len();
        }
        (first, count)
    }
}

/// The ramp's full duration for a 20 % to 80 % slew.
pub fn ramp(slew_ns: f64) -> f64 {
    slew_ns * 1e-9 / 0.6
}

fn window(slew_ns: f64) -> f64 {
    ramp(slew_ns) + SETTLE
}

/// The ports of the netlist's subcircuit, in order.
pub fn subckt_ports(path: &Path, cell: &str) -> Result<Vec<String>> {
    let name = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(&name, format!("cannot read: {e}")))?;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") {
            if !words[1].eq_ignore_ascii_case(cell) {
                return Err(Error::at(&name, index + 1, format!("the subcircuit is {}, not {cell}", words[1])));
            }
            return Ok(words[2..].iter().map(|port| port.to_string()).collect());
        }
    }
    Err(Error::in_file(&name, format!("no .subckt {cell}")))
}

/// The cell's area from the SIZE statement of its LEF (um2).
pub fn lef_area(path: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") {
            let number = |word: Option<&&str>| word.and_then(|w| w.parse::<f64>().ok());
            return match (number(words.get(1)), words.get(2), number(words.get(3))) {
                (Some(width), Some(&"BY"), Some(height)) => Ok(width * height),
                _ => Err(Error::at(path, index + 1, "cannot read SIZE")),
            };
        }
    }
    Err(Error::in_file(path, "no SIZE"))
}

/// Gear integration, because the trapezoidal rule rings in the current of a supply that has
/// wiring capacitance straight across it, and a tight truncation tolerance, because the
/// step limit alone leaves too few points on a fast edge to read a 20 % to 80 % slew.
const OPTIONS: &str = ".options method=gear reltol=1e-3 trtol=0.2";

fn header(title: &str, corner: &Corner, netlist: &Path) -> String {
    format!(
        "{title}\n.lib cornerMOShv.lib {}\n.temp {}\n.param vdd={}\n.include {}\n{OPTIONS}\n",
        corner.model_section(),
        corner.temp,
        corner.vdd,
        netlist.display()
    )
}

/// Instance k of a batch: the cell with one arc's input ramped up and down, the side inputs
/// held, its own supply, and one load on the arc's output.
fn instance(deck: &mut String, k: usize, arc: &PlannedArc, ports: &[String], cell: &str, vdd: f64, slew: f64, load: f64) {
    let (t0, rise) = (START, ramp(slew));
    let t1 = t0 + window(slew);
    let _ = writeln!(
        deck,
        "VI{k} i{k} 0 PWL(0 0 {t0:.6e} 0 {:.6e} {vdd} {t1:.6e} {vdd} {:.6e} 0)",
        t0 + rise,
        t1 + rise
    );
    let _ = writeln!(deck, "VD{k} d{k} 0 {vdd}");
    let _ = writeln!(deck, "VH{k} h{k} 0 {vdd}");
    let side: BTreeMap<&str, bool> = arc.side.iter().map(|(name, level)| (name.as_str(), *level)).collect();
    let mut others = Vec::new();
    let nodes: Vec<String> = ports
        .iter()
        .map(|port| {
            if port.eq_ignore_ascii_case(&arc.input) {
                format!("i{k}")
            } else if port.eq_ignore_ascii_case(&arc.output) {
                format!("o{k}")
            } else if port.eq_ignore_ascii_case("VDD") {
                format!("d{k}")
            } else if port.eq_ignore_ascii_case("VSS") {
                "0".to_string()
            } else if let Some(level) = side.get(port.as_str()) {
                if *level { format!("h{k}") } else { "0".to_string() }
            } else {
                others.push(format!("n{k}_{port}"));
                format!("n{k}_{port}")
            }
        })
        .collect();
    let _ = writeln!(deck, "X{k} {} {cell}", nodes.join(" "));
    // every other output carries the same load
    for other in others {
        let _ = writeln!(deck, "C{other} {other} 0 {:.6e}", load * 1e-12);
    }
    let _ = writeln!(deck, "C{k} o{k} 0 {:.6e}", load * 1e-12);
}

/// Everything that one corner's session runs for one cell, and what it writes.
pub struct Batches {
    pub files: Vec<(String, String)>,
    pub control: String,
    pub planned: Vec<PlannedArc>,
}

pub fn batches(source: &CellSource, corner: &Corner, ports: &[String]) -> Batches {
    let planned = arcs(&source.logic);
    let mut files = Vec::new();
    let mut control = String::new();
    let cell = &source.name;

    let (first, count) = source.instances(&planned);

    // Skip the transient decks of a cell without arcs, such as a tie, because they would hold no instance.
    let timed = if planned.is_empty() { &SLEWS[..0] } else { &SLEWS[..] };
    for (s, slew) in timed.iter().enumerate() {
        let mut deck = header(&format!("{cell} at {} with a {slew} ns slew", corner.name), corner, &source.netlist);
        let _ = writeln!(deck, "VHI hi 0 {}", corner.vdd);
        let mut saved = Vec::new();
        for (a, arc) in planned.iter().enumerate() {
            for (l, load) in source.axis(arc).iter().enumerate() {
                let k = first[a] + l;
                instance(&mut deck, k, arc, ports, cell, corner.vdd, *slew, *load);
                saved.push(format!("v(i{k}) v(o{k}) i(vd{k}) i(vi{k}) i(vh{k})"));
            }
        }
        for group in saved.chunks(4) {
            let _ = writeln!(deck, ".save {}", group.join(" "));
        }
        deck.push_str(".end\n");
        let name = format!("{cell}_s{s}");
        let stop = START + 2.0 * window(*slew);
        let step_limit = (ramp(*slew) / 5.0).clamp(10e-12, STEP_LIMIT);
        let _ = writeln!(control, "source {name}.cir\ntran 1p {stop:.6e} 0 {step_limit:.3e}");
        for k in 0..count {
            let _ = writeln!(control, "wrdata {name}_{k}.txt v(i{k}) v(o{k}) i(vd{k}) i(vi{k}) i(vh{k})");
        }
        control.push_str("remcirc\n");
        files.push((format!("{name}.cir"), deck));
    }

    // leakage in every input state, each instance on its own supply
    let mut deck = header(&format!("{cell} leakage at {}", corner.name), corner, &source.netlist);
    let _ = writeln!(deck, "VHI hi 0 {}", corner.vdd);
    let states = source.logic.states();
    for (s, state) in states.iter().enumerate() {
        let _ = writeln!(deck, "VL{s} l{s} 0 {}", corner.vdd);
        let nodes: Vec<String> = ports
            .iter()
            .map(|port| {
                if port.eq_ignore_ascii_case("VDD") {
                    format!("l{s}")
                } else if port.eq_ignore_ascii_case("VSS") {
                    "0".to_string()
                } else {
                    match state.get(port.as_str()) {
                        Some(true) => "hi".to_string(),
                        Some(false) => "0".to_string(),
                        None => format!("m{s}_{port}"),
                    }
                }
            })
            .collect();
        let _ = writeln!(deck, "XL{s} {} {cell}", nodes.join(" "));
    }
    deck.push_str(".end\n");
    let _ = writeln!(control, "source {cell}_leak.cir\nop");
    for s in 0..states.len() {
        let _ = writeln!(control, "let {cell}_leak_{s} = i(vl{s})\nprint {cell}_leak_{s}");
    }
    control.push_str("remcirc\n");
    files.push((format!("{cell}_leak.cir"), deck));
    Batches { files, control, planned }
}

/// One measured edge of one instance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeResult {
    pub delay: f64,
    pub slew: f64,
    /// energy from the cell's supply less leakage (J), and the charge it gave less leakage (C)
    pub supply_energy: f64,
    pub supply_charge: f64,
    /// charge taken from the switching input's driver (C)
    pub input_charge: f64,
    /// charge taken from the side inputs held high (C)
    pub held_charge: f64,
}

/// Delay, slew, energy and input charge of one edge, read from an instance's waveforms.
/// `leakage` is the supply's current in the state after the edge, taken from the DC runs,
/// because the transient's own current at the end of a window rings with the integration method.
pub fn measure_edge(waves: &Waveforms, k: usize, input_edge: Edge, output_edge: Edge, start: f64, span: f64, vdd: f64, leakage: f64) -> Result<EdgeResult> {
    let input = waves.column(&format!("v(i{k})"))?;
    let output = waves.column(&format!("v(o{k})"))?;
    let supply = waves.column(&format!("i(vd{k})"))?;
    let driver = waves.column(&format!("i(vi{k})"))?;
    let held = waves.column(&format!("i(vh{k})"))?;
    let stop = start + span;
    let missing = |what: &str| Error::in_file(&waves.path, format!("instance {k}: no {what} between {start:.4e} and {stop:.4e} s"));

    let input_half = waves.crossing(input, 0.5 * vdd, input_edge, start, stop).ok_or_else(|| missing("input crossing"))?;
    let output_half = waves
        .last_crossing(output, 0.5 * vdd, output_edge, input_half - 0.5 * span.min(1e-9), stop)
        .ok_or_else(|| missing("output crossing at 50 %"))?;
    let (low, high) = (0.2 * vdd, 0.8 * vdd);
    let (first, second) = match output_edge {
        Edge::Rise => (low, high),
        Edge::Fall => (high, low),
    };
    let before = waves
        .crossings(output, first, output_edge, start, output_half)
        .last()
        .copied()
        .ok_or_else(|| missing("output crossing at the slew's first threshold"))?;
    let after = waves.crossing(output, second, output_edge, output_half, stop).ok_or_else(|| missing("output crossing at the slew's second threshold"))?;
    let settled = waves.at(output, stop);
    let target = if output_edge == Edge::Rise { vdd } else { 0.0 };
    if (settled - target).abs() > 0.05 * vdd {
        return Err(Error::in_file(&waves.path, format!("instance {k}: the output is at {settled:.4} V at the end of its window")));
    }

    let drawn: Vec<f64> = supply.iter().map(|current| -current).collect();
    let supply_charge = waves.integral(&drawn, start, stop)? - leakage * span;
    let supply_energy = vdd * supply_charge;
    let given: Vec<f64> = driver.iter().map(|current| -current).collect();
    let input_charge = waves.integral(&given, start, stop)?;
    let held_given: Vec<f64> = held.iter().map(|current| -current).collect();
    let held_charge = waves.integral(&held_given, start, stop)?;
    Ok(EdgeResult { delay: output_half - input_half, slew: after - before, supply_energy, supply_charge, input_charge, held_charge })
}

/// Whether the supply charges a rising output: it gives at least half the load's charge and no
/// held input does. Each arc is judged once, at the shortest slew and the largest load, where
/// the load's charge stands out most from the short-circuit charge of a slow ramp, and the
/// answer holds for its whole table.
pub fn supply_charges(edge: &EdgeResult, load: f64, vdd: f64) -> bool {
    let half = 0.5 * load * vdd;
    edge.supply_charge >= half && edge.held_charge < half
}

/// Energy of an output edge in the sense of the Liberty: from the supplies, less leakage, and
/// less the CV2 of the loads where the supply charges them. Every output of the cell carries
/// the same load, and signoff's arcs check then takes the CV2 of each output's load, so
/// `outputs` of them are subtracted.
pub fn internal_energy(edge: &EdgeResult, output_edge: Edge, load: f64, vdd: f64, outputs: usize, charged_by_supply: bool) -> f64 {
    match output_edge {
        Edge::Rise if charged_by_supply => edge.supply_energy - outputs as f64 * load * vdd * vdd,
        _ => edge.supply_energy,
    }
}

fn table(values: Vec<Vec<f64>>, loads: &[f64]) -> Table {
    Table { slews: SLEWS.to_vec(), loads: loads.to_vec(), values }
}

/// Reads back what the session wrote for one cell and builds its model.
pub fn collect(source: &CellSource, corner: &Corner, planned: &[PlannedArc], folder: &Path, log: &str) -> Result<CellModel> {
    let cell = &source.name;
    let vdd = corner.vdd;
    let count = planned.len();

    let (first, _) = source.instances(planned);
    if let Some(arc) = planned.iter().find(|arc| source.axis(arc).is_empty()) {
        return Err(Error::in_file("udgrid char", format!("{cell}: no load axis for output {}", arc.output)));
    }

    // supply current in every input state, from the DC runs
    let printed = printed_values(log);
    let states = source.logic.states();
    let mut currents = Vec::new();
    for s in 0..states.len() {
        let key = format!("{cell}_leak_{s}").to_lowercase();
        let current = printed.get(&key).ok_or_else(|| Error::in_file("ngspice", format!("no leakage printed for {key}")))?;
        currents.push(resting_current(*current));
    }
    let leakage: Vec<Leakage> = states
        .iter()
        .zip(&currents)
        .map(|(state, current)| Leakage { when: source.logic.condition(state, None), power: current * vdd * 1e9 })
        .collect();
    let state_current = |arc: &PlannedArc, input_high: bool| -> f64 {
        let index = states
            .iter()
            .position(|state| {
                state[&arc.input] == input_high && arc.side.iter().all(|(name, level)| state[name] == *level)
            })
            .unwrap_or(0);
        currents[index]
    };

    // [arc][slew][load]: the input-rise and input-fall edges
    let mut rising = vec![vec![Vec::new(); SLEWS.len()]; count];
    let mut falling = vec![vec![Vec::new(); SLEWS.len()]; count];
    for (s, slew) in SLEWS.iter().enumerate() {
        let span = window(*slew);
        for (a, arc) in planned.iter().enumerate() {
            let (out_up, out_down) = match arc.sense {
                Sense::Positive => (Edge::Rise, Edge::Fall),
                Sense::Negative => (Edge::Fall, Edge::Rise),
            };
            for l in 0..source.axis(arc).len() {
                let k = first[a] + l;
                let path = folder.join(format!("{cell}_s{s}_{k}.txt"));
                let waves = Waveforms::load(&path.display().to_string())?;
                rising[a][s].push(measure_edge(&waves, k, Edge::Rise, out_up, START, span, vdd, state_current(arc, true))?);
                falling[a][s].push(measure_edge(&waves, k, Edge::Fall, out_down, START + span, span, vdd, state_current(arc, false))?);
            }
        }
    }

    let outputs_count = source.logic.outputs.len();
    let mut model_arcs = Vec::new();
    for (a, arc) in planned.iter().enumerate() {
        // output rises on the input's rising edge for a positive arc, on its falling edge otherwise
        let (up, down) = match arc.sense {
            Sense::Positive => (&rising[a], &falling[a]),
            Sense::Negative => (&falling[a], &rising[a]),
        };
        let loads = source.axis(arc);
        let heaviest = loads.len() - 1;
        let charged = supply_charges(&up[0][heaviest], loads[heaviest] * 1e-12, vdd);
        let grid = |edges: &Vec<Vec<EdgeResult>>, pick: &dyn Fn(&EdgeResult, f64) -> f64| -> Vec<Vec<f64>> {
            edges.iter().map(|row| row.iter().zip(loads).map(|(edge, load)| pick(edge, *load)).collect()).collect()
        };
        model_arcs.push(Arc {
            input: arc.input.clone(),
            output: arc.output.clone(),
            when: arc.when.clone(),
            sense: arc.sense,
            cell_rise: table(grid(up, &|edge, _| edge.delay * 1e9), loads),
            cell_fall: table(grid(down, &|edge, _| edge.delay * 1e9), loads),
            rise_transition: table(grid(up, &|edge, _| edge.slew * 1e9), loads),
            fall_transition: table(grid(down, &|edge, _| edge.slew * 1e9), loads),
            rise_power: table(grid(up, &|edge, load| internal_energy(edge, Edge::Rise, load * 1e-12, vdd, outputs_count, charged) * 1e12), loads),
            fall_power: table(grid(down, &|edge, load| internal_energy(edge, Edge::Fall, load * 1e-12, vdd, outputs_count, false) * 1e12), loads),
        });
    }

    // pin charge at the lightest load and the shortest slew, in the worst side state
    let inputs = source
        .logic
        .inputs
        .iter()
        .map(|name| {
            let mine: Vec<usize> = (0..count).filter(|a| planned[*a].input == *name).collect();
            let worst = |edges: &Vec<Vec<Vec<EdgeResult>>>, sign: f64| {
                greatest(mine.iter().map(|a| sign * edges[*a][0][0].input_charge / vdd * 1e12))
            };
            InputPin { name: name.clone(), rise_capacitance: worst(&rising, 1.0), fall_capacitance: worst(&falling, -1.0) }
        })
        .collect();

    let outputs = source
        .logic
        .outputs
        .iter()
        .map(|(name, expr)| {
            let max_capacitance = source
                .max_capacitance
                .get(name)
                .copied()
                .ok_or_else(|| Error::in_file("udgrid char", format!("{cell}: no max_capacitance for output {name}")))?;
            Ok(OutputPin { name: name.clone(), function: expr.liberty(), max_capacitance })
        })
        .collect::<Result<Vec<_>>>()?;

    Ok(CellModel { name: cell.clone(), area: source.area, inputs, outputs, arcs: model_arcs, leakage, notes: Vec::new() })
}

/// Supply currents below 1 fA are taken as zero. Where every device rests at Vds = 0, as in a tie,
/// the operating point leaves a residual of about 1e-18 A of either sign, while the least
/// leakage of a logic cell here is about 1e-13 A.
pub const LEAKAGE_FLOOR: f64 = 1e-15;

/// The current that the cell draws from its supply, from the value that ngspice prints for the source.
pub fn resting_current(printed: f64) -> f64 {
    if printed.abs() < LEAKAGE_FLOOR {
        0.0
    } else {
        -printed
    }
}

/// The greatest of the values, for the worst side state of a pin.
pub fn greatest(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::NEG_INFINITY, f64::max)
}

/// Values that the session printed as "name = value".
pub fn printed_values(log: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        if let Some((name, value)) = line.split_once('=') {
            let name = name.trim().to_lowercase();
            if let Ok(number) = value.trim().parse::<f64>() {
                found.insert(name, number);
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_specify_entry_is_on_the_grid() {
        let loads = load_axis(&[0.2685]).unwrap();
        let (row, column) = entry(SPECIFY_AT, &loads).unwrap();
        assert_eq!((SLEWS[row], loads[column]), SPECIFY_AT);
        assert!(entry((0.16, 0.01), &loads).is_err());
        assert!(entry((0.15, 0.011), &loads).is_err());
    }

    #[test]
    fn the_grid_rises_in_steps_of_at_most_one_and_a_half() {
        for axis in [&SLEWS[..], &BASE_LOADS[..], &load_axis(&[1.069]).unwrap()[..], &load_axis(&[0.0485, 0.114]).unwrap()[..]] {
            assert!(axis.windows(2).all(|pair| pair[1] > pair[0] && pair[1] / pair[0] <= 1.5 + 1e-9), "{axis:?}");
        }
    }

    #[test]
    fn the_load_axis_ends_at_the_largest_max_capacitance_and_holds_each() {
        let axis = load_axis(&[0.114, 0.0485]).unwrap();
        assert_eq!(axis.last(), Some(&0.114));
        assert!(axis.contains(&0.0485));
        assert_eq!(&axis[..8], &BASE_LOADS[..8]);
        // 0.04 lies 1.21 below 0.0485, just past the gap, so it stays
        assert!(axis.contains(&0.04));

        // a base load just within the gap gives way
        let axis = load_axis(&[0.0459]).unwrap();
        assert!(!axis.contains(&0.04) && axis.last() == Some(&0.0459));
        let axis = load_axis(&[0.0461]).unwrap();
        assert!(axis.contains(&0.04));

        // below the base axis's end the axis stops early
        let axis = load_axis(&[0.03]).unwrap();
        assert_eq!(axis, vec![0.002, 0.003, 0.0045, 0.0067, 0.01, 0.014, 0.02, 0.03]);
    }

    #[test]
    fn max_capacitance_is_read_for_every_output() {
        let outputs = vec!["S".to_string(), "CO".to_string()];
        let text = "[max_capacitance]\nfa18_hv = {CO = 0.114, S = 0.0485}\n";
        let found = read_max_capacitance("loads.toml", text, "fa18_hv", &outputs).unwrap();
        assert_eq!(found["CO"], 0.114);
        assert_eq!(found["S"], 0.0485);
        for (text, message) in [
            ("[max_capacitance]\nfa18_hv = {CO = 0.114}\n", "no max_capacitance for fa18_hv/S"),
            ("[max_capacitance]\nfa18_hv = {CO = 0.114, S = 0.0485, X = 0.1}\n", "has no output X"),
            ("[max_capacitance]\nfa18_hv = {CO = 0.114, S = -0.1}\n", "positive number"),
            ("[max_capacitance]\nfa18_hv = {CO = 0.114, S = \"big\"}\n", "positive number"),
            ("[max_capacitance]\ninv_1_hv = {Y = 0.2}\n", "no max_capacitance for fa18_hv"),
            ("[max_capacitance\nfa18_hv = 1\n", "loads.toml"),
        ] {
            let error = read_max_capacitance("loads.toml", text, "fa18_hv", &outputs).unwrap_err().to_string();
            assert!(error.contains(message), "{error}");
        }
    }

    #[test]
    fn a_bad_max_capacitance_is_refused() {
        for limits in [&[][..], &[0.0][..], &[-0.1][..], &[f64::NAN][..], &[0.04, f64::INFINITY][..]] {
            assert!(load_axis(limits).is_err(), "{limits:?}");
        }
        // one that displaces the Verilog's entry
        assert!(load_axis(&[0.0105]).is_err());
    }

    /// One instance's waveforms: the input rises at 1 ns over 0.1 ns, the output falls
    /// from 1.2 ns to 1.4 ns and ends at `end` V; currents are constant.
    fn edge_waves(end: f64) -> Waveforms {
        let vdd = 3.3;
        let mut text = String::from("time v(i0) v(o0) i(vd0) i(vi0) i(vh0)\n");
        for (t, vi, vo) in [(0.0, 0.0, vdd), (1.0, 0.0, vdd), (1.1, vdd, vdd), (1.2, vdd, vdd), (1.4, vdd, 0.5), (3.0, vdd, end)] {
            text.push_str(&format!("{:e} {vi} {vo} -1e-6 -2e-6 0\n", t * 1e-9));
        }
        Waveforms::parse("edge.txt", &text).unwrap()
    }

    #[test]
    fn delay_and_slew_of_a_falling_output() {
        let edge = measure_edge(&edge_waves(0.0), 0, Edge::Rise, Edge::Fall, 0.0, 3e-9, 3.3, 0.0).unwrap();
        // input at 50 % at 1.05 ns; output passes 50 % at 1.2 + 0.2 * (1.65 / 2.8) ns
        let half = 1.2 + 0.2 * (3.3 - 1.65) / (3.3 - 0.5);
        assert!((edge.delay * 1e9 - (half - 1.05)).abs() < 1e-9);
        let (high, low) = (1.2 + 0.2 * (3.3 - 2.64) / 2.8, 1.2 + 0.2 * (3.3 - 0.66) / 2.8);
        assert!((edge.slew * 1e9 - (low - high)).abs() < 1e-9);
        // 1 uA for 3 ns from the supply, 2 uA from the input
        assert!((edge.supply_charge - 3e-15).abs() < 1e-21);
        assert!((edge.input_charge - 6e-15).abs() < 1e-21);
    }

    #[test]
    fn output_just_past_the_settling_band_is_refused() {
        // the band is 5 % of 3.3 V, 0.165 V
        assert!(measure_edge(&edge_waves(0.164), 0, Edge::Rise, Edge::Fall, 0.0, 3e-9, 3.3, 0.0).is_ok());
        let error = measure_edge(&edge_waves(0.166), 0, Edge::Rise, Edge::Fall, 0.0, 3e-9, 3.3, 0.0).unwrap_err();
        assert!(error.to_string().contains("end of its window"), "{error}");
    }

    #[test]
    fn output_that_never_crosses_is_refused() {
        let error = measure_edge(&edge_waves(0.0), 0, Edge::Rise, Edge::Rise, 0.0, 3e-9, 3.3, 0.0).unwrap_err();
        assert!(error.to_string().contains("no output crossing"), "{error}");
        assert!(measure_edge(&edge_waves(0.0), 1, Edge::Rise, Edge::Fall, 0.0, 3e-9, 3.3, 0.0).is_err());
    }

    #[test]
    fn leakage_is_taken_off_the_supply_charge() {
        let edge = measure_edge(&edge_waves(0.0), 0, Edge::Rise, Edge::Fall, 0.0, 3e-9, 3.3, 0.25e-6).unwrap();
        assert!((edge.supply_charge - 2.25e-15).abs() < 1e-21);
        assert!((edge.supply_energy - 3.3 * 2.25e-15).abs() < 1e-20);
    }

    fn energy_edge(supply_charge: f64, held_charge: f64) -> EdgeResult {
        EdgeResult { delay: 0.0, slew: 0.0, supply_energy: 50e-15, supply_charge, input_charge: 0.0, held_charge }
    }

    #[test]
    fn supply_charges_the_load_from_half_its_charge() {
        let (load, vdd) = (2e-15, 3.3);
        let half = 0.5 * load * vdd;
        assert!(supply_charges(&energy_edge(half * 1.001, 0.0), load, vdd));
        assert!(!supply_charges(&energy_edge(half * 0.999, 0.0), load, vdd));
        assert!(!supply_charges(&energy_edge(half * 4.0, half * 1.001), load, vdd));
        assert!(supply_charges(&energy_edge(half * 4.0, half * 0.999), load, vdd));
    }

    #[test]
    fn load_cv2_is_taken_only_where_the_supply_charges_the_load() {
        let (load, vdd) = (2e-15, 3.3);
        let cv2 = load * vdd * vdd;
        let edge = energy_edge(0.0, 0.0);
        let taken = |outputs, charged| 50e-15 - internal_energy(&edge, Edge::Rise, load, vdd, outputs, charged);
        assert!((taken(1, true) - cv2).abs() < 1e-24);
        assert!((taken(2, true) - 2.0 * cv2).abs() < 1e-24);
        assert!(taken(2, false).abs() < 1e-24);
        assert_eq!(internal_energy(&edge, Edge::Fall, load, vdd, 2, true), 50e-15);
    }

    #[test]
    fn worst_side_state_in_either_order() {
        assert_eq!(greatest([6.0, 6.5].into_iter()), 6.5);
        assert_eq!(greatest([6.5, 6.0].into_iter()), 6.5);
        assert_eq!(greatest([-1.0, -2.0].into_iter()), -1.0);
    }

    #[test]
    fn residual_below_the_floor_is_zero() {
        assert_eq!(resting_current(-0.99e-15), 0.0);
        assert_eq!(resting_current(0.99e-15), 0.0);
        assert_eq!(resting_current(-1.01e-15), 1.01e-15);
        assert_eq!(resting_current(1.01e-15), -1.01e-15);
        assert_eq!(resting_current(-1.2e-13), 1.2e-13);
    }

    #[test]
    fn printed_values_skip_what_does_not_parse() {
        let printed = printed_values("inv_leak_0 = -1.5e-12\ninv_leak_1 = garbled\nCircuit: x = y\n");
        assert_eq!(printed.get("inv_leak_0"), Some(&-1.5e-12));
        assert!(!printed.contains_key("inv_leak_1"));
    }

    fn source(name: &str, model: &str) -> CellSource {
        CellSource {
            name: name.to_string(),
            netlist: PathBuf::from(format!("build/extracted/{name}.spice")),
            logic: Logic::parse(&format!("{name}.v"), model).unwrap(),
            area: 14.5152,
            max_capacitance: [("Y".to_string(), 0.2685), ("HI".to_string(), 0.04), ("LO".to_string(), 0.04)].into_iter().collect(),
            loads: [("Y".to_string(), load_axis(&[0.2685]).unwrap()), ("HI".to_string(), load_axis(&[0.04]).unwrap()), ("LO".to_string(), load_axis(&[0.04]).unwrap())].into_iter().collect(),
        }
    }

    const TIE: &str = "module tie_hv (\n output wire HI,\n output wire LO,\n inout wire VDD,\n inout wire VSS\n);\n assign HI = 1'b1;\n assign LO = 1'b0;\nendmodule\n";
    const INVERTER: &str = "module inv_1_hv (\n input wire A,\n output wire Y,\n inout wire VDD,\n inout wire VSS\n);\n assign Y = ~A;\nendmodule\n";

    fn corner() -> Corner {
        Corner { name: "typ".to_string(), process: "tt".to_string(), vdd: 3.3, temp: 25.0 }
    }

    #[test]
    fn tie_gets_its_leakage_deck_alone() {
        let ports: Vec<String> = ["HI", "LO", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let batch = batches(&source("tie_hv", TIE), &corner(), &ports);
        assert!(batch.planned.is_empty());
        let names: Vec<&str> = batch.files.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["tie_hv_leak.cir"]);
        assert!(batch.files[0].1.contains("XL0 m0_HI m0_LO l0 0 tie_hv\n"));
        assert!(!batch.control.contains("tran ") && batch.control.contains("print tie_hv_leak_0\n"));
    }

    const HALF_ADDER: &str = "module ha_1_hv (\n input wire A,\n input wire B,\n output wire S,\n output wire CO,\n inout wire VDD,\n inout wire VSS\n);\n assign S = A ^ B;\n assign CO = A & B;\nendmodule\n";

    #[test]
    fn each_arc_takes_the_load_axis_of_its_own_output() {
        let mut cell = source("ha_1_hv", HALF_ADDER);
        cell.loads = [("S".to_string(), load_axis(&[0.1275]).unwrap()), ("CO".to_string(), load_axis(&[0.0855]).unwrap())]
            .into_iter()
            .collect();
        let ports: Vec<String> = ["A", "B", "S", "CO", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let batch = batches(&cell, &corner(), &ports);
        let (first, count) = cell.instances(&batch.planned);
        let lengths: Vec<usize> = batch.planned.iter().map(|arc| cell.axis(arc).len()).collect();
        assert_eq!(count, lengths.iter().sum::<usize>());
        assert!(lengths.contains(&12) && lengths.contains(&13), "{lengths:?}");
        let deck = &batch.files[0].1;
        for (a, arc) in batch.planned.iter().enumerate() {
            let last = first[a] + cell.axis(arc).len() - 1;
            let heaviest = if arc.output == "S" { "1.275000e-13" } else { "8.550000e-14" };
            assert!(deck.contains(&format!("C{last} o{last} 0 {heaviest}\n")), "arc {a} into {}", arc.output);
        }
        assert!(!deck.contains(&format!("X{count} ")));

        // an output with no axis is refused when the tables are read back
        cell.loads.remove("CO");
        let error = collect(&cell, &corner(), &batch.planned, Path::new("nowhere"), "").unwrap_err().to_string();
        assert!(error.contains("no load axis for output CO"), "{error}");
    }

    #[test]
    fn inverter_keeps_every_slew_deck() {
        let ports: Vec<String> = ["A", "Y", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let batch = batches(&source("inv_1_hv", INVERTER), &corner(), &ports);
        assert_eq!(batch.files.len(), SLEWS.len() + 1);
        assert_eq!(batch.control.matches("tran ").count(), SLEWS.len());
    }

    #[test]
    fn tie_model_has_constant_outputs_and_one_leakage_state() {
        let tie = source("tie_hv", TIE);
        let folder = std::env::temp_dir().join("udgrid_char_tie_collect");
        let residual = collect(&tie, &corner(), &[], &folder, "tie_hv_leak_0 = -7.9e-18\n").unwrap();
        assert_eq!(residual.leakage[0].power, 0.0);
        let model = collect(&tie, &corner(), &[], &folder, "tie_hv_leak_0 = -2.0e-12\n").unwrap();
        assert!(model.inputs.is_empty() && model.arcs.is_empty());
        let functions: Vec<(&str, &str)> = model.outputs.iter().map(|pin| (pin.name.as_str(), pin.function.as_str())).collect();
        assert_eq!(functions, [("HI", "1"), ("LO", "0")]);
        assert_eq!(model.leakage.len(), 1);
        assert_eq!(model.leakage[0].when, "");
        assert!((model.leakage[0].power - 2.0e-12 * 3.3 * 1e9).abs() < 1e-12);
        let error = collect(&tie, &corner(), &[], &folder, "tie_hv_leak_1 = -2.0e-12\n").unwrap_err();
        assert!(error.to_string().contains("no leakage printed for tie_hv_leak_0"), "{error}");
    }

    #[test]
    fn ports_of_the_wrong_subcircuit_are_refused() {
        let folder = std::env::temp_dir().join("udgrid_char_ports");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("x.spice");
        std::fs::write(&path, "* x\n.subckt other A Y VDD VSS\n.ends\n").unwrap();
        assert!(subckt_ports(&path, "inv_1_hv").unwrap_err().to_string().contains("not inv_1_hv"));
        std::fs::write(&path, "* x\n.subckt inv_1_hv A Y VDD VSS\n.ends\n").unwrap();
        assert_eq!(subckt_ports(&path, "inv_1_hv").unwrap(), ["A", "Y", "VDD", "VSS"]);
        std::fs::write(&path, "* nothing\n").unwrap();
        assert!(subckt_ports(&path, "inv_1_hv").is_err());
    }
}
