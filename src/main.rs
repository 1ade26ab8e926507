use std::process::ExitCode;

use udgrid::layout::gds::{read_gds, write_gds};
use udgrid::layout::lef::{write_lef, write_site_lef};
use udgrid::layout::sym::SymCell;
use udgrid::layout::build_cell;
use udgrid::layout::route::DEFAULT_PASSES;
use udgrid::rules::Rules;
use udgrid::Error;

const USAGE: &str = "usage:
  udgrid cell CELL.sym [--rules RULES.toml] [--passes N] [-o OUT.gds]
  udgrid lef CELL.gds... [--rules RULES.toml] [-o FOLDER]
  udgrid site [--rules RULES.toml] [-o OUT.lef]
defaults: --rules rules/hv.toml, --passes 40 (routing passes), -o build/gds/CELL.gds, build/lef
and build/lef/site.lef";

struct Arguments {
    inputs: Vec<String>,
    rules: String,
    output: Option<String>,
    passes: u32,
}

fn parse_arguments(words: &[String]) -> Option<Arguments> {
    let mut inputs = Vec::new();
    let mut rules = None;
    let mut output = None;
    let mut passes = DEFAULT_PASSES;
    let mut iter = words.iter();
    while let Some(word) = iter.next() {
        match word.as_str() {
            "--rules" => rules = Some(iter.next()?.clone()),
            "-o" => output = Some(iter.next()?.clone()),
            "--passes" => passes = iter.next()?.parse().ok().filter(|n| *n >= 1)?,
            _ if word.starts_with('-') => return None,
            _ => inputs.push(word.clone()),
        }
    }
    Some(Arguments { inputs, rules: rules.unwrap_or_else(|| "rules/hv.toml".to_string()), output, passes })
}

fn write_text(path: &str, text: &str) -> Result<(), Error> {
    if let Some(folder) = std::path::Path::new(path).parent() {
        std::fs::create_dir_all(folder).map_err(|e| Error::in_file(path, format!("cannot make the folder: {e}")))?;
    }
    std::fs::write(path, text).map_err(|e| Error::in_file(path, format!("cannot write: {e}")))
}

fn run(command: &str, arguments: &Arguments) -> Result<(), Error> {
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
