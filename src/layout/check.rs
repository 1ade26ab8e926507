use std::collections::BTreeMap;

use crate::geom::{connected_groups, groups_by, union_area, Nm, Rect};
use crate::rules::Rules;

use super::drawing::{Drawing, Shape};

/// No piece of metal holds two nets, and each net is one piece through its vias.
pub fn check_nets(drawing: &Drawing) -> Result<(), String> {
    let metal: Vec<&Shape> =
        drawing.shapes.iter().filter(|s| s.layer == "Metal1" || s.layer == "Metal2").collect();
    let vias: Vec<Rect> = drawing.shapes.iter().filter(|s| s.layer == "Via1").map(|s| s.rect).collect();
    let pieces = groups_by(metal.len(), |a, b| {
        if metal[a].layer == metal[b].layer {
            metal[a].rect.touches(&metal[b].rect)
        } else {
            vias.iter().any(|v| v.touches(&metal[a].rect) && v.touches(&metal[b].rect))
        }
    });
    let mut nets_of_piece: BTreeMap<usize, Vec<&str>> = BTreeMap::new();
    let mut pieces_of_net: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (piece, members) in pieces.iter().enumerate() {
        for net in members.iter().filter_map(|&i| metal[i].net.as_deref()) {
            nets_of_piece.entry(piece).or_default().push(net);
            pieces_of_net.entry(net).or_default().push(piece);
        }
    }
    for nets in nets_of_piece.values_mut() {
        nets.sort_unstable();
        nets.dedup();
        if nets.len() > 1 {
            return Err(format!("metal shorts the nets {}", nets.join(", ")));
        }
    }
    for (net, pieces) in pieces_of_net.iter_mut() {
        pieces.sort_unstable();
        pieces.dedup();
        if pieces.len() > 1 {
            return Err(format!("net '{net}' is left in {} pieces", pieces.len()));
        }
    }
    Ok(())
}

fn rects_on(drawing: &Drawing, layer: &str) -> Vec<Rect> {
    drawing.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
}

fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

/// Each merged shape of Metal1 and of Metal2 holds at least M1.d and M2.d.
pub fn check_areas(drawing: &Drawing, rules: &Rules) -> Result<(), String> {
    for (layer, rule, area) in [("Metal1", "M1.d", rules.m1_area), ("Metal2", "M2.d", rules.m2_area)] {
        let needed = (area * 1e6).round() as i128;
        let rects = rects_on(drawing, layer);
        for group in connected_groups(&rects) {
            let piece: Vec<Rect> = group.iter().map(|&i| rects[i]).collect();
            let found = union_area(&piece);
            if found < needed {
                let first = piece[0];
                return Err(format!(
                    "a {layer} piece at ({:.3}, {:.3}) has {:.4} um2, below {rule} ({area} um2)",
                    um(first.x0),
                    um(first.y0),
                    found as f64 / 1e6
                ));
            }
        }
    }
    Ok(())
}

/// The region between two shapes of one layer that do not touch: the strip between their facing
/// edges over the span where their projections overlap, or the box between two corners.
pub fn gap_between(a: &Rect, b: &Rect) -> Rect {
    let span = |a0: Nm, a1: Nm, b0: Nm, b1: Nm| if a1 < b0 { (a1, b0) } else if b1 < a0 { (b1, a0) } else { (a0.max(b0), a1.min(b1)) };
    let (x0, x1) = span(a.x0, a.x1, b.x0, b.x1);
    let (y0, y1) = span(a.y0, a.y1, b.y0, b.y1);
    Rect { x0, y0, x1, y1 }
}

/// True when `rect` lies wholly inside the union of `cover`.
pub fn covered(rect: &Rect, cover: &[Rect]) -> bool {
    let clipped: Vec<Rect> = cover
        .iter()
        .filter(|c| c.x0 < rect.x1 && rect.x0 < c.x1 && c.y0 < rect.y1 && rect.y0 < c.y1)
        .map(|c| Rect::new(c.x0.max(rect.x0), c.y0.max(rect.y0), c.x1.min(rect.x1), c.y1.min(rect.y1)))
        .collect();
    union_area(&clipped) == rect.area()
}

