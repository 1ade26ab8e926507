//! The written views as OpenSTA, Yosys and Icarus read them. Every tool must be installed:
//! a missing one fails these tests.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use super::liberty::write_liberty;
use super::model::Corner;
use super::samples::{inverter, tap, tie, typical, xx2};
use super::verilog::write_verilog;

const ENTRY: (usize, usize) = (2, 2);

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("udgrid-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn slow() -> Corner {
    Corner { name: "slow".to_string(), process: "ss".to_string(), vdd: 3.0, temp: 125.0 }
}

/// Liberty at both corners and the Verilog of each sample cell, as lib/CORNER/CELL.lib and CELL.v.
fn write_views(folder: &Path) -> Vec<String> {
    let mut files = Vec::new();
    for corner in [typical(), slow()] {
        std::fs::create_dir_all(folder.join(&corner.name)).unwrap();
        for cell in [inverter(), xx2(), tap()] {
            let path = folder.join(&corner.name).join(format!("{}.lib", cell.name));
            std::fs::write(&path, write_liberty(&cell, &corner, &format!("hvadders_{}", corner.name)).unwrap()).unwrap();
            files.push(path.to_str().unwrap().to_string());
        }
    }
    for cell in [inverter(), xx2(), tap()] {
        let path = folder.join(format!("{}.v", cell.name));
        let liberty = format!("typ/{}.lib", cell.name);
        std::fs::write(&path, write_verilog(&cell, &liberty, ENTRY).unwrap()).unwrap();
        files.push(path.to_str().unwrap().to_string());
    }
    files
}

fn run(program: &str, arguments: &[&str], folder: &Path) -> Output {
    Command::new(program)
        .args(arguments)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("{program} cannot be started: {error}"))
}

fn read(files: &[String]) -> Output {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/liberty_read.sh");
    let mut arguments = vec![script.to_str().unwrap()];
    arguments.extend(files.iter().map(String::as_str));
    run("bash", &arguments, Path::new(env!("CARGO_MANIFEST_DIR")))
}

