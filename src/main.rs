use std::process::ExitCode;

use udgrid::layout::gds::{read_gds, write_gds};
use udgrid::layout::lef::{write_lef, write_site_lef};
use udgrid::layout::sym::SymCell;
use udgrid::layout::build_cell;
use udgrid::layout::route::DEFAULT_PASSES;
use udgrid::char::engine::{entry, lef_area, load_axis, read_max_capacitance, CellSource, SPECIFY_AT};
use udgrid::char::function::Logic;
use udgrid::char::liberty::write_liberty;
use udgrid::char::verilog::write_verilog;
use udgrid::char::model::load_corners;
use udgrid::char::session::characterise as characterise_corner;
use udgrid::rules::Rules;
use udgrid::Error;

const USAGE: &str = "usage:
  udgrid cell CELL.sym [--rules RULES.toml] [--passes N] [-o OUT.gds]
  udgrid lef CELL.gds... [--rules RULES.toml] [-o FOLDER]
  udgrid site [--rules RULES.toml] [-o OUT.lef]
  udgrid char --corner NAME CELL... [--limits LIMITS.toml] [--loads LOADS.toml] [-o FOLDER] [--verilog FOLDER] [--dump]
defaults: --rules rules/hv.toml, --passes 40 (routing passes), -o build/gds/CELL.gds, build/lef
and build/lef/site.lef; char reads cells/CELL.v (and cells/CELL.notes), lef/CELL.lef, build/extracted/CELL.spice
and each output's max_capacitance from --loads (default cells/max_capacitance.toml), which ends its load axis,
works in build/char/NAME and writes lib/NAME/CELL.lib, and with --verilog FOLDER/CELL.v with
the delays of that corner's tables at the entry of slew 0.15 ns and load 0.01 pF";

struct Arguments {
    inputs: Vec<String>,
    rules: String,
    output: Option<String>,
    passes: u32,
    corner: Option<String>,
    limits: String,
    dump: bool,
    verilog: Option<String>,
    loads: String,
}

fn parse_arguments(words: &[String]) -> Option<Arguments> {
    let mut inputs = Vec::new();
    let mut rules = None;
    let mut output = None;
    let mut passes = DEFAULT_PASSES;
    let mut corner = None;
    let mut limits = "signoff/hvadders.limits.toml".to_string();
    let mut dump = false;
    let mut verilog = None;
    let mut loads = "cells/max_capacitance.toml".to_string();
    let mut iter = words.iter();
    while let Some(word) = iter.next() {
        match word.as_str() {
            "--corner" => corner = Some(iter.next()?.clone()),
            "--limits" => limits = iter.next()?.clone(),
            "--loads" => loads = iter.next()?.clone(),
            "--dump" => dump = true,
            "--verilog" => verilog = Some(iter.next()?.clone()),
            "--rules" => rules = Some(iter.next()?.clone()),
            "-o" => output = Some(iter.next()?.clone()),
            "--passes" => passes = iter.next()?.parse().ok().filter(|n| *n >= 1)?,
            _ if word.starts_with('-') => return None,
            _ => inputs.push(word.clone()),
        }
    }
    Some(Arguments { inputs, rules: rules.unwrap_or_else(|| "rules/hv.toml".to_string()), output, passes, corner, limits, dump, verilog, loads })
}

fn write_text(path: &str, text: &str) -> Result<(), Error> {
    if let Some(folder) = std::path::Path::new(path).parent() {
        std::fs::create_dir_all(folder).map_err(|e| Error::in_file(path, format!("cannot make the folder: {e}")))?;
    }
    std::fs::write(path, text).map_err(|e| Error::in_file(path, format!("cannot write: {e}")))
}


