use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

use crate::geom::{connected_groups, union_area, Nm, Rect};
use crate::rules::Rules;

use super::drawing::{Shape, Terminal};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    M1,
    M2,
}

pub type Node = (Layer, usize, usize);

/// What the router adds for one net: wires on the two metals and the vias between them.
#[derive(Debug, Default, Clone)]
pub struct Wiring {
    pub nodes: BTreeSet<Node>,
    pub m1_edges: BTreeSet<(Node, Node)>,
    pub m2_edges: BTreeSet<(Node, Node)>,
    pub vias: BTreeSet<(usize, usize)>,
}

/// A grid router over Metal1 and Metal2. Nets are routed one after another, each as a tree of
/// cheapest paths, and then ripped up and routed again with rising costs where they overlap
/// (negotiated congestion), until no two nets share a point or break M2.b. Metal1 is cheapest,
/// and Metal2 runs along the vertical tracks where it can, because a horizontal Metal2 wire
/// blocks every block-level Metal2 track that it crosses.
pub struct Router<'a> {
    rules: &'a Rules,
    columns: usize,
    passes: u32,
    /// Pin crossings, and the Metal2 points kept free so that the block's router can reach
    /// each pin from Metal2.
    pins: BTreeSet<(usize, usize)>,
    pin_access: BTreeSet<(usize, usize)>,
    /// Fixed Metal1 of every net: straps, poly contacts, pins and rails.
    fixed: Vec<(Rect, String)>,
    /// Track crossings that a fixed shape holds; no other net may use them.
    owner: BTreeMap<Node, String>,
    usage: BTreeMap<Node, BTreeSet<String>>,
    history: BTreeMap<Node, u32>,
    pub wiring: BTreeMap<String, Wiring>,
}

const COST_M1: u32 = 10;
const COST_M2_ALONG: u32 = 14;
const COST_M2_ACROSS: u32 = 40;
const COST_VIA: u32 = 30;
const COST_SHARED: u32 = 40;
const COST_HISTORY: u32 = 25;
pub const DEFAULT_PASSES: u32 = 40;

impl<'a> Router<'a> {
    pub fn new(rules: &'a Rules, sites: usize, shapes: &[Shape], passes: u32) -> Self {
        let fixed = shapes
            .iter()
            .filter(|s| s.layer == "Metal1")
            .filter_map(|s| s.net.clone().map(|net| (s.rect, net)))
            .collect();
        Router {
            rules,
            columns: 2 * sites - 1,
            passes,
            pins: BTreeSet::new(),
            pin_access: BTreeSet::new(),
            fixed,
            owner: BTreeMap::new(),
            usage: BTreeMap::new(),
            history: BTreeMap::new(),
            wiring: BTreeMap::new(),
        }
    }

    fn x(&self, m: usize) -> Nm {
        self.rules.column_x(m)
    }

    fn y(&self, j: usize) -> Nm {
        self.rules.track_y(j)
    }

    fn landing(&self, m: usize, j: usize) -> Rect {
        let (w, h) = self.rules.m1_landing();
        Rect::centred(self.x(m), self.y(j), w, h)
    }

    fn m1_band(&self, a: Node, b: Node) -> Rect {
        let half = self.rules.m1_wire / 2;
        let (x0, x1) = (self.x(a.1.min(b.1)), self.x(a.1.max(b.1)));
        let (y0, y1) = (self.y(a.2.min(b.2)), self.y(a.2.max(b.2)));
        Rect::new(x0 - half, y0 - half, x1 + half, y1 + half)
    }