/// Pairs of shapes on one layer, as indices, that come closer than `space` with nothing of that
/// layer between them: a space to another net, or a notch within one net. Shapes that touch,
/// or whose gap is filled by other shapes, are joined and not counted.
pub fn too_close(shapes: &[&Shape], space: Nm) -> Vec<(usize, usize)> {
    let rects: Vec<Rect> = shapes.iter().map(|s| s.rect).collect();
    let mut pairs = Vec::new();
    for a in 0..rects.len() {
        for b in a + 1..rects.len() {
            let (first, second) = (&rects[a], &rects[b]);
            if first.touches(second) || !first.closer_than(second, space) {
                continue;
            }
            let gap = gap_between(first, second);
            let bridged = gap.width() > 0 && gap.height() > 0 && covered(&gap, &rects);
            if !bridged {
                pairs.push((a, b));
            }
        }
    }
    pairs
}

/// Metal1 keeps M1.b and Metal2 keeps M2.b, measured between the drawn shapes with their line
/// ends, both between nets and within one net.
pub fn check_spacing(drawing: &Drawing, rules: &Rules) -> Result<(), String> {
    for (layer, rule, space) in [("Metal1", "M1.b", rules.m1_space), ("Metal2", "M2.b", rules.m2_space)] {
        let shapes: Vec<&Shape> = drawing.shapes.iter().filter(|s| s.layer == layer).collect();
        if let Some(&(a, b)) = too_close(&shapes, space).first() {
            let (first, second) = (shapes[a], shapes[b]);
            let (dx, dy) = first.rect.gaps(&second.rect);
            let gap = ((dx * dx + dy * dy) as f64).sqrt() / 1000.0;
            let gap_box = gap_between(&first.rect, &second.rect);
            return Err(format!(
                "{layer} of nets '{}' and '{}' is {gap:.3} um apart at ({:.3}, {:.3}), below {rule} ({:.2} um)",
                first.net.as_deref().unwrap_or("?"),
                second.net.as_deref().unwrap_or("?"),
                um((gap_box.x0 + gap_box.x1) / 2),
                um((gap_box.y0 + gap_box.y1) / 2),
                um(space)
            ));
        }
    }
    Ok(())
}

/// Metal1 of any net but a rail's own keeps M1.e from that rail.
pub fn check_rail_clearance(drawing: &Drawing, rules: &Rules) -> Result<(), String> {
    let half = rules.rail_width / 2;
    let rails = [
        ("VSS", Rect::new(0, -half, drawing.width, half)),
        ("VDD", Rect::new(0, drawing.height - half, drawing.width, drawing.height + half)),
    ];
    for shape in drawing.shapes.iter().filter(|s| s.layer == "Metal1") {
        for (rail_net, rail) in &rails {
            if shape.net.as_deref() != Some(*rail_net) && shape.rect.closer_than(rail, rules.m1_wide_space) {
                return Err(format!(
                    "Metal1 of net '{}' at ({:.3}, {:.3}) comes closer to the {rail_net} rail than M1.e ({:.2} um)",
                    shape.net.as_deref().unwrap_or("?"),
                    um(shape.rect.x0),
                    um(shape.rect.y0),
                    um(rules.m1_wide_space)
                ));
            }
        }
    }
    Ok(())
}

/// Length of the Metal2 pad that a block-level router puts over a pin's Via1: M2.d at the
/// wire width, on the manufacturing grid.
fn pad_length(rules: &Rules) -> Nm {
    let grid = rules.manufacturing_grid as f64;
    let length = rules.m2_area * 1e6 / rules.m2_wire as f64;
    ((length / grid).ceil() * grid) as Nm
}

