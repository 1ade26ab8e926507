use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};
use crate::geom::{um_to_nm, Nm};
use crate::rules::Rules;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Zone {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Slot {
    Empty,
    Node(String),
    Gate { net: String, w: Nm },
}

#[derive(Debug, Clone)]
pub struct Row {
    pub zone: Zone,
    pub l: Nm,
    /// Slot m sits at x = 0.48 m: odd m are contact columns, even m gate columns.
    pub slots: Vec<Slot>,
    pub line: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub column: usize,
    pub track: usize,
    pub direction: Direction,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Tie {
    pub zone: Zone,
    pub net: String,
    pub column: usize,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct SymCell {
    pub file: String,
    pub name: String,
    pub sites: usize,
    pub ports: Vec<String>,
    pub nets: BTreeSet<String>,
    pub rows: Vec<Row>,
    pub ties: Vec<Tie>,
    pub pins: Vec<Pin>,
    pub class: String,
    pub route_order: Vec<String>,
    pub ports_line: Option<usize>,
    pub route_line: Option<usize>,
}

pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Statements that may appear at most once in a cell.
const ONCE: [&str; 5] = ["cell", "class", "sites", "ports", "route"];

/// A name that LEF, Verilog and SPICE all take: `[A-Za-z_][A-Za-z0-9_]*`.
fn is_identifier(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// SPICE reads names without regard to case, so two names that differ only in case would be
/// one node in the schematic and two in the layout.
fn same_but_case<'a>(file: &str, line: usize, name: &str, others: impl Iterator<Item = &'a String>) -> Result<()> {
    for other in others {
        if other != name && other.eq_ignore_ascii_case(name) {
            return Err(Error::at(file, line, format!("'{name}' differs from '{other}' only in case")));
        }
    }
    Ok(())
}

fn identifier(file: &str, line: usize, what: &str, name: &str) -> Result<()> {
    if is_identifier(name) {
        return Ok(());
    }
    Err(Error::at(file, line, format!("{what} '{name}' is not an identifier ([A-Za-z_][A-Za-z0-9_]*)")))
}

fn at_line(file: &str, line: Option<usize>, message: String) -> Error {
    match line {
        Some(line) => Error::at(file, line, message),
        None => Error::in_file(file, message),
    }
}

fn units(file: &str, line: usize, what: &str, text: &str, unit: Nm) -> Result<Nm> {
    let value: f64 = text
        .parse()
        .map_err(|_| Error::at(file, line, format!("{what} '{text}' is not a number")))?;
    if value <= 0.0 {
        return Err(Error::at(file, line, format!("{what} {text} must be positive")));
    }
    if (value - value.round()).abs() > 1e-9 {
        return Err(Error::at(
            file,
            line,
            format!("{what} {text} units is off the {:.2} um grid", unit as f64 / 1000.0),
        ));
    }
    Ok(value.round() as Nm * unit)
}

impl SymCell {
    pub fn load(path: &str, rules: &Rules) -> Result<SymCell> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
        SymCell::parse(path, &text, rules)
    }

    pub fn parse(file: &str, text: &str, rules: &Rules) -> Result<SymCell> {
        let mut cell = SymCell {
            file: file.to_string(),
            name: String::new(),
            sites: 0,
            ports: Vec::new(),
            nets: BTreeSet::new(),
            rows: Vec::new(),
            ties: Vec::new(),
            pins: Vec::new(),
            class: "core".to_string(),
            route_order: Vec::new(),
            ports_line: None,
            route_line: None,
        };
        let mut declared_nets: BTreeMap<String, usize> = BTreeMap::new();
        let mut first_lines: BTreeMap<&str, usize> = BTreeMap::new();
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let content = raw.split('#').next().unwrap_or("").trim();
            if content.is_empty() {
                continue;
            }
            let words: Vec<&str> = content.split_whitespace().collect();
            if ONCE.contains(&words[0]) {
                if let Some(first) = first_lines.insert(words[0], line) {
                    let message = format!("a second '{}' statement (the first is on line {first})", words[0]);
                    return Err(Error::at(file, line, message));
                }
            }
            match words[0] {
                "cell" if words.len() == 2 => {
                    identifier(file, line, "cell", words[1])?;
                    cell.name = words[1].to_string();
                }
                "class" if words.len() == 2 && ["core", "welltap"].contains(&words[1]) => {
                    cell.class = words[1].to_string()
                }
                "sites" if words.len() == 2 => {
                    cell.sites = words[1]
                        .parse()
                        .ok()
                        .filter(|n| *n >= 1)
                        .ok_or_else(|| Error::at(file, line, format!("sites '{}' is not a whole number", words[1])))?;
                }
                "ports" if words.len() >= 2 => {
                    for &port in &words[1..] {
                        identifier(file, line, "port", port)?;
                        if cell.ports.iter().any(|p| p == port) {
                            return Err(Error::at(file, line, format!("port '{port}' is listed twice")));
                        }
                        same_but_case(file, line, port, cell.ports.iter().chain(declared_nets.keys()))?;
                        if let Some(first) = declared_nets.get(port) {
                            let message = format!("port '{port}' is already declared as a net on line {first}");
                            return Err(Error::at(file, line, message));
                        }
                        cell.ports.push(port.to_string());
                    }
                    cell.ports_line = Some(line);
                }
                "nets" if words.len() >= 2 => {
                    for &net in &words[1..] {
                        identifier(file, line, "net", net)?;
                        if cell.ports.iter().any(|p| p == net) {
                            return Err(Error::at(file, line, format!("net '{net}' is already a port")));
                        }
                        if !declared_nets.contains_key(net) {
                            same_but_case(file, line, net, cell.ports.iter().chain(declared_nets.keys()))?;
                        }
                        if let Some(first) = declared_nets.insert(net.to_string(), line) {
                            let message = format!("net '{net}' is declared twice (the first time on line {first})");
                            return Err(Error::at(file, line, message));
                        }
                    }
                }
                "route" if words.len() >= 2 => {
                    for &net in &words[1..] {
                        if cell.route_order.iter().any(|n| n == net) {
                            return Err(Error::at(file, line, format!("route names '{net}' twice")));
                        }
                        cell.route_order.push(net.to_string());
                    }
                    cell.route_line = Some(line);
                }
                "nmos" | "pmos" => cell.rows.push(parse_row(file, line, content, rules)?),
                "ptap" | "ntap" if words.len() == 3 => {
                    identifier(file, line, "net", words[1])?;
                    let column = words[2].parse().ok().filter(|m: &usize| m % 2 == 1).ok_or_else(|| {
                        Error::at(file, line, format!("tie column '{}' is not an odd column number", words[2]))
                    })?;
                    let zone = if words[0] == "ptap" { Zone::N } else { Zone::P };
                    cell.ties.push(Tie { zone, net: words[1].to_string(), column, line });
                }
                "pin" if words.len() == 5 => {
                    let pin = parse_pin(file, line, &words, rules)?;
                    if let Some(first) = cell.pins.iter().find(|p| p.net == pin.net) {
                        let (net, first) = (&pin.net, first.line);
                        let message = format!("a second pin line for '{net}' (the first is on line {first})");
                        return Err(Error::at(file, line, message));
                    }
                    cell.pins.push(pin);
                }
                _ => return Err(Error::at(file, line, format!("cannot read '{content}'"))),
            }
        }
        cell.check(declared_nets, rules)?;
        Ok(cell)
    }

    fn check(&mut self, declared: BTreeMap<String, usize>, rules: &Rules) -> Result<()> {
        let file = self.file.clone();
        if self.name.is_empty() {
            return Err(Error::in_file(&file, "no 'cell' line"));
        }
        if self.name.starts_with("sg13g2_") {
            return Err(Error::in_file(&file, "the prefix sg13g2_ belongs to the kit's own cells"));
        }
        if self.sites == 0 {
            return Err(Error::in_file(&file, "no 'sites' line"));
        }
        for supply in SUPPLIES {
            if !self.ports.iter().any(|p| p == supply) {
                return Err(at_line(&file, self.ports_line, format!("ports lack the supply {supply}")));
            }
        }
        self.nets = self.ports.iter().cloned().chain(declared.keys().cloned()).collect();
        let slots = 2 * self.sites - 1;
        let mut zones_seen = Vec::new();
        for row in &self.rows {
            if zones_seen.contains(&row.zone) {
                return Err(Error::at(&file, row.line, "a second row for the same zone"));
            }
            zones_seen.push(row.zone);
            if row.slots.len() > slots {
                return Err(Error::at(
                    &file,
                    row.line,
                    format!("{} slots do not fit {} sites ({} at most)", row.slots.len(), self.sites, slots),
                ));
            }
            for slot in &row.slots {
                let net = match slot {
                    Slot::Node(net) | Slot::Gate { net, .. } => net,
                    Slot::Empty => continue,
                };
                if !self.nets.contains(net) {
                    return Err(Error::at(&file, row.line, format!("unknown net '{net}'")));
                }
            }
        }
        for tie in &self.ties {
            if !self.nets.contains(&tie.net) {
                return Err(Error::at(&file, tie.line, format!("unknown net '{}'", tie.net)));
            }
            if tie.column > slots {
                return Err(Error::at(&file, tie.line, "tie column lies outside the cell"));
            }
            let expected = if tie.zone == Zone::N { "VSS" } else { "VDD" };
            if tie.net != expected {
                return Err(Error::at(&file, tie.line, format!("this tie must connect to {expected}")));
            }
        }
        let width = self.sites as Nm * rules.site_width;
        for pin in &self.pins {
            if !self.ports.contains(&pin.net) || SUPPLIES.contains(&pin.net.as_str()) {
                return Err(Error::at(&file, pin.line, format!("pin '{}' is not a signal port", pin.net)));
            }
            if rules.column_x(pin.column) >= width {
                return Err(Error::at(&file, pin.line, format!("pin '{}' lies outside the cell", pin.net)));
            }
        }
        for port in &self.ports {
            if !SUPPLIES.contains(&port.as_str()) && !self.pins.iter().any(|p| &p.net == port) {
                return Err(at_line(&file, self.ports_line, format!("port '{port}' has no pin line")));
            }
        }
        for net in &self.route_order {
            if !self.nets.contains(net) {
                return Err(at_line(&file, self.route_line, format!("route names unknown net '{net}'")));
            }
        }

        // names that no device uses
        let used = self.device_nets();
        for port in &self.ports {
            if !SUPPLIES.contains(&port.as_str()) && !used.contains(port.as_str()) {
                let message = format!("no device uses port '{port}' as gate, source or drain");
                return Err(at_line(&file, self.ports_line, message));
            }
        }
        let mut declared: Vec<(&String, &usize)> = declared.iter().collect();
        declared.sort_by_key(|(_, line)| **line);
        for (net, line) in declared {
            if !used.contains(net.as_str()) {
                return Err(Error::at(&file, *line, format!("no device uses net '{net}' as gate, source or drain")));
            }
        }
        Ok(())
    }

    /// Nets on a device terminal. Each gate slot is one transistor, whose source and drain are the
    /// contact columns on either side of it, so a node beside no gate is on no device.
    fn device_nets(&self) -> BTreeSet<&str> {
        let mut nets = BTreeSet::new();
        for row in &self.rows {
            for (index, slot) in row.slots.iter().enumerate() {
                let Slot::Gate { net, .. } = slot else { continue };
                nets.insert(net.as_str());
                for side in [index.wrapping_sub(1), index + 1] {
                    if let Some(Slot::Node(node)) = row.slots.get(side) {
                        nets.insert(node.as_str());
                    }
                }
            }
        }
        nets
    }
}

fn parse_row(file: &str, line: usize, content: &str, rules: &Rules) -> Result<Row> {
    let (head, body) = content
        .split_once(':')
        .ok_or_else(|| Error::at(file, line, "a row needs 'nmos l=N : slots'"))?;
    let head: Vec<&str> = head.split_whitespace().collect();
    let zone = if head[0] == "nmos" { Zone::N } else { Zone::P };
    let l_text = head
        .get(1)
        .and_then(|w| w.strip_prefix("l="))
        .filter(|_| head.len() == 2)
        .ok_or_else(|| Error::at(file, line, "a row needs its gate length as l=N units"))?;
    let l = units(file, line, "L", l_text, rules.symbolic_unit)?;
    let min_l = if zone == Zone::N { rules.nmos_min_l } else { rules.pmos_min_l };
    if l < min_l {
        return Err(Error::at(
            file,
            line,
            format!("L {:.2} um is below the kit's minimum of {:.2} um", l as f64 / 1000.0, min_l as f64 / 1000.0),
        ));
    }
    if l > rules.max_contacted_l() {
        return Err(Error::at(
            file,
            line,
            format!(
                "L {:.2} um is longer than the {:.2} um that a contacted gate fits at the column pitch",
                l as f64 / 1000.0,
                rules.max_contacted_l() as f64 / 1000.0
            ),
        ));
    }
    let zone_height = if zone == Zone::N { rules.n_top - rules.n_bottom } else { rules.p_top - rules.p_bottom };
    let min_w = rules.cont_width + 2 * rules.cont_activ_enclosure;
    let mut slots = Vec::new();
    for (index, word) in body.split_whitespace().enumerate() {
        let m = index + 1;
        let slot = if word == "." {
            Slot::Empty
        } else if let Some((net, w_text)) = word.split_once('/') {
            if m % 2 == 1 {
                return Err(Error::at(file, line, format!("slot {m} is a contact column, not a gate: '{word}'")));
            }
            identifier(file, line, "net", net)?;
            let w = units(file, line, "W", w_text, rules.symbolic_unit)?;
            if w > zone_height {
                return Err(Error::at(
                    file,
                    line,
                    format!("W {:.2} um is wider than the zone ({:.2} um)", w as f64 / 1000.0, zone_height as f64 / 1000.0),
                ));
            }
            if w < min_w {
                return Err(Error::at(file, line, format!("W {:.2} um takes no contact", w as f64 / 1000.0)));
            }
            Slot::Gate { net: net.to_string(), w }
        } else {
            if m % 2 == 0 {
                return Err(Error::at(file, line, format!("slot {m} is a gate column and needs NET/W: '{word}'")));
            }
            identifier(file, line, "net", word)?;
            Slot::Node(word.to_string())
        };
        slots.push(slot);
    }
    Ok(Row { zone, l, slots, line })
}

fn parse_pin(file: &str, line: usize, words: &[&str], rules: &Rules) -> Result<Pin> {
    let coordinate = |text: &str| -> Result<Nm> {
        text.parse::<f64>()
            .map(um_to_nm)
            .map_err(|_| Error::at(file, line, format!("pin coordinate '{text}' is not a number")))
    };
    identifier(file, line, "net", words[1])?;
    let (x, y) = (coordinate(words[2])?, coordinate(words[3])?);
    let direction = match words[4] {
        "input" => Direction::Input,
        "output" => Direction::Output,
        other => return Err(Error::at(file, line, format!("pin direction '{other}' is not input or output"))),
    };
    let column = if x > 0 && x % rules.m2_pitch == 0 { Some((x / rules.m2_pitch) as usize) } else { None };
    let track = (1..=rules.m1_count).find(|j| rules.track_y(*j) == y);
    match (column, track) {
        (Some(column), Some(track)) => Ok(Pin { net: words[1].to_string(), column, track, direction, line }),
        _ => Err(Error::at(
            file,
            line,
            format!("pin '{}' at ({}, {}) is off the track crossings", words[1], words[2], words[3]),
        )),
    }
}