    /// A Metal2 edge, carried past both nodes far enough to cover a Via1 with its endcap.
    fn m2_band(&self, a: Node, b: Node) -> Rect {
        let half = self.rules.m2_wire / 2;
        let reach = self.rules.via1_width / 2 + self.rules.m2_endcap;
        let (x0, x1) = (self.x(a.1.min(b.1)), self.x(a.1.max(b.1)));
        let (y0, y1) = (self.y(a.2.min(b.2)), self.y(a.2.max(b.2)));
        if x0 == x1 {
            Rect::new(x0 - half, y0 - reach, x1 + half, y1 + reach)
        } else {
            Rect::new(x0 - reach, y0 - half, x1 + reach, y1 + half)
        }
    }

    /// Clear of every fixed Metal1 shape of another net; the rails, being wide, keep M1.e.
    fn clear_of_fixed(&self, net: &str, rect: &Rect) -> bool {
        let wide = self.rules.m1_wide_width;
        self.fixed.iter().filter(|(_, other)| other != net).all(|(shape, _)| {
            let space = if shape.width().min(shape.height()) > wide || rect.width().min(rect.height()) > wide {
                self.rules.m1_wide_space
            } else {
                self.rules.m1_space
            };
            !shape.within_square(rect, space)
        })
    }

    /// Keeps Metal2 off a pin's track crossing and the crossings above and below it, which
    /// leaves room for a Via1 and a Metal2 pad of M2.d area along the pin's vertical track.
    pub fn keep_pin_access(&mut self, column: usize, track: usize) {
        self.pins.insert((column, track));
        for j in track.saturating_sub(1).max(1)..=(track + 1).min(self.rules.m1_count) {
            self.pin_access.insert((column, j));
        }
    }

    fn m2_overlaps(&self, net: &str, rect: &Rect) -> bool {
        self.wiring.iter().filter(|(other, _)| other.as_str() != net).any(|(_, wiring)| {
            wiring.m2_edges.iter().any(|(a, b)| self.m2_band(*a, *b).closer_than(rect, self.rules.m2_space))
        })
    }

    fn used_by_other(&self, net: &str, node: Node) -> bool {
        self.usage.get(&node).is_some_and(|users| users.iter().any(|u| u != net))
    }

    /// Hard limits: another net's terminal, or Metal1 too close to another net's fixed shape.
    fn allowed(&self, net: &str, from: Node, to: Node) -> bool {
        if self.owner.get(&to).is_some_and(|owner| owner != net) {
            return false;
        }
        if to.0 == Layer::M2 && self.pin_access.contains(&(to.1, to.2)) {
            return false;
        }
        match (from.0, to.0) {
            (Layer::M1, Layer::M1) => {
                self.clear_of_fixed(net, &self.landing(to.1, to.2)) && self.clear_of_fixed(net, &self.m1_band(from, to))
            }
            (Layer::M1, Layer::M2) => self.clear_of_fixed(net, &self.landing(from.1, from.2)),
            (Layer::M2, Layer::M1) => self.clear_of_fixed(net, &self.landing(to.1, to.2)),
            (Layer::M2, Layer::M2) => true,
        }
    }

    /// Soft costs: overlap with the present routing of other nets, and the history of overlaps.
    fn penalty(&self, net: &str, from: Node, to: Node, pressure: u32) -> u32 {
        let mut cost = self.history.get(&to).copied().unwrap_or(0);
        let shared = self.used_by_other(net, to)
            || (from.0 == Layer::M2 && to.0 == Layer::M2 && self.m2_overlaps(net, &self.m2_band(from, to)));
        if shared {
            cost += COST_SHARED * pressure;
        }
        cost
    }

    fn neighbours(&self, node: Node) -> Vec<(Node, u32)> {
        let (layer, m, j) = node;
        let tracks = self.rules.m1_count;
        let (along, across) = if layer == Layer::M1 { (COST_M1, COST_M1) } else { (COST_M2_ALONG, COST_M2_ACROSS) };
        let mut next = Vec::new();
        if j > 1 {
            next.push(((layer, m, j - 1), along));
        }
        if j < tracks {
            next.push(((layer, m, j + 1), along));
        }
        if m > 1 {
            next.push(((layer, m - 1, j), across));
        }
        if m < self.columns {
            next.push(((layer, m + 1, j), across));
        }
        let other = if layer == Layer::M1 { Layer::M2 } else { Layer::M1 };
        next.push(((other, m, j), COST_VIA));
        next
    }

