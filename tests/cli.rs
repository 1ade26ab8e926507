use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const RULES: &str = "rules/hv.toml";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn udgrid(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_udgrid"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("udgrid runs")
}

fn cell(sym: &str, rules: &str, folder: &Path) -> (Output, PathBuf) {
    let gds = folder.join("out.gds");
    let output = udgrid(&["cell", sym, "--rules", rules, "-o", gds.to_str().unwrap()]);
    (output, gds)
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// The run fails, says `words` and writes no GDS.
fn refused(sym: &str, rules: &str, folder: &Path, words: &str) {
    let (output, gds) = cell(sym, rules, folder);
    let message = stderr(&output);
    assert!(!output.status.success(), "{sym} was accepted");
    assert!(message.contains(words), "{sym}: '{message}' does not say '{words}'");
    assert!(!gds.exists(), "{sym} left a GDS behind");
}

fn rules_with(folder: &Path, edit: impl Fn(&str) -> String) -> String {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(RULES)).unwrap();
    let path = folder.join("rules.toml");
    std::fs::write(&path, edit(&text)).unwrap();
    path.to_str().unwrap().to_string()
}

#[test]
fn garbled_sym_names_file_and_line() {
    let folder = scratch("garbled");
    refused("tests/cases/garbled.sym", RULES, &folder, "tests/cases/garbled.sym:5:");
}

#[test]
fn missing_sym_names_the_file() {
    let folder = scratch("missing");
    refused("tests/cases/no_such_cell.sym", RULES, &folder, "tests/cases/no_such_cell.sym: cannot read");
}

#[test]
fn w_off_grid_fails() {
    let folder = scratch("w_off_grid");
    refused("tests/cases/w_off_grid.sym", RULES, &folder, "w_off_grid.sym:5: W 20.5 units is off the 0.05 um grid");
}

#[test]
fn contacted_gate_of_060_fails() {
    let folder = scratch("l_060");
    refused("tests/cases/l_060.sym", RULES, &folder, "l_060.sym:5: L 0.60 um is longer than the 0.58 um");
}

