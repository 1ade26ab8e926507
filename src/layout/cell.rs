use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::geom::{groups_by, union_area, Nm, Rect};
use crate::rules::Rules;

use super::place::{place, Terminal};
use super::route::Router;
use super::sym::{Direction, SymCell, SUPPLIES};

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Shape {
    pub fn new(layer: &'static str, rect: Rect, net: Option<&str>) -> Self {
        Shape { layer, rect, net: net.map(str::to_string) }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    pub x: Nm,
    pub y: Nm,
    /// input, output, power or ground
    pub usage: String,
}

/// A finished cell, ready for GDS.
#[derive(Debug, Clone)]
pub struct Drawing {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub class: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

pub fn build_cell(cell: &SymCell, rules: &Rules) -> Result<Drawing> {
    let mut placement = place(cell, rules)?;
    let width = cell.sites as Nm * rules.site_width;
    let height = rules.site_height;
    let (landing_w, landing_h) = rules.m1_landing();
    let mut labels = Vec::new();

    // pins
    for pin in &cell.pins {
        let (x, y) = (rules.column_x(pin.column), rules.track_y(pin.track));
        let landing = Rect::centred(x, y, landing_w, landing_h);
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
    let mut router = Router::new(rules, cell.sites, &placement.shapes);
    router.claim(&placement.terminals).map_err(|e| Error::in_file(&cell.file, e))?;
    let mut order: Vec<String> = cell.route_order.clone();
    for terminal in &placement.terminals {
        if !order.contains(&terminal.net) {
            order.push(terminal.net.clone());
        }
    }
    router.route_all(&order, &placement.terminals).map_err(|e| Error::in_file(&cell.file, e))?;

    // Metal1 area of nets that end in a single contact
    let needed = (rules.m1_area * 1e6).ceil() as i128;
    for net in &order {
        if SUPPLIES.contains(&net.as_str()) || union_area(&router.m1_rects(net)) >= needed {
            continue;
        }
        let start = placement
            .terminals
            .iter()
            .find(|t| &t.net == net)
            .map(|t| t.points[0])
            .expect("every routed net has a terminal");
        router.grow_to_area(net, start).map_err(|e| Error::in_file(&cell.file, e))?;
    }
    placement.shapes.extend(router.shapes());

    let drawing = Drawing {
        name: cell.name.clone(),
        width,
        height,
        class: cell.class.clone(),
        shapes: placement.shapes,
        labels,
    };
    check_nets(&drawing, &cell.file)?;
    Ok(drawing)
}

/// No piece of metal holds two nets, and each net is one piece through its vias.
fn check_nets(drawing: &Drawing, file: &str) -> Result<()> {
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
            return Err(Error::in_file(file, format!("metal shorts the nets {}", nets.join(", "))));
        }
    }
    for (net, pieces) in pieces_of_net.iter_mut() {
        pieces.sort_unstable();
        pieces.dedup();
        if pieces.len() > 1 {
            return Err(Error::in_file(file, format!("net '{net}' is left in {} pieces", pieces.len())));
        }
    }
    Ok(())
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
        let error = check_nets(&drawing(shapes), "case.sym").unwrap_err();
        assert!(error.message.contains("shorts the nets A, Y"), "{error}");
    }

    #[test]
    fn nets_one_space_apart_pass() {
        let shapes = vec![
            Shape::new("Metal1", Rect::new(0, 0, 210, 1000), Some("A")),
            Shape::new("Metal1", Rect::new(211, 0, 420, 1000), Some("Y")),
        ];
        assert!(check_nets(&drawing(shapes), "case.sym").is_ok());
    }

    #[test]
    fn a_net_in_two_pieces_fails() {
        let shapes = vec![
            Shape::new("Metal1", Rect::new(0, 0, 210, 1000), Some("A")),
            Shape::new("Metal1", Rect::new(0, 2000, 210, 3000), Some("A")),
        ];
        let error = check_nets(&drawing(shapes), "case.sym").unwrap_err();
        assert!(error.message.contains("net 'A' is left in 2 pieces"), "{error}");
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
        assert!(check_nets(&drawing(shapes), "case.sym").is_ok());
    }
}