    /// Claims the terminals' points; fails when two nets claim one point.
    pub fn claim(&mut self, terminals: &[Terminal]) -> Result<(), String> {
        for terminal in terminals {
            for &(m, j) in &terminal.points {
                let node = (Layer::M1, m, j);
                match self.owner.get(&node) {
                    Some(other) if other != &terminal.net => {
                        return Err(format!(
                            "nets '{}' and '{}' both hold the track crossing ({:.2}, {:.2})",
                            other,
                            terminal.net,
                            self.x(m) as f64 / 1000.0,
                            self.y(j) as f64 / 1000.0
                        ))
                    }
                    _ => {
                        self.owner.insert(node, terminal.net.clone());
                    }
                }
            }
        }
        Ok(())
    }

    fn rip_up(&mut self, net: &str) {
        if let Some(wiring) = self.wiring.remove(net) {
            for node in wiring.nodes {
                if let Some(users) = self.usage.get_mut(&node) {
                    users.remove(net);
                }
            }
        }
    }

    /// Routes every net with more than one terminal, negotiating overlaps away.
    pub fn route_all(&mut self, order: &[String], terminals: &[Terminal]) -> Result<(), String> {
        let nets: Vec<(&String, Vec<&Terminal>)> = order
            .iter()
            .map(|net| (net, terminals.iter().filter(|t| &t.net == net).collect::<Vec<_>>()))
            .filter(|(_, list)| list.len() > 1)
            .collect();
        for pass in 1..=self.passes {
            for (net, list) in &nets {
                self.rip_up(net);
                self.route_net(net, list, pass)?;
            }
            let overlaps = self.overlaps();
            if overlaps.is_empty() {
                return Ok(());
            }
            for node in overlaps {
                *self.history.entry(node).or_default() += COST_HISTORY;
            }
        }
        let mut stuck: Vec<String> = self
            .overlaps()
            .iter()
            .filter_map(|node| self.usage.get(node))
            .flatten()
            .cloned()
            .collect();
        stuck.sort();
        stuck.dedup();
        Err(format!("nets {} still overlap after {} routing passes", stuck.join(", "), self.passes))
    }

    /// Points that two nets use, and the ends of Metal2 edges that break M2.b with another net.
    fn overlaps(&self) -> BTreeSet<Node> {
        let mut found: BTreeSet<Node> =
            self.usage.iter().filter(|(_, users)| users.len() > 1).map(|(node, _)| *node).collect();
        let edges: Vec<(&String, Node, Node, Rect)> = self
            .wiring
            .iter()
            .flat_map(|(net, w)| w.m2_edges.iter().map(move |(a, b)| (net, *a, *b)))
            .map(|(net, a, b)| (net, a, b, self.m2_band(a, b)))
            .collect();
        for (i, first) in edges.iter().enumerate() {
            for second in &edges[i + 1..] {
                if first.0 != second.0 && first.3.closer_than(&second.3, self.rules.m2_space) {
                    found.extend([first.1, first.2, second.1, second.2]);
                }
            }
        }
        found
    }

