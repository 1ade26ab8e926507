use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::rules::Rules;

use super::check::{check_areas, check_nets, check_rail_clearance, check_spacing, gap_between, pin_access, too_close};
use super::drawing::{Drawing, Label, Shape, Terminal};
use super::place::place;
use super::route::Router;
use super::sym::{Direction, SymCell};

/// Draws a cell, routing with at most `passes` rounds of rip-up and reroute.
pub fn build_cell(cell: &SymCell, rules: &Rules, passes: u32) -> Result<Drawing> {
    let mut placement = place(cell, rules)?;
    let width = cell.sites as Nm * rules.site_width;
    let height = rules.site_height;
    let (landing_w, landing_h) = rules.m1_landing();
    let mut labels = Vec::new();

    // pins
    for pin in &cell.pins {
        let (x, y) = (rules.column_x(pin.column), rules.track_y(pin.track));
        let landing = Rect::centred(x, y, landing_w, landing_h);
        let crowded = placement.shapes.iter().find(|s| {
            s.layer == "Metal1" && s.net.as_ref().is_some_and(|net| net != &pin.net) && s.rect.closer_than(&landing, rules.m1_space)
        });
        if let Some(other) = crowded {
            let message = format!(
                "pin '{}' at ({:.2}, {:.2}) comes closer than M1.b to the Metal1 of net '{}'",
                pin.net,
                x as f64 / 1000.0,
                y as f64 / 1000.0,
                other.net.as_deref().unwrap_or("?")
            );
            return Err(Error::at(&cell.file, pin.line, message));
        }
        placement.shapes.push(Shape::new("Metal1", landing, Some(&pin.net)));
        placement.shapes.push(Shape::new("Metal1_pin", landing, Some(&pin.net)));
        placement.terminals.push(Terminal { net: pin.net.clone(), points: vec![(pin.column, pin.track)] });
        let usage = if pin.direction == Direction::Input { "input" } else { "output" };
        labels.push(Label { text: pin.net.clone(), x, y, usage: usage.to_string() });
    }
    let half_rail = rules.rail_width / 2;
    for (net, y, usage) in [("VSS", 0, "ground"), ("VDD", height, "power")] {
        placement.shapes.push(Shape::new("Metal1_pin", Rect::new(0, y - half_rail, width, y + half_rail), Some(net)));
        labels.push(Label { text: net.to_string(), x: width / 2, y, usage: usage.to_string() });
    }

    // the LEF lists its pins in the order of the ports line
    labels.sort_by_key(|label| cell.ports.iter().position(|p| p == &label.text));

    // routing
    let in_file = |message: String| Error::in_file(&cell.file, message);
    let mut router = Router::new(rules, cell.sites, &placement.shapes, passes);
    router.claim(&placement.terminals).map_err(in_file)?;
    for pin in &cell.pins {
        router.keep_pin_access(pin.column, pin.track);
    }
    let mut order: Vec<String> = cell.route_order.clone();
    for terminal in &placement.terminals {
        if !order.contains(&terminal.net) {
            order.push(terminal.net.clone());
        }
    }
    router.route_all(&order, &placement.terminals).map_err(in_file)?;
    router.grow_small_pieces().map_err(in_file)?;
    placement.shapes.extend(router.shapes());
    fill_notches(&mut placement.shapes, rules);

    let drawing = Drawing {
        name: cell.name.clone(),
        width,
        height,
        class: cell.class.clone(),
        shapes: placement.shapes,
        labels,
    };

    // the drawn shapes, measured as the deck and the block's router will see them
    check_nets(&drawing).map_err(in_file)?;
    check_areas(&drawing, rules).map_err(in_file)?;
    check_spacing(&drawing, rules).map_err(in_file)?;
    check_rail_clearance(&drawing, rules).map_err(in_file)?;
    let access = pin_access(&drawing, rules);
    if let Some(pin) = cell.pins.iter().find(|p| access.get(&p.net) != Some(&true)) {
        return Err(Error::at(
            &cell.file,
            pin.line,
            format!("pin '{}' has no track crossing that takes a Via1 and a Metal2 pad clear of the cell's Metal2", pin.net),
        ));
    }
    Ok(drawing)
}

/// Fills the gap between two shapes of one net that face each other closer than the layer's
/// spacing, as a Metal2 line end one track from the net's own wire does. The deck sees such a
/// gap as a notch. A gap between corners is left for the spacing check to refuse.
fn fill_notches(shapes: &mut Vec<Shape>, rules: &Rules) {
    for (layer, space) in [("Metal1", rules.m1_space), ("Metal2", rules.m2_space)] {
        loop {
            let on_layer: Vec<&Shape> = shapes.iter().filter(|s| s.layer == layer).collect();
            let fill = too_close(&on_layer, space).into_iter().find_map(|(a, b)| {
                let (first, second) = (on_layer[a], on_layer[b]);
                let gap = gap_between(&first.rect, &second.rect);
                let (dx, dy) = first.rect.gaps(&second.rect);
                let facing = dx == 0 || dy == 0;
                (first.net.is_some() && first.net == second.net && facing && gap.width() > 0 && gap.height() > 0)
                    .then(|| Shape { layer: first.layer, rect: gap, net: first.net.clone() })
            });
            match fill {
                Some(shape) => shapes.push(shape),
                None => break,
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> Rules {
        Rules::load(concat!(env!("CARGO_MANIFEST_DIR"), "/rules/hv.toml")).expect("the rules load")
    }

    fn line_end_facing(net: &str) -> Vec<Shape> {
        vec![
            Shape::new("Metal2", Rect::new(1335, 905, 1545, 1195), Some("P")),
            Shape::new("Metal2", Rect::new(815, 1365, 2065, 1575), Some(net)),
        ]
    }

    #[test]
    fn a_notch_within_one_net_is_filled() {
        let mut shapes = line_end_facing("P");
        fill_notches(&mut shapes, &rules());
        assert_eq!(shapes.len(), 3);
        assert_eq!(shapes[2].rect, Rect::new(1335, 1195, 1545, 1365));
        assert_eq!(shapes[2].net.as_deref(), Some("P"));
    }

    #[test]
    fn a_gap_to_another_net_is_left_alone() {
        let mut shapes = line_end_facing("Q");
        fill_notches(&mut shapes, &rules());
        assert_eq!(shapes.len(), 2);
    }

    #[test]
    fn a_gap_between_corners_is_left_alone() {
        let mut shapes = vec![
            Shape::new("Metal2", Rect::new(0, 0, 210, 290), Some("P")),
            Shape::new("Metal2", Rect::new(300, 390, 510, 680), Some("P")),
        ];
        fill_notches(&mut shapes, &rules());
        assert_eq!(shapes.len(), 2);
    }
}
