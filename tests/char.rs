use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// A project folder holding INV_1's model and LEF, and the extracted netlist given.
fn project(name: &str, netlist: Option<&str>) -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    for sub in ["cells", "lef", "build/extracted", "signoff"] {
        std::fs::create_dir_all(folder.join(sub)).unwrap();
    }
    std::fs::copy(root.join("cells/inv_1_hv.v"), folder.join("cells/inv_1_hv.v")).unwrap();
    std::fs::copy(root.join("lef/inv_1_hv.lef"), folder.join("lef/inv_1_hv.lef")).unwrap();
    std::fs::copy(root.join("signoff/hvadders.limits.toml"), folder.join("signoff/hvadders.limits.toml")).unwrap();
    std::fs::copy(root.join("cells/max_capacitance.toml"), folder.join("cells/max_capacitance.toml")).unwrap();
    if let Some(text) = netlist {
        std::fs::write(folder.join("build/extracted/inv_1_hv.spice"), text).unwrap();
    }
    folder
}

fn char_in(folder: &Path, corner: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_udgrid"))
        .args(["char", "--corner", corner, "inv_1_hv"])
        .current_dir(folder)
        .output()
        .expect("udgrid runs")
}

/// The run fails, says `words` and writes no Liberty.
fn refused(folder: &Path, corner: &str, words: &str) {
    let output = char_in(folder, corner);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted");
    assert!(message.contains(words), "'{message}' does not say '{words}'");
    assert!(!folder.join(format!("lib/{corner}/inv_1_hv.lib")).exists(), "a Liberty was written");
}

#[test]
fn missing_netlist_stops_char() {
    refused(&project("char_missing_netlist", None), "typ", "no extracted netlist");
}

#[test]
fn missing_max_capacitance_stops_char() {
    let folder = project("char_missing_loads", Some(""));
    std::fs::remove_file(folder.join("cells/max_capacitance.toml")).unwrap();
    refused(&folder, "typ", "cells/max_capacitance.toml");

    let folder = project("char_unlisted_cell", Some(""));
    std::fs::write(folder.join("cells/max_capacitance.toml"), "[max_capacitance]\nxx2_hv = {X = 0.048, XN = 0.048}\n").unwrap();
    refused(&folder, "typ", "no max_capacitance for inv_1_hv");
}

#[test]
fn unknown_corner_stops_char() {
    refused(&project("char_unknown_corner", Some("")), "fast", "no corner 'fast'");
}

#[test]
fn failing_ngspice_run_stops_char() {
    // a device whose model the kit does not have
    let netlist = "* broken\n.subckt inv_1_hv A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.45u\nX1 Y A VDD VDD nokit_pmos w=2.2u l=0.5u\n.ends inv_1_hv\n";
    refused(&project("char_failing_ngspice", Some(netlist)), "typ", "ngspice");
}

#[test]
fn netlist_without_the_pins_stops_char() {
    let netlist = "* wrong ports\n.subckt inv_1_hv A Z VDD VSS\n.ends inv_1_hv\n";
    refused(&project("char_wrong_ports", Some(netlist)), "typ", "has no port Y");
}