    /// Joins every terminal of one net, growing a tree from the first by the cheapest path.
    fn route_net(&mut self, net: &str, terminals: &[&Terminal], pressure: u32) -> Result<(), String> {
        let mut wiring = Wiring::default();
        let mut tree: BTreeSet<Node> = terminals[0].points.iter().map(|&(m, j)| (Layer::M1, m, j)).collect();
        let mut pending: Vec<&Terminal> = terminals[1..].to_vec();
        while !pending.is_empty() {
            let targets: BTreeMap<Node, usize> = pending
                .iter()
                .enumerate()
                .flat_map(|(index, t)| t.points.iter().map(move |&(m, j)| ((Layer::M1, m, j), index)))
                .collect();
            if let Some(index) = tree.iter().find_map(|n| targets.get(n)) {
                let done = pending.remove(*index);
                tree.extend(done.points.iter().map(|&(m, j)| (Layer::M1, m, j)));
                continue;
            }
            let path = self.search(net, &tree, &targets, pressure).ok_or_else(|| {
                let points = &pending[0].points;
                let pin = if points.iter().any(|point| self.pins.contains(point)) {
                    ", a pin whose Metal2 is kept free for the block's router, so it must be left on Metal1"
                } else {
                    ""
                };
                format!("cannot route net '{net}': no free path to its terminal at {points:?}{pin}")
            })?;
            for pair in path.windows(2) {
                let (a, b) = (pair[0].min(pair[1]), pair[0].max(pair[1]));
                match (a.0, b.0) {
                    (Layer::M1, Layer::M1) => {
                        wiring.m1_edges.insert((a, b));
                    }
                    (Layer::M2, Layer::M2) => {
                        wiring.m2_edges.insert((a, b));
                    }
                    _ => {
                        wiring.vias.insert((a.1, a.2));
                    }
                }
            }
            tree.extend(path.iter().copied());
            let reached = *path.last().expect("a path has an end");
            let done = pending.remove(targets[&reached]);
            tree.extend(done.points.iter().map(|&(m, j)| (Layer::M1, m, j)));
        }
        wiring.nodes = tree.into_iter().filter(|node| !self.owner.contains_key(node)).collect();
        for node in &wiring.nodes {
            self.usage.entry(*node).or_default().insert(net.to_string());
        }
        self.wiring.insert(net.to_string(), wiring);
        Ok(())
    }

    fn search(
        &self,
        net: &str,
        tree: &BTreeSet<Node>,
        targets: &BTreeMap<Node, usize>,
        pressure: u32,
    ) -> Option<Vec<Node>> {
        let mut best: BTreeMap<Node, u32> = BTreeMap::new();
        let mut back: BTreeMap<Node, Node> = BTreeMap::new();
        let mut queue = BinaryHeap::new();
        for node in tree {
            best.insert(*node, 0);
            queue.push(Reverse((0u32, *node)));
        }
        while let Some(Reverse((cost, node))) = queue.pop() {
            if best.get(&node).is_some_and(|b| *b < cost) {
                continue;
            }
            if targets.contains_key(&node) {
                let mut path = vec![node];
                let mut current = node;
                while let Some(previous) = back.get(&current) {
                    path.push(*previous);
                    current = *previous;
                }
                path.reverse();
                return Some(path);
            }
            for (next, step) in self.neighbours(node) {
                if tree.contains(&next) || !self.allowed(net, node, next) {
                    continue;
                }
                let total = cost + step + self.penalty(net, node, next, pressure);
                if best.get(&next).map_or(true, |b| total < *b) {
                    best.insert(next, total);
                    back.insert(next, node);
                    queue.push(Reverse((total, next)));
                }
            }
        }
        None
    }

    /// Metal1 of one net, fixed and routed.
    pub fn m1_rects(&self, net: &str) -> Vec<Rect> {
        let mut rects: Vec<Rect> = self.fixed.iter().filter(|(_, n)| n == net).map(|(r, _)| *r).collect();
        if let Some(wiring) = self.wiring.get(net) {
            rects.extend(wiring.m1_edges.iter().map(|(a, b)| self.m1_band(*a, *b)));
            rects.extend(wiring.vias.iter().map(|&(m, j)| self.landing(m, j)));
        }
        rects
    }