fn said(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn tools_read_the_views_cleanly() {
    let folder = scratch("views");
    let files = write_views(&folder);
    let output = read(&files);
    assert!(output.status.success(), "{}", said(&output));
    assert!(said(&output).contains("liberty_read: 6 Liberty and 3 Verilog files read cleanly"), "{}", said(&output));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn tools_read_the_tie_cleanly() {
    let folder = scratch("tie");
    let mut files = Vec::new();
    for corner in [typical(), slow()] {
        let path = folder.join(format!("tie_hv_{}.lib", corner.name));
        std::fs::write(&path, write_liberty(&tie(), &corner, &format!("hvadders_{}", corner.name)).unwrap()).unwrap();
        files.push(path.to_str().unwrap().to_string());
    }
    let path = folder.join("tie_hv.v");
    std::fs::write(&path, write_verilog(&tie(), "typ/tie_hv.lib", ENTRY).unwrap()).unwrap();
    files.push(path.to_str().unwrap().to_string());
    let output = read(&files);
    assert!(output.status.success(), "{}", said(&output));
    assert!(said(&output).contains("liberty_read: 2 Liberty and 1 Verilog files read cleanly"), "{}", said(&output));
    std::fs::remove_dir_all(&folder).unwrap();
}

/// One defect at a time in otherwise clean views, each of which the script must catch.
#[test]
fn script_fails_on_each_defect() {
    let folder = scratch("defects");
    let files = write_views(&folder);
    let lib = &files[1];
    let verilog = &files[7];
    let clean_lib = std::fs::read_to_string(lib).unwrap();
    let clean_verilog = std::fs::read_to_string(verilog).unwrap();
    let row = clean_lib.find("values (\"").unwrap() + "values (\"".len();
    let row_end = row + clean_lib[row..].find('"').unwrap();
    let last_value = row + clean_lib[row..row_end].rfind(", ").unwrap();
    let short_row = format!("{}{}", &clean_lib[..last_value], &clean_lib[row_end..]);
    let cases: [(&str, &str, String); 5] = [
        ("a short table row", lib, short_row),
        ("an unclosed group", lib, clean_lib.trim_end().trim_end_matches('}').to_string()),
        (
            "a cell count that the readers do not match",
            lib,
            clean_lib.replacen("cell (xx2_hv)", "cell (xx2_hv) {} cell (second_hv)", 1),
        ),
        ("a Verilog syntax error", verilog, clean_verilog.replacen("endspecify", "", 1)),
        (
            "a Verilog warning",
            verilog,
            clean_verilog.replacen("assign X  = A ^ B;", "wire [1:0] W = {A, B};\n    assign X  = W[2];", 1),
        ),
    ];
    for (name, path, text) in &cases {
        assert!(std::fs::read_to_string(path).unwrap() != *text, "case '{name}' changes nothing");
        std::fs::write(path, text).unwrap();
        let output = read(&files);
        assert!(!output.status.success(), "case '{name}' passed:\n{}", said(&output));
        std::fs::write(lib, &clean_lib).unwrap();
        std::fs::write(verilog, &clean_verilog).unwrap();
    }

    let missing = folder.join("no_such_cell.lib");
    let output = read(&[files[0].clone(), missing.to_str().unwrap().to_string()]);
    assert!(!output.status.success() && said(&output).contains("is missing"), "{}", said(&output));
    let output = read(&[]);
    assert!(!output.status.success(), "no file at all passed");
    let output = read(&[folder.join("typ").to_str().unwrap().to_string()]);
    assert!(!output.status.success(), "a folder passed");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn script_fails_without_its_tools() {
    let folder = scratch("no_tools");
    let files = write_views(&folder);
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    for tool in ["bash", "grep", "sed", "mktemp", "rm", "cat", "wc", "dirname"] {
        if let Ok(found) = which(tool) {
            std::os::unix::fs::symlink(found, bin.join(tool)).unwrap();
        }
    }
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/liberty_read.sh");
    let output = Command::new(bin.join("bash")).arg(&script).args(&files).env("PATH", &bin).output().unwrap();
    assert!(!output.status.success(), "{}", said(&output));
    assert!(said(&output).contains("is not installed"), "{}", said(&output));
    std::fs::remove_dir_all(&folder).unwrap();
}

fn which(tool: &str) -> Result<PathBuf, ()> {
    std::env::var_os("PATH")
        .iter()
        .flat_map(std::env::split_paths)
        .map(|folder| folder.join(tool))
        .find(|path| path.is_file())
        .ok_or(())
}

/// Icarus with -gspecify must take each arc's delay from the path whose `if` holds.
#[test]
fn icarus_applies_each_path_delay() {
    let folder = scratch("icarus");
    let cell = xx2();
    std::fs::write(folder.join("xx2_hv.v"), write_verilog(&cell, "typ/xx2_hv.lib", ENTRY).unwrap()).unwrap();
    std::fs::write(folder.join("bench.v"), BENCH).unwrap();
    let output = run("iverilog", &["-Wall", "-gspecify", "-o", "bench.vvp", "xx2_hv.v", "bench.v"], &folder);
    assert!(output.status.success() && said(&output).trim().is_empty(), "{}", said(&output));
    let output = run("vvp", &["-n", "bench.vvp"], &folder);
    assert!(output.status.success(), "{}", said(&output));

    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    let mut checked = std::collections::BTreeSet::new();
    for line in printed.lines().filter(|line| line.starts_with("edge ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, input, side, output_pin, level, picoseconds] = words[..] else { panic!("cannot read '{line}'") };
        let arc = cell
            .arcs
            .iter()
            .find(|arc| arc.input == input && arc.output == output_pin && arc.when.contains('!') == (side == "0"))
            .unwrap_or_else(|| panic!("no arc for '{line}'"));
        let table = if level == "1" { &arc.cell_rise } else { &arc.cell_fall };
        let expected = (table.values[ENTRY.0][ENTRY.1] * 1000.0).round() as i64;
        assert_eq!(picoseconds.parse::<i64>().unwrap(), expected, "{line}");
        checked.insert((input, side, output_pin, level));
    }
    assert_eq!(checked.len(), 16, "every arc in both edges: {}", said(&output));
    std::fs::remove_dir_all(&folder).unwrap();
}

/// Each of A and B rises and falls with the other input at 0 and at 1, and every output edge is
/// reported with the side level and its delay in ps.
const BENCH: &str = r#"`timescale 1ns / 1ps
module bench;
    reg A = 0, B = 0;
    wire X, XN;
    realtime moved;
    reg [7:0] input_name;
    reg side;
    xx2_hv under_test (.A(A), .B(B), .X(X), .XN(XN), .VDD(), .VSS());

    always @(X) if ($realtime > 5) $display("edge %0s %0d X %0d %0d", input_name, side, X, $rtoi(($realtime - moved) * 1000 + 0.5));
    always @(XN) if ($realtime > 5) $display("edge %0s %0d XN %0d %0d", input_name, side, XN, $rtoi(($realtime - moved) * 1000 + 0.5));

    task toggle_a;
        begin
            #10 input_name = "A"; side = B; moved = $realtime; A = ~A;
        end
    endtask

    task toggle_b;
        begin
            #10 input_name = "B"; side = A; moved = $realtime; B = ~B;
        end
    endtask

    initial begin
        toggle_a; toggle_a;
        toggle_b; toggle_a; toggle_a; toggle_b;
        toggle_b; toggle_b;
        toggle_a; toggle_b; toggle_b; toggle_a;
        #10 $finish;
    end
endmodule
"#;
