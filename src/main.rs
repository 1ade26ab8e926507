use std::process::ExitCode;

use udgrid::layout::gds::{read_gds, write_gds};
use udgrid::layout::lef::{write_lef, write_site_lef};
use udgrid::layout::sym::SymCell;
use udgrid::layout::build_cell;
use udgrid::rules::Rules;
use udgrid::Error;

const USAGE: &str = "usage:
  udgrid cell CELL.sym --rules RULES.toml -o OUT.gds
  udgrid lef CELL.gds... --rules RULES.toml -o FOLDER
  udgrid site --rules RULES.toml -o OUT.lef";

struct Arguments {
    inputs: Vec<String>,
    rules: String,
    output: String,
}

fn parse_arguments(words: &[String]) -> Option<Arguments> {
    let mut inputs = Vec::new();
    let mut rules = None;
    let mut output = None;
    let mut iter = words.iter();
    while let Some(word) = iter.next() {
        match word.as_str() {
            "--rules" => rules = Some(iter.next()?.clone()),
            "-o" => output = Some(iter.next()?.clone()),
            _ if word.starts_with('-') => return None,
            _ => inputs.push(word.clone()),
        }
    }
    Some(Arguments { inputs, rules: rules?, output: output? })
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
            let drawing = build_cell(&cell, &rules)?;
            write_gds(&drawing, &rules, &arguments.output)
        }
        "lef" if !arguments.inputs.is_empty() => {
            // read every cell first, so that a bad input writes nothing
            let mut views = Vec::new();
            for path in &arguments.inputs {
                let drawing = read_gds(path, &rules)?;
                let text = write_lef(&drawing, &rules, path)?;
                views.push((format!("{}/{}.lef", arguments.output, drawing.name), text));
            }
            for (path, text) in views {
                write_text(&path, &text)?;
            }
            Ok(())
        }
        "site" if arguments.inputs.is_empty() => write_text(&arguments.output, &write_site_lef(&rules)?),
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