    /// Grows every piece of Metal1 below M1.d, one free track step at a time. The deck measures
    /// the area of each merged shape, so a via landing that is joined to the rest of its net
    /// only through Metal2 is a piece of its own.
    pub fn grow_small_pieces(&mut self) -> Result<(), String> {
        let needed = (self.rules.m1_area * 1e6).ceil() as i128;
        let mut nets: Vec<String> = self.fixed.iter().map(|(_, net)| net.clone()).collect();
        nets.extend(self.wiring.keys().cloned());
        nets.sort();
        nets.dedup();
        for net in &nets {
            while let Some(piece) = self.small_piece(net, needed) {
                let (from, to) = self.growth_step(net, &piece).ok_or_else(|| {
                    let (x, y) = (piece[0].x0 as f64 / 1000.0, piece[0].y0 as f64 / 1000.0);
                    format!("a piece of net '{net}' at ({x:.3}, {y:.3}) is below M1.d and has no room to grow")
                })?;
                self.usage.entry(to).or_default().insert(net.to_string());
                let wiring = self.wiring.entry(net.to_string()).or_default();
                wiring.nodes.insert(to);
                wiring.m1_edges.insert((from.min(to), from.max(to)));
            }
        }
        Ok(())
    }

    fn small_piece(&self, net: &str, needed: i128) -> Option<Vec<Rect>> {
        let rects = self.m1_rects(net);
        connected_groups(&rects)
            .into_iter()
            .map(|group| group.iter().map(|&i| rects[i]).collect::<Vec<Rect>>())
            .find(|piece| union_area(piece) < needed)
    }

    /// A free step along a column, or failing that along a track, from a crossing on the piece.
    fn growth_step(&self, net: &str, piece: &[Rect]) -> Option<(Node, Node)> {
        let mut on_piece = Vec::new();
        for m in 1..=self.columns {
            for j in 1..=self.rules.m1_count {
                if piece.iter().any(|r| r.contains(self.x(m), self.y(j))) {
                    on_piece.push((Layer::M1, m, j));
                }
            }
        }
        let free = |from: Node, to: Node| {
            !on_piece.contains(&to)
                && self.owner.get(&to).is_none_or(|owner| owner == net)
                && self.usage.get(&to).is_none_or(|users| users.iter().all(|u| u == net))
                && self.allowed(net, from, to)
        };
        let along = |&(layer, m, j): &Node| [(layer, m, j + 1), (layer, m, j.wrapping_sub(1))];
        let across = |&(layer, m, j): &Node| [(layer, m + 1, j), (layer, m.wrapping_sub(1), j)];
        let inside = |&(_, m, j): &Node| m >= 1 && m <= self.columns && j >= 1 && j <= self.rules.m1_count;
        for steps in [&along as &dyn Fn(&Node) -> [Node; 2], &across] {
            for from in &on_piece {
                if let Some(to) = steps(from).into_iter().filter(inside).find(|to| free(*from, *to)) {
                    return Some((*from, to));
                }
            }
        }
        None
    }