/// The first track crossing of each signal pin where a block-level router can land: a Via1 with
/// its Metal1 enclosure inside the pin's Metal1, and a Metal2 pad of M2.d area along the vertical
/// track, inside the cell and M2.b from every Metal2 shape of the cell, whose Via1 keeps V1.b
/// from the cell's own. Pins with no such crossing map to None.
pub fn pin_crossings(drawing: &Drawing, rules: &Rules) -> BTreeMap<String, Option<(Nm, Nm)>> {
    let mut metal1 = rects_on(drawing, "Metal1");
    metal1.sort();
    metal1.dedup();
    let metal2 = rects_on(drawing, "Metal2");
    let vias = rects_on(drawing, "Via1");
    let groups = connected_groups(&metal1);
    let half_via = rules.via1_width / 2;
    let enclosures = [
        Rect::new(-half_via - rules.via1_endcap, -half_via - rules.via1_enclosure, half_via + rules.via1_endcap, half_via + rules.via1_enclosure),
        Rect::new(-half_via - rules.via1_enclosure, -half_via - rules.via1_endcap, half_via + rules.via1_enclosure, half_via + rules.via1_endcap),
    ];
    let pad = pad_length(rules);
    let half_pad = rules.m2_wire / 2;
    let reach = half_via + rules.m2_endcap;
    let step = rules.manufacturing_grid;
    let columns = (drawing.width / rules.m2_pitch) as usize;

    let mut found = BTreeMap::new();
    for label in drawing.labels.iter().filter(|l| l.usage == "input" || l.usage == "output") {
        let pin: Vec<Rect> = groups
            .iter()
            .find(|g| g.iter().any(|&i| metal1[i].contains(label.x, label.y)))
            .map(|g| g.iter().map(|&i| metal1[i]).collect())
            .unwrap_or_default();
        let mut access = None;
        'crossings: for m in 1..columns {
            for j in 1..=rules.m1_count {
                let (x, y) = (rules.column_x(m), rules.track_y(j));
                let shifted = |r: &Rect| Rect::new(r.x0 + x, r.y0 + y, r.x1 + x, r.y1 + y);
                if !enclosures.iter().any(|e| covered(&shifted(e), &pin)) {
                    continue;
                }
                let via = Rect::centred(x, y, rules.via1_width, rules.via1_width);
                if vias.iter().any(|v| *v != via && v.closer_than(&via, rules.via1_space)) {
                    continue;
                }
                let mut bottom = y + reach - pad;
                while bottom <= y - reach {
                    let candidate = Rect::new(x - half_pad, bottom, x + half_pad, bottom + pad);
                    let inside = candidate.y0 >= 0 && candidate.y1 <= drawing.height;
                    if inside && metal2.iter().all(|shape| !shape.closer_than(&candidate, rules.m2_space)) {
                        access = Some((x, y));
                        break 'crossings;
                    }
                    bottom += step;
                }
            }
        }
        found.insert(label.text.clone(), access);
    }
    found
}

