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

/// Draws a test cell in a folder of its own, so that tests running at once never share one.
fn built(name: &str) -> udgrid::layout::Drawing {
    static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let serial = COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let folder = scratch(&format!("{name}_{serial}"));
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

/// Two split columns whose nets cross, so that one of them takes Metal2. This routes in one pass.
#[test]
fn crossing_split_columns_route() {
    let drawing = built("split_cross");
    assert!(drawing.shapes.iter().any(|s| s.layer == "Metal2"));
}

#[test]
fn pin_on_another_net_fails() {
    let folder = scratch("pin_on_strap");
    refused(
        "tests/cases/pin_on_strap.sym",
        RULES,
        &folder,
        "pin_on_strap.sym:8: pin 'Y' at (0.48, 0.63) comes closer than M1.b to the Metal1 of net 'VSS'",
    );
}

fn cell_with(sym: &str, arguments: &[&str], folder: &Path) -> (Output, PathBuf) {
    let gds = folder.join("out.gds");
    let mut all = vec!["cell", sym, "-o", gds.to_str().unwrap()];
    all.extend_from_slice(arguments);
    (udgrid(&all), gds)
}

fn rects(drawing: &udgrid::layout::Drawing, layer: &str) -> Vec<udgrid::geom::Rect> {
    drawing.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
}

/// Each merged piece of Metal1 holds M1.d (0.09 um2), as the deck measures it. Net A sits on two
/// full gate columns, and the Via1 that joins them lands on A's poly contact.
#[test]
fn every_metal1_piece_meets_m1_d() {
    let drawing = built("via_on_landing");
    let metal1 = rects(&drawing, "Metal1");
    for group in udgrid::geom::connected_groups(&metal1) {
        let piece: Vec<_> = group.iter().map(|&i| metal1[i]).collect();
        assert!(udgrid::geom::union_area(&piece) >= 90_000, "piece {piece:?} is below M1.d");
    }
}

/// Every signal pin keeps a track crossing where a block-level router can drop a Via1 and a
/// Metal2 pad of M2.d area clear of the cell's Metal2.
#[test]
fn pins_stay_reachable_from_metal2() {
    let rules = udgrid::rules::Rules::load(RULES).unwrap();
    for name in ["via_on_landing", "metal2_jumper", "split_cross", "negotiation"] {
        let drawing = built(name);
        let access = udgrid::layout::check::pin_access(&drawing, &rules);
        assert!(access.len() >= 3 && access.values().all(|free| *free), "{name}: {access:?}");
    }
}

/// Metal1 that is not joined to a rail keeps M1.e (0.22 um) from it. The outputs of two small
/// inverters (W 0.60 and 0.30 um) have their straps at the outer edge of each zone.
#[test]
fn straps_keep_m1_e_from_the_rails() {
    let drawing = built("zone_edge");
    let metal1 = rects(&drawing, "Metal1");
    let rails = [
        udgrid::geom::Rect::new(0, -240, drawing.width, 240),
        udgrid::geom::Rect::new(0, 4800, drawing.width, 5280),
    ];
    let groups = udgrid::geom::connected_groups(&metal1);
    for rail in rails {
        let joined: Vec<usize> =
            groups.iter().filter(|g| g.iter().any(|&i| metal1[i] == rail)).flatten().copied().collect();
        assert!(!joined.is_empty(), "no rail at {rail:?}");
        for (i, rect) in metal1.iter().enumerate() {
            if !joined.contains(&i) {
                assert!(!rect.closer_than(&rail, 220), "{rect:?} is closer than M1.e to the rail {rail:?}");
            }
        }
    }
    let contacts = rects(&drawing, "Cont");
    assert!(contacts.len() >= 8, "{contacts:?}");
}

/// The case needs the negotiation: it fails in one pass and routes within the default limit.
#[test]
fn negotiation_needs_a_second_pass() {
    let folder = scratch("negotiation_passes");
    let (output, gds) = cell_with("tests/cases/negotiation.sym", &["--passes", "1"], &folder);
    assert!(!output.status.success(), "routed in one pass");
    assert!(stderr(&output).contains("still overlap after 1 routing passes"), "{}", stderr(&output));
    assert!(!gds.exists());
    let (output, gds) = cell_with("tests/cases/negotiation.sym", &[], &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(gds.exists());
}

#[test]
fn zero_passes_is_a_usage_error() {
    let folder = scratch("zero_passes");
    let (output, gds) = cell_with("cells/inv_1_hv.sym", &["--passes", "0"], &folder);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("usage"), "{}", stderr(&output));
    assert!(!gds.exists());
}

/// Every diffusion contact lies inside Activ with Cnt.c (0.05 um in DigiBnd) on every side.
fn contacts_inside_activ(name: &str) {
    let drawing = built(name);
    let activ = rects(&drawing, "Activ");
    let mut on_diffusion = 0;
    for contact in rects(&drawing, "Cont") {
        let over = activ.iter().any(|a| a.x0 < contact.x1 && contact.x0 < a.x1 && a.y0 < contact.y1 && contact.y0 < a.y1);
        if !over {
            continue;
        }
        on_diffusion += 1;
        let needed = contact.grow(50);
        let clipped: Vec<_> = activ
            .iter()
            .filter(|a| a.x0 < needed.x1 && needed.x0 < a.x1 && a.y0 < needed.y1 && needed.y0 < a.y1)
            .map(|a| udgrid::geom::Rect::new(a.x0.max(needed.x0), a.y0.max(needed.y0), a.x1.min(needed.x1), a.y1.min(needed.y1)))
            .collect();
        assert_eq!(udgrid::geom::union_area(&clipped), needed.area(), "{name}: contact {contact:?} is not inside Activ");
    }
    assert!(on_diffusion >= 6, "{name}: {on_diffusion} diffusion contacts");
}

#[test]
fn contacts_inside_activ_wide_then_narrow() {
    contacts_inside_activ("stepped_wide_narrow");
}

#[test]
fn contacts_inside_activ_narrow_then_wide() {
    contacts_inside_activ("stepped_narrow_wide");
}

/// Where a run steps in width, the wider device's Activ reaches Act.c (0.23 um) past its poly,
/// also at L 0.55 um, where the shared column alone leaves 0.205 um.
#[test]
fn wider_device_keeps_act_c_at_a_long_gate() {
    let drawing = built("step_long_gate");
    let activ = rects(&drawing, "Activ");
    let poly = rects(&drawing, "GatPoly");
    let mut gates = 0;
    for gate in poly.iter().filter(|p| p.width() == 550) {
        for segment in activ.iter().filter(|a| a.x0 < gate.x0 && gate.x1 < a.x1 && a.y0 < gate.y1 && gate.y0 < a.y1) {
            gates += 1;
            let inside = |x: i64| activ.iter().any(|a| a.x0 <= x && x <= a.x1 && a.y0 <= segment.y0 && segment.y1 <= a.y1);
            assert!(inside(gate.x0 - 230) && inside(gate.x1 + 230), "gate {gate:?} over {segment:?} lacks Act.c");
        }
    }
    assert_eq!(gates, 4);
}

#[test]
fn tie_on_a_diffusion_column_is_refused() {
    let folder = scratch("tie_under_source");
    refused(
        "tests/cases/tie_under_source.sym",
        RULES,
        &folder,
        "tie_under_source.sym:8: tie column 1 already holds diffusion of its zone",
    );
}

#[test]
fn pin_crowding_another_net_is_refused() {
    let folder = scratch("pin_by_split_pads");
    refused(
        "tests/cases/pin_by_split_pads.sym",
        RULES,
        &folder,
        "pin_by_split_pads.sym:9: pin 'A' at (0.96, 1.89) comes closer than M1.b to the Metal1 of net 'B'",
    );
}

/// The pads of a split column are Gat.b (0.18 um) apart with the upper contact at 2.16 um; at
/// 2.155 um they are 0.175 um apart and the column is refused.
#[test]
fn split_pads_just_past_gat_b_are_refused() {
    let folder = scratch("gat_b_limit");
    let at_limit = rules_with(&folder, |text| text.to_string());
    assert!(std::fs::read_to_string(&at_limit).unwrap().contains("upper_y = { value = 2.16,"));
    let (output, _) = cell("tests/cases/split_column.sym", &at_limit, &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    let folder = scratch("gat_b_past");
    let past = rules_with(&folder, |text| {
        text.replace("upper_y = { value = 2.16,", "upper_y = { value = 2.155,")
    });
    assert!(std::fs::read_to_string(&past).unwrap().contains("value = 2.155"));
    refused("tests/cases/split_column.sym", &past, &folder, "split gate column: the two poly pads break Gat.b");
}

/// A route line may name a net that ends up with no terminal of its own, such as an uncontacted
/// series node; the router has nothing to do for it.
#[test]
fn route_naming_a_series_node_builds() {
    let folder = scratch("route_series_node");
    let (output, gds) = cell("tests/cases/route_series_node.sym", RULES, &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(gds.exists());
}
