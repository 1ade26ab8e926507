use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use udgrid::layout::sym::SymCell;
use udgrid::rules::Rules;

const RULES: &str = "rules/hv.toml";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("reader").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

fn cell(sym: &str, rules: &str, folder: &Path) -> (Output, PathBuf) {
    let gds = folder.join("out.gds");
    let output = Command::new(env!("CARGO_BIN_EXE_udgrid"))
        .args(["cell", sym, "--rules", rules, "-o", gds.to_str().unwrap()])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("udgrid runs");
    (output, gds)
}

fn accepted(sym: &str, rules: &str, folder: &Path) {
    let (output, gds) = cell(sym, rules, folder);
    assert!(output.status.success(), "{sym} was refused: {}", stderr(&output));
    assert!(gds.exists(), "{sym} wrote no GDS");
}

fn refused(sym: &str, rules: &str, folder: &Path, words: &[&str]) {
    let (output, gds) = cell(sym, rules, folder);
    let message = stderr(&output);
    assert!(!output.status.success(), "{sym} was accepted");
    for word in words {
        assert!(message.contains(word), "{sym}: '{message}' does not say '{word}'");
    }
    assert!(!gds.exists(), "{sym} left a GDS behind");
}

/// The case `tests/cases/NAME.sym` fails at `line` and says `phrase`.
fn refused_at(name: &str, line: usize, phrase: &str) {
    let sym = format!("tests/cases/{name}.sym");
    let place = format!("{sym}:{line}: ");
    refused(&sym, RULES, &scratch(name), &[&place, phrase]);
}

fn rules_with(folder: &Path, old: &str, new: &str) -> String {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(RULES)).unwrap();
    assert!(text.contains(old), "rules/hv.toml no longer holds '{old}'");
    let path = folder.join("rules.toml");
    std::fs::write(&path, text.replace(old, new)).unwrap();
    path.to_str().unwrap().to_string()
}

// rules/hv.toml

#[test]
fn rules_as_shipped_are_accepted() {
    accepted("cells/inv_1_hv.sym", RULES, &scratch("rules_as_shipped"));
}

#[test]
fn manufacturing_grid_reads_exactly() {
    let rules = Rules::load(RULES).unwrap();
    assert_eq!(rules.manufacturing_grid, 5);
    assert_eq!(rules.m2_enclosure, 5);
    assert_eq!(rules.poly_lower_y, 1680);
}

#[test]
fn off_grid_length_is_named() {
    let folder = scratch("lower_y_1677");
    let rules = rules_with(&folder, "lower_y = { value = 1.68,", "lower_y = { value = 1.677,");
    refused(
        "cells/inv_1_hv.sym",
        &rules,
        &folder,
        &["key 'poly_contact.lower_y' (1.677 um) is off the 0.005 um manufacturing grid"],
    );
}

#[test]
fn on_grid_length_is_accepted() {
    let folder = scratch("lower_y_1675");
    let rules = rules_with(&folder, "lower_y = { value = 1.68,", "lower_y = { value = 1.675,");
    accepted("cells/inv_1_hv.sym", &rules, &folder);
}

#[test]
fn length_below_a_nanometre_is_refused() {
    let folder = scratch("enclosure_00004");
    let rules = rules_with(&folder, "enclosure = { value = 0.005,", "enclosure = { value = 0.0004,");
    refused(
        "cells/inv_1_hv.sym",
        &rules,
        &folder,
        &["key 'metal2.enclosure' (0.0004 um) is not a whole number of nanometres"],
    );
}

#[test]
fn areas_need_not_sit_on_the_grid() {
    let folder = scratch("activ_area");
    let rules = rules_with(&folder, "area = { value = 0.122,", "area = { value = 0.1221,");
    accepted("cells/inv_1_hv.sym", &rules, &folder);
}

// repeated statements

#[test]
fn second_cell_is_refused() {
    refused_at("repeat_cell", 3, "a second 'cell' statement (the first is on line 2)");
}

#[test]
fn second_sites_is_refused() {
    refused_at("repeat_sites", 4, "a second 'sites' statement (the first is on line 3)");
}

#[test]
fn second_ports_is_refused() {
    refused_at("repeat_ports", 5, "a second 'ports' statement (the first is on line 4)");
}

#[test]
fn second_class_is_refused() {
    refused_at("repeat_class", 4, "a second 'class' statement (the first is on line 3)");
}

#[test]
fn second_route_is_refused() {
    refused_at("repeat_route", 6, "a second 'route' statement (the first is on line 5)");
}

#[test]
fn second_pin_for_a_net_is_refused() {
    refused_at("repeat_pin", 11, "a second pin line for 'A' (the first is on line 9)");
}

// nets and ports named twice

#[test]
fn port_listed_twice_is_refused() {
    refused_at("port_twice", 4, "port 'VDD' is listed twice");
}

#[test]
fn net_that_is_a_port_is_refused() {
    refused_at("net_is_port", 5, "net 'VDD' is already a port");
}

#[test]
fn net_declared_twice_is_refused() {
    refused_at("net_twice", 6, "net 'n1' is declared twice (the first time on line 5)");
}

#[test]
fn names_differing_only_in_case_are_refused() {
    refused_at("case_only", 5, "'y' differs from 'Y' only in case");
}

#[test]
fn route_naming_a_net_twice_is_refused() {
    refused_at("route_net_twice", 5, "route names 'Y' twice");
}

// names

#[test]
fn net_named_dot_is_refused() {
    refused_at("net_dot", 5, "net '.' is not an identifier");
}