/// Whether each signal pin keeps a track crossing that the block's router can reach from Metal2.
pub fn pin_access(drawing: &Drawing, rules: &Rules) -> BTreeMap<String, bool> {
    pin_crossings(drawing, rules).into_iter().map(|(pin, crossing)| (pin, crossing.is_some())).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drawing(shapes: Vec<Shape>) -> Drawing {
        Drawing { name: "case".into(), width: 1920, height: 5040, class: "core".into(), shapes, labels: Vec::new() }
    }

    #[test]
    fn touching_nets_are_a_short() {
        let shapes = vec![
            Shape::new("Metal1", Rect::new(0, 0, 210, 1000), Some("A")),
            Shape::new("Metal1", Rect::new(210, 0, 420, 1000), Some("Y")),
        ];
        let error = check_nets(&drawing(shapes)).unwrap_err();
        assert!(error.contains("shorts the nets A, Y"), "{error}");
    }

    #[test]
    fn nets_one_space_apart_pass() {
        let shapes = vec![
            Shape::new("Metal1", Rect::new(0, 0, 210, 1000), Some("A")),
            Shape::new("Metal1", Rect::new(211, 0, 420, 1000), Some("Y")),
        ];
        assert!(check_nets(&drawing(shapes)).is_ok());
    }

    #[test]
    fn a_net_in_two_pieces_fails() {
        let shapes = vec![
            Shape::new("Metal1", Rect::new(0, 0, 210, 1000), Some("A")),
            Shape::new("Metal1", Rect::new(0, 2000, 210, 3000), Some("A")),
        ];
        let error = check_nets(&drawing(shapes)).unwrap_err();
        assert!(error.contains("net 'A' is left in 2 pieces"), "{error}");
    }

    #[test]
    fn a_via_joins_two_pieces() {
        let shapes = vec![
            Shape::new("Metal1", Rect::new(0, 0, 290, 210), Some("A")),
            Shape::new("Metal1", Rect::new(0, 2000, 290, 2210), Some("A")),
            Shape::new("Metal2", Rect::new(40, -40, 250, 2250), Some("A")),
            Shape::new("Via1", Rect::new(50, 10, 240, 200), None),
            Shape::new("Via1", Rect::new(50, 2010, 240, 2200), None),
        ];
        assert!(check_nets(&drawing(shapes)).is_ok());
    }

    fn rules() -> Rules {
        Rules::load(concat!(env!("CARGO_MANIFEST_DIR"), "/rules/hv.toml")).expect("the rules load")
    }

    fn labelled(shapes: Vec<Shape>, pins: &[(&str, Nm, Nm)]) -> Drawing {
        let mut drawing = drawing(shapes);
        drawing.width = 3840;
        for &(text, x, y) in pins {
            drawing.labels.push(super::super::drawing::Label { text: text.into(), x, y, usage: "input".into() });
        }
        drawing
    }

    fn landing(x: Nm, y: Nm, net: &str) -> Shape {
        Shape::new("Metal1", Rect::centred(x, y, 290, 210), Some(net))
    }

    // areas

    #[test]
    fn a_lone_via_landing_is_below_m1_d() {
        let error = check_areas(&drawing(vec![landing(960, 1890, "A")]), &rules()).unwrap_err();
        assert!(error.contains("below M1.d"), "{error}");
    }

    /// Two landings of one net joined only through Metal2 hold 0.12 um2 together, but the deck
    /// measures each.
    #[test]
    fn each_piece_of_a_net_is_measured() {
        let shapes = vec![
            landing(960, 1890, "A"),
            landing(2880, 1890, "A"),
            Shape::new("Metal2", Rect::new(855, 1785, 2985, 1995), Some("A")),
        ];
        let error = check_areas(&drawing(shapes), &rules()).unwrap_err();
        assert!(error.contains("(0.815, 1.785)"), "{error}");
    }

    #[test]
    fn metal1_area_at_the_limit_passes_and_just_below_fails() {
        let at = Shape::new("Metal1", Rect::new(0, 1000, 300, 1300), Some("A"));
        let below = Shape::new("Metal1", Rect::new(0, 1000, 300, 1299), Some("A"));
        assert!(check_areas(&drawing(vec![at]), &rules()).is_ok());
        assert!(check_areas(&drawing(vec![below]), &rules()).is_err());
    }

    #[test]
    fn metal2_area_at_the_limit_passes_and_just_below_fails() {
        let pad = Shape::new("Metal1", Rect::new(0, 1000, 300, 1300), Some("A"));
        let at = Shape::new("Metal2", Rect::new(0, 1000, 240, 1600), Some("A"));
        let below = Shape::new("Metal2", Rect::new(0, 1000, 240, 1599), Some("A"));
        assert!(check_areas(&drawing(vec![pad.clone(), at]), &rules()).is_ok());
        let error = check_areas(&drawing(vec![pad, below]), &rules()).unwrap_err();
        assert!(error.contains("below M2.d"), "{error}");
    }

    // spacing

    /// A vertical Metal2 wire whose Via1 endcap ends one track below another net's horizontal
    /// wire, 0.17 um away.
    fn line_end_facing(net: &str, lift: Nm) -> Vec<Shape> {
        vec![
            Shape::new("Metal2", Rect::new(1335, 905 + lift, 1545, 1195 + lift), Some("P")),
            Shape::new("Metal2", Rect::new(815, 1365, 2065, 1575), Some(net)),
        ]
    }

    #[test]
    fn metal2_line_end_facing_another_net_fails_m2_b() {
        let error = check_spacing(&drawing(line_end_facing("Q", 0)), &rules()).unwrap_err();
        assert!(error.contains("0.170 um apart") && error.contains("M2.b"), "{error}");
    }

    #[test]
    fn metal2_space_at_the_limit_passes_and_just_below_fails() {
        assert!(check_spacing(&drawing(line_end_facing("Q", -40)), &rules()).is_ok());
        assert!(check_spacing(&drawing(line_end_facing("Q", -35)), &rules()).is_err());
    }

    #[test]
    fn a_notch_within_one_net_fails_unless_filled() {
        let mut shapes = line_end_facing("P", 0);
        assert!(check_spacing(&drawing(shapes.clone()), &rules()).is_err());
        shapes.push(Shape::new("Metal2", Rect::new(1335, 1195, 1545, 1365), Some("P")));
        assert!(check_spacing(&drawing(shapes), &rules()).is_ok());
    }

    #[test]
    fn metal1_space_at_the_limit_passes_and_just_below_fails() {
        let wire = |y0: Nm| Shape::new("Metal1", Rect::new(0, y0, 1000, y0 + 210), Some("A"));
        let other = |y0: Nm| Shape::new("Metal1", Rect::new(0, y0, 1000, y0 + 210), Some("B"));
        assert!(check_spacing(&drawing(vec![wire(1000), other(1390)]), &rules()).is_ok());
        assert!(check_spacing(&drawing(vec![wire(1000), other(1385)]), &rules()).is_err());
        assert!(check_spacing(&drawing(vec![other(1385), wire(1000)]), &rules()).is_err());
    }

    // rails

    #[test]
    fn a_strap_m1_e_from_each_rail_passes_and_closer_fails() {
        let rules = rules();
        let low = |y0: Nm| Shape::new("Metal1", Rect::new(1335, y0, 1545, 1400), Some("Y"));
        let high = |y1: Nm| Shape::new("Metal1", Rect::new(1335, 2600, 1545, y1), Some("Y"));
        assert!(check_rail_clearance(&drawing(vec![low(460), high(4580)]), &rules).is_ok());
        let error = check_rail_clearance(&drawing(vec![low(455), high(4580)]), &rules).unwrap_err();
        assert!(error.contains("VSS rail"), "{error}");
        let error = check_rail_clearance(&drawing(vec![low(460), high(4585)]), &rules).unwrap_err();
        assert!(error.contains("VDD rail"), "{error}");
    }

    #[test]
    fn a_supply_strap_may_join_its_own_rail() {
        let strap = Shape::new("Metal1", Rect::new(375, 0, 585, 1370), Some("VSS"));
        assert!(check_rail_clearance(&drawing(vec![strap]), &rules()).is_ok());
        let wrong = Shape::new("Metal1", Rect::new(375, 3000, 585, 5040), Some("VSS"));
        assert!(check_rail_clearance(&drawing(vec![wrong]), &rules()).is_err());
    }

    // pin access

    #[test]
    fn a_pin_with_no_metal2_near_keeps_its_crossing() {
        let drawing = labelled(vec![landing(960, 1890, "A")], &[("A", 960, 1890)]);
        assert_eq!(pin_crossings(&drawing, &rules())["A"], Some((960, 1890)));
    }

    #[test]
    fn a_pin_wholly_under_metal2_loses_its_crossing() {
        let shapes = vec![landing(960, 1890, "A"), Shape::new("Metal2", Rect::new(815, 1785, 1585, 1995), Some("A"))];
        let drawing = labelled(shapes, &[("A", 960, 1890)]);
        assert_eq!(pin_crossings(&drawing, &rules())["A"], None);
    }

    /// Horizontal Metal2 along the poly-contact track over three input pins blocks them all;
    /// two tracks higher it leaves each pin its crossing.
    #[test]
    fn horizontal_metal2_over_three_pins_blocks_them() {
        let pins = [("A", 960, 1890), ("B", 1920, 1890), ("C", 2880, 1890)];
        let across = |y: Nm| Shape::new("Metal2", Rect::new(0, y - 105, 3840, y + 105), Some("N"));
        let mut shapes: Vec<Shape> = pins.iter().map(|&(net, x, y)| landing(x, y, net)).collect();
        shapes.push(across(1890));
        let blocked = pin_access(&labelled(shapes.clone(), &pins), &rules());
        assert!(blocked.values().all(|free| !free), "{blocked:?}");
        shapes.pop();
        shapes.push(across(2730));
        let free = pin_access(&labelled(shapes, &pins), &rules());
        assert!(free.values().all(|free| *free), "{free:?}");
    }

    /// Metal2 bars above and below a pin, each `d` from the crossing: the 0.69 um pad with its
    /// M2.b clearance on both ends fits from d = 0.555 um.
    #[test]
    fn pin_access_at_the_limit_passes_and_just_below_fails() {
        let rules = rules();
        let bars = |d: Nm| {
            vec![
                landing(960, 1890, "A"),
                Shape::new("Metal2", Rect::new(0, 1890 + d, 3840, 1890 + d + 210), Some("N")),
                Shape::new("Metal2", Rect::new(0, 1890 - d - 210, 3840, 1890 - d), Some("N")),
            ]
        };
        assert!(pin_access(&labelled(bars(555), &[("A", 960, 1890)]), &rules)["A"]);
        assert!(!pin_access(&labelled(bars(550), &[("A", 960, 1890)]), &rules)["A"]);
    }

    #[test]
    fn a_pin_narrower_than_the_via_enclosure_has_no_crossing() {
        let narrow = Shape::new("Metal1", Rect::centred(960, 1890, 160, 600), Some("A"));
        assert!(!pin_access(&labelled(vec![narrow], &[("A", 960, 1890)]), &rules())["A"]);
    }
}