fn characterise(arguments: &Arguments) -> Result<(), Error> {
    let wanted = arguments.corner.as_deref().unwrap_or_default();
    let corner = load_corners(&arguments.limits)?
        .into_iter()
        .find(|corner| corner.name == wanted)
        .ok_or_else(|| Error::in_file(&arguments.limits, format!("no corner '{wanted}'")))?;
    let limits_text = std::fs::read_to_string(&arguments.loads).map_err(|e| Error::in_file(&arguments.loads, format!("cannot read: {e}")))?;
    let mut sources = Vec::new();
    for cell in &arguments.inputs {
        let logic = Logic::load(&format!("cells/{cell}.v"))?;
        let outputs: Vec<String> = logic.outputs.iter().map(|(name, _)| name.clone()).collect();
        let max_capacitance = read_max_capacitance(&arguments.loads, &limits_text, cell, &outputs)?;
        let mut loads = std::collections::BTreeMap::new();
        for (output, limit) in &max_capacitance {
            loads.insert(output.clone(), load_axis(&[*limit])?);
        }
        sources.push(CellSource {
            name: cell.clone(),
            netlist: std::path::PathBuf::from(format!("build/extracted/{cell}.spice")),
            logic,
            area: lef_area(&format!("lef/{cell}.lef"))?,
            loads,
            max_capacitance,
        });
    }
    for source in &sources {
        if !source.netlist.is_file() {
            return Err(Error::in_file(&source.netlist.display().to_string(), "no extracted netlist; run signoff extract first"));
        }
    }
    let work = std::path::PathBuf::from(format!("build/char/{}", corner.name));
    let work = std::env::current_dir().map(|here| here.join(&work)).unwrap_or(work);
    let sources: Vec<CellSource> = sources
        .into_iter()
        .map(|mut source| {
            if let Ok(absolute) = std::fs::canonicalize(&source.netlist) {
                source.netlist = absolute;
            }
            source
        })
        .collect();
    let mut models = characterise_corner(&corner, &sources, &work)?;

    // cells/CELL.notes, where it exists, becomes a comment in the cell's Liberty
    for model in &mut models {
        let path = format!("cells/{}.notes", model.name);
        if let Ok(text) = std::fs::read_to_string(&path) {
            model.notes = text.lines().map(str::to_string).filter(|line| !line.trim().is_empty()).collect();
        }
    }
    if arguments.dump {
        for model in &models {
            println!("{model:#?}");
        }
    }

    // every view is written only once every cell has passed
    let folder = arguments.output.clone().unwrap_or_else(|| format!("lib/{}", corner.name));
    let mut views = Vec::new();
    for model in &models {
        let library = format!("{}_{}", model.name, corner.name);
        let path = format!("{folder}/{}.lib", model.name);
        views.push((path.clone(), write_liberty(model, &corner, &library)?));
        if let Some(verilog) = &arguments.verilog {
            // the Verilog reads one table entry of every arc, so it must be the same on every output's axis
            let source = sources.iter().find(|source| source.name == model.name).expect("a model of every source");
            let entries = source.loads.values().map(|axis| entry(SPECIFY_AT, axis)).collect::<Result<Vec<_>, Error>>()?;
            let at = entries.first().copied().unwrap_or((0, 0));
            if entries.iter().any(|other| *other != at) {
                return Err(Error::in_file(&arguments.loads, format!("{}: the outputs' load axes hold {} pF in different columns", model.name, SPECIFY_AT.1)));
            }
            views.push((format!("{verilog}/{}.v", model.name), write_verilog(model, &path, at)?));
        }
    }
    for (path, text) in views {
        write_text(&path, &text)?;
    }
    Ok(())
}

fn run(command: &str, arguments: &Arguments) -> Result<(), Error> {
    if command == "char" && !arguments.inputs.is_empty() && arguments.corner.is_some() {
        return characterise(arguments);
    }
    let rules = Rules::load(&arguments.rules)?;
    match command {
        "cell" if arguments.inputs.len() == 1 => {
            let cell = SymCell::load(&arguments.inputs[0], &rules)?;
            let drawing = build_cell(&cell, &rules, arguments.passes)?;
            let output = arguments.output.clone().unwrap_or_else(|| format!("build/gds/{}.gds", cell.name));
            write_gds(&drawing, &rules, &output)
        }
        "lef" if !arguments.inputs.is_empty() => {
            // read every cell first, so that a bad input writes nothing
            let folder = arguments.output.as_deref().unwrap_or("build/lef");
            let mut views = Vec::new();
            for path in &arguments.inputs {
                let drawing = read_gds(path, &rules)?;
                let text = write_lef(&drawing, &rules, path)?;
                views.push((format!("{folder}/{}.lef", drawing.name), text));
            }
            for (path, text) in views {
                write_text(&path, &text)?;
            }
            Ok(())
        }
        "site" if arguments.inputs.is_empty() => {
            let output = arguments.output.as_deref().unwrap_or("build/lef/site.lef");
            write_text(output, &write_site_lef(&rules)?)
        }
        _ => Err(Error::in_file("udgrid", USAGE)),
    }
}

fn main() -> ExitCode {
    let words: Vec<String> = std::env::args().skip(1).collect();
    let Some((command, rest)) = words.split_first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let Some(arguments) = parse_arguments(rest) else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    match run(command, &arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("udgrid: {error}");
            ExitCode::FAILURE
        }
    }
}