#[test]
fn port_with_a_slash_is_refused() {
    refused_at("net_slash", 4, "port 'A/20' is not an identifier");
}

#[test]
fn cell_named_colon_is_refused() {
    refused_at("cell_colon", 2, "cell ':' is not an identifier");
}

#[test]
fn cell_with_a_slash_is_refused() {
    refused_at("cell_slash", 2, "cell 'A/0' is not an identifier");
}

#[test]
fn gate_net_must_be_an_identifier() {
    refused_at("gate_net_dash", 7, "net 'A-1' is not an identifier");
}

#[test]
fn names_with_underscores_and_digits_build() {
    accepted("tests/cases/name_digits.sym", RULES, &scratch("name_digits"));
}

#[test]
fn identifiers_are_read_and_others_named() {
    let rules = Rules::load(RULES).unwrap();
    let source = |nets: &str| {
        format!(
            "cell _inv_1_hv\nsites 4\nports A Y VDD VSS\nnets {nets}\n\n\
             nmos l=9  : VSS A/20 n_1 A/20 _n2 A/20 Y\npmos l=10 : VDD A/44 N_3_x A/44 Y\n\n\
             pin A 0.96 1.89 input\npin Y 1.44 2.31 output\n"
        )
    };
    let cell = SymCell::parse("probe.sym", &source("n_1 _n2 N_3_x"), &rules).unwrap();
    assert_eq!(cell.name, "_inv_1_hv");
    for net in ["n_1", "_n2", "N_3_x"] {
        assert!(cell.nets.contains(net), "{net} is missing from {:?}", cell.nets);
    }
    for bad in ["1n", "n-1", "n.1", "n\u{e9}"] {
        let error = SymCell::parse("probe.sym", &source(bad), &rules).unwrap_err();
        assert_eq!(error.line, Some(4), "{bad}: {error}");
        assert!(error.message.contains("is not an identifier"), "{bad}: {error}");
    }
}

// lines for errors that used to name only the file

#[test]
fn port_without_pin_names_the_ports_line() {
    refused_at("port_without_pin", 4, "port 'Y' has no pin line");
}

#[test]
fn route_to_unknown_net_names_its_line() {
    refused_at("route_unknown_net", 5, "route names unknown net 'Yb'");
}

// names that no device uses

#[test]
fn net_on_no_device_is_refused() {
    refused_at("unused_net", 5, "no device uses net 'n1' as gate, source or drain");
}

#[test]
fn net_on_one_terminal_is_accepted() {
    accepted("tests/cases/net_on_one_terminal.sym", RULES, &scratch("net_on_one_terminal"));
}

#[test]
fn port_on_no_device_is_refused() {
    refused_at("unused_port", 4, "no device uses port 'Z' as gate, source or drain");
}

#[test]
fn port_on_one_terminal_is_accepted() {
    accepted("tests/cases/port_on_one_terminal.sym", RULES, &scratch("port_on_one_terminal"));
}

#[test]
fn extra_net_in_xx2_is_refused() {
    let rules = Rules::load(RULES).unwrap();
    let text = std::fs::read_to_string("cells/xx2_hv.sym").unwrap();
    assert_eq!(text.matches("\nnets nx px\n").count(), 1, "cells/xx2_hv.sym no longer declares 'nets nx px'");
    let line = text.lines().position(|l| l == "nets nx px").unwrap() + 1;
    let mutated = text.replace("\nnets nx px\n", "\nnets nx px input\n");
    let error = SymCell::parse("xx2_hv.sym", &mutated, &rules).unwrap_err();
    assert_eq!(error.line, Some(line), "{error}");
    assert_eq!(error.message, "no device uses net 'input' as gate, source or drain");
}

/// Only a gate slot and the contact columns beside it are device terminals.
#[test]
fn route_pin_and_lone_node_are_no_use() {
    let rules = Rules::load(RULES).unwrap();
    let source = |ports: &str, nmos: &str, tail: &str| {
        format!(
            "cell probe_hv\nsites 3\nports {ports}\nnets n1\n\n\
             nmos l=9  : {nmos}\npmos l=10 : VDD A/44 Y\n\n\
             pin A 0.96 1.89 input\npin Y 1.44 2.31 output\n{tail}"
        )
    };
    let cases = [
        (source("A Y VDD VSS", "VSS A/20 Y", "route n1 Y\n"), 4, "net 'n1'"),
        (source("A Y VDD VSS", "VSS A/20 Y . n1", ""), 4, "net 'n1'"),
        (source("A Y Z VDD VSS", "VSS A/20 Y A/20 n1", "pin Z 1.92 1.89 input\n"), 3, "port 'Z'"),
    ];
    for (text, line, name) in cases {
        let error = SymCell::parse("probe.sym", &text, &rules).unwrap_err();
        assert_eq!(error.line, Some(line), "{text}\n{error}");
        assert_eq!(error.message, format!("no device uses {name} as gate, source or drain"), "{text}");
    }
    for nmos in ["VSS A/20 Y A/20 n1", "VSS A/20 Y n1/20 VSS", "VSS A/20 n1 A/20 Y"] {
        let text = source("A Y VDD VSS", nmos, "");
        assert!(SymCell::parse("probe.sym", &text, &rules).is_ok(), "{text}");
    }
}

// the shipped cells

#[test]
fn shipped_cells_build() {
    for name in ["inv_1_hv", "tap_hv"] {
        accepted(&format!("cells/{name}.sym"), RULES, &scratch(name));
    }
}