#[test]
fn contacted_gate_of_055_passes() {
    let folder = scratch("l_055");
    let (output, gds) = cell("tests/cases/l_055.sym", RULES, &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(gds.exists());
}

#[test]
fn pin_off_track_fails() {
    let folder = scratch("pin_off_track");
    refused("tests/cases/pin_off_track.sym", RULES, &folder, "pin_off_track.sym:8: pin 'Y' at (1.44, 2.20) is off the track crossings");
}

#[test]
fn unknown_net_fails() {
    let folder = scratch("unknown_net");
    refused("tests/cases/unknown_net.sym", RULES, &folder, "unknown_net.sym:6: unknown net 'Yb'");
}

#[test]
fn missing_rule_key_is_named() {
    let folder = scratch("missing_key");
    let rules = rules_with(&folder, |text| {
        text.lines().filter(|l| !l.starts_with("activ_to_gate")).collect::<Vec<_>>().join("\n")
    });
    refused("cells/inv_1_hv.sym", &rules, &folder, "missing key 'cont.activ_to_gate'");
}

#[test]
fn rule_without_its_source_fails() {
    let folder = scratch("no_source");
    let rules = rules_with(&folder, |text| {
        text.replace(r#"space = { value = 0.18, rule = "M1.b, section 5.16" }"#, "space = { value = 0.18, rule = \"\" }")
    });
    refused("cells/inv_1_hv.sym", &rules, &folder, "key 'metal1.space' does not name the rule");
}

#[test]
fn another_kit_fails() {
    let folder = scratch("nokit");
    let rules = rules_with(&folder, |text| text.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""));
    refused("cells/inv_1_hv.sym", &rules, &folder, "kit 'nokit' is not ihp-sg13g2");
}

#[test]
fn garbled_gds_fails_and_writes_no_lef() {
    let folder = scratch("garbled_gds");
    let gds = folder.join("broken_hv.gds");
    std::fs::write(&gds, b"not a stream file").unwrap();
    let out = folder.join("lef");
    let output = udgrid(&["lef", gds.to_str().unwrap(), "--rules", RULES, "-o", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cannot read GDS"), "{}", stderr(&output));
    assert!(!out.exists());
}

/// Every Metal1 and Metal2 rectangle of the GDS stands under a PIN or the OBS of its LEF.
#[test]
fn lef_covers_all_metal() {
    let folder = scratch("lef_cover");
    for name in ["inv_1_hv", "tap_hv"] {
        let (output, gds) = cell(&format!("cells/{name}.sym"), RULES, &folder);
        assert!(output.status.success(), "{}", stderr(&output));
        let named = folder.join(format!("{name}.gds"));
        std::fs::rename(&gds, &named).unwrap();
        let out = folder.join("lef");
        let output = udgrid(&["lef", named.to_str().unwrap(), "--rules", RULES, "-o", out.to_str().unwrap()]);
        assert!(output.status.success(), "{}", stderr(&output));
        let lef = std::fs::read_to_string(out.join(format!("{name}.lef"))).unwrap();

        let mut layer = String::new();
        let mut in_lef: Vec<(String, [i64; 4])> = Vec::new();
        for line in lef.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["LAYER", name, ";"] => layer = name.to_string(),
                ["RECT", a, b, c, d, ";"] => {
                    let nm = |t: &str| (t.parse::<f64>().unwrap() * 1000.0).round() as i64;
                    in_lef.push((layer.clone(), [nm(a), nm(b), nm(c), nm(d)]));
                }
                _ => {}
            }
        }
        let rules = udgrid::rules::Rules::load(RULES).unwrap();
        let drawing = udgrid::layout::gds::read_gds(named.to_str().unwrap(), &rules).unwrap();
        let metal: Vec<_> = drawing.shapes.iter().filter(|s| s.layer == "Metal1" || s.layer == "Metal2").collect();
        assert!(!metal.is_empty());
        for shape in metal {
            let r = shape.rect;
            let found = in_lef.iter().any(|(l, q)| l == shape.layer && *q == [r.x0, r.y0, r.x1, r.y1]);
            assert!(found, "{name}: {} {:?} is under no PIN or OBS", shape.layer, r);
        }
    }
}

fn built(name: &str) -> udgrid::layout::Drawing {
    let folder = scratch(name);
    let (output, gds) = cell(&format!("tests/cases/{name}.sym"), RULES, &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    let rules = udgrid::rules::Rules::load(RULES).unwrap();
    udgrid::layout::gds::read_gds(gds.to_str().unwrap(), &rules).unwrap()
}

/// A column with two gate nets has two poly pads at least Gat.b (0.18 um) apart.
#[test]
fn split_column_pads_keep_gat_b() {
    let drawing = built("split_column");
    let mut pads: Vec<_> = drawing
        .shapes
        .iter()
        .filter(|s| s.layer == "GatPoly" && s.rect.x0 <= 960 && s.rect.x1 >= 960 && s.rect.height() <= 300)
        .map(|s| s.rect)
        .collect();
    pads.sort_by_key(|r| r.y0);
    assert_eq!(pads.len(), 2, "{pads:?}");
    assert!(pads[1].y0 - pads[0].y1 >= 180, "{pads:?}");
    let contacts = drawing.shapes.iter().filter(|s| s.layer == "Cont" && s.rect.x0 < 960 && s.rect.x1 > 960).count();
    assert_eq!(contacts, 2);
}

#[test]
fn jumper_takes_metal2() {
    let drawing = built("metal2_jumper");
    assert!(drawing.shapes.iter().any(|s| s.layer == "Metal2"));
    assert_eq!(drawing.shapes.iter().filter(|s| s.layer == "Via1").count(), 2);
}

/// Two split columns whose nets cross. The first net's shortest path leaves the second none, so
/// this case needs the router's rip-up passes to find the detour over a rail column.
#[test]
fn crossing_split_columns_route() {
    let drawing = built("split_cross");
    assert!(drawing.shapes.iter().any(|s| s.layer == "Metal2"));
}

#[test]
fn pin_on_another_net_fails() {
    let folder = scratch("pin_on_strap");
    refused("tests/cases/pin_on_strap.sym", RULES, &folder, "nets 'VSS' and 'Y' both hold the track crossing (0.48, 0.63)");
}