    /// Shapes of the routing, each tagged with its net.
    pub fn shapes(&self) -> Vec<Shape> {
        let rules = self.rules;
        let mut shapes = Vec::new();
        for (net, wiring) in &self.wiring {
            for (a, b) in &wiring.m1_edges {
                shapes.push(Shape::new("Metal1", self.m1_band(*a, *b), Some(net)));
            }
            for (a, b) in &wiring.m2_edges {
                shapes.push(Shape::new("Metal2", self.m2_band(*a, *b), Some(net)));
            }
            for &(m, j) in &wiring.vias {
                let (x, y) = (self.x(m), self.y(j));
                shapes.push(Shape::new("Via1", Rect::centred(x, y, rules.via1_width, rules.via1_width), None));
                shapes.push(Shape::new("Metal1", self.landing(m, j), Some(net)));
            }
        }
        shapes
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> Rules {
        Rules::load(concat!(env!("CARGO_MANIFEST_DIR"), "/rules/hv.toml")).expect("the rules load")
    }

    fn wire(router: &mut Router, net: &str, edges: &[(Node, Node)]) {
        let wiring = router.wiring.entry(net.to_string()).or_default();
        for &(a, b) in edges {
            wiring.nodes.extend([a, b]);
            wiring.m2_edges.insert((a.min(b), a.max(b)));
        }
    }

    /// A vertical Metal2 wire that ends one track below another net's horizontal wire comes
    /// 0.17 um from it, because the line end carries the Via1 endcap.
    #[test]
    fn metal2_line_end_facing_a_wire_is_an_overlap() {
        let rules = rules();
        let mut router = Router::new(&rules, 4, &[], 1);
        wire(&mut router, "P", &[((Layer::M2, 3, 2), (Layer::M2, 3, 3))]);
        wire(&mut router, "Q", &[((Layer::M2, 2, 4), (Layer::M2, 3, 4)), ((Layer::M2, 3, 4), (Layer::M2, 4, 4))]);
        assert!(!router.overlaps().is_empty());
    }

    #[test]
    fn metal2_line_end_two_tracks_away_is_clear() {
        let rules = rules();
        let mut router = Router::new(&rules, 4, &[], 1);
        wire(&mut router, "P", &[((Layer::M2, 3, 2), (Layer::M2, 3, 3))]);
        wire(&mut router, "Q", &[((Layer::M2, 2, 5), (Layer::M2, 3, 5)), ((Layer::M2, 3, 5), (Layer::M2, 4, 5))]);
        assert!(router.overlaps().is_empty());
    }

    #[test]
    fn metal2_keeps_off_a_pin_and_its_neighbours() {
        let rules = rules();
        let mut router = Router::new(&rules, 4, &[], 1);
        router.keep_pin_access(2, 4);
        for j in [3, 4, 5] {
            assert!(!router.allowed("N", (Layer::M2, 1, j), (Layer::M2, 2, j)), "track {j}");
            assert!(!router.allowed("N", (Layer::M1, 2, j), (Layer::M2, 2, j)), "track {j}");
        }
        assert!(router.allowed("N", (Layer::M2, 1, 6), (Layer::M2, 2, 6)));
        assert!(router.allowed("N", (Layer::M2, 1, 2), (Layer::M2, 2, 2)));
        assert!(router.allowed("N", (Layer::M1, 1, 4), (Layer::M1, 2, 4)));
    }

    /// The landing of a Via1 on a poly contact, alone on Metal1, grows along its column.
    #[test]
    fn a_lone_landing_grows_to_m1_d() {
        let rules = rules();
        let (w, h) = rules.m1_landing();
        let shapes = vec![Shape::new("Metal1", Rect::centred(960, 1890, w, h), Some("A"))];
        let mut router = Router::new(&rules, 4, &shapes, 1);
        router.grow_small_pieces().expect("the landing has room");
        let needed = (rules.m1_area * 1e6).round() as i128;
        assert!(union_area(&router.m1_rects("A")) >= needed);
        let edges = &router.wiring["A"].m1_edges;
        assert_eq!(edges.len(), 1);
        let (a, b) = edges.iter().next().unwrap();
        assert_eq!((a.1, b.1), (2, 2), "{edges:?}");
    }

    #[test]
    fn a_landing_boxed_in_by_other_nets_cannot_grow() {
        let rules = rules();
        let (w, h) = rules.m1_landing();
        let mut shapes = vec![Shape::new("Metal1", Rect::centred(960, 1890, w, h), Some("A"))];
        for (x, y) in [(960, 1470), (960, 2310), (480, 1890), (1440, 1890)] {
            shapes.push(Shape::new("Metal1", Rect::centred(x, y, w, h), Some("B")));
        }
        let mut router = Router::new(&rules, 4, &shapes, 1);
        let error = router.grow_small_pieces().unwrap_err();
        assert!(error.contains("net 'A'") && error.contains("below M1.d"), "{error}");
    }
}
