use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::rules::Rules;

use super::drawing::{Shape, Terminal};
use super::sym::{Slot, SymCell, Zone};

#[derive(Debug, Default)]
pub struct Placement {
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
}

impl Placement {
    fn add(&mut self, layer: &'static str, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
}

struct Context<'a> {
    rules: &'a Rules,
    cell: &'a SymCell,
    width: Nm,
    height: Nm,
    uses: BTreeMap<String, usize>,
}

impl Context<'_> {
    fn error(&self, line: usize, message: impl Into<String>) -> Error {
        Error::at(&self.cell.file, line, message)
    }

    fn activ_span(&self, zone: Zone, w: Nm) -> (Nm, Nm) {
        match zone {
            Zone::N => (self.rules.n_bottom, self.rules.n_bottom + w),
            Zone::P => (self.rules.p_top - w, self.rules.p_top),
        }
    }

    /// Contacts stacked at the contact pitch and centred in [low, high].
    fn contact_stack(&self, x: Nm, low: Nm, high: Nm) -> Vec<Rect> {
        let rules = self.rules;
        let pitch = rules.cont_width + rules.cont_space;
        let count = ((high - low + rules.cont_space) / pitch).max(0);
        if count == 0 {
            return Vec::new();
        }
        let used = count * pitch - rules.cont_space;
        let start = rules.snap(low + (high - low - used) / 2);
        (0..count)
            .map(|i| {
                let y0 = start + i * pitch;
                Rect::new(x - rules.cont_width / 2, y0, x + rules.cont_width / 2, y0 + rules.cont_width)
            })
            .collect()
    }

    /// Contacts of a source or drain column and the Metal1 strap over them. A strap that is not
    /// joined to its zone's rail keeps M1.e from that rail, so its contacts are pulled away from
    /// the rail where they would come too close. Where the usual endcap along y then leaves no
    /// room for a contact, as on a narrow device, the strap widens to take M1.c1 along x instead
    /// and needs no enclosure along y.
    fn contacted_strap(&self, zone: Zone, x: Nm, activ_low: Nm, activ_high: Nm, on_rail: bool) -> Option<(Vec<Rect>, Rect)> {
        let rules = self.rules;
        let half_rail = rules.rail_width / 2;
        let wide_strap = (rules.cont_width + 2 * rules.m1_endcap).max(rules.m1_wire);
        let rail_clear = |strap: &Rect| {
            on_rail
                || match zone {
                    Zone::N => strap.y0 - half_rail >= rules.m1_wide_space,
                    Zone::P => self.height - half_rail - strap.y1 >= rules.m1_wide_space,
                }
        };
        let low = activ_low + rules.cont_activ_enclosure;
        let high = activ_high - rules.cont_activ_enclosure;
        let tries = [
            (rules.m1_endcap, rules.m1_wire, false),
            (rules.m1_endcap, rules.m1_wire, true),
            (0, wide_strap, true),
        ];
        for (endcap, strap_width, pulled) in tries {
            let (mut low, mut high) = (low, high);
            if pulled {
                match zone {
                    Zone::N => low = low.max(half_rail + rules.m1_wide_space + endcap),
                    Zone::P => high = high.min(self.height - half_rail - rules.m1_wide_space - endcap),
                }
            }
            let contacts = self.contact_stack(x, low, high);
            if let (Some(first), Some(last)) = (contacts.first(), contacts.last()) {
                let strap = Rect::new(x - strap_width / 2, first.y0 - endcap, x + strap_width / 2, last.y1 + endcap);
                if rail_clear(&strap) {
                    return Some((contacts, strap));
                }
            }
        }
        None
    }

    /// Tracks whose wire centre lies on the strap; a strap that reaches none grows to the nearest
    /// one towards the middle of the cell.
    fn strap_points(&self, zone: Zone, strap: &mut Rect, column: usize) -> Vec<(usize, usize)> {
        let rules = self.rules;
        let inside: Vec<usize> =
            (1..=rules.m1_count).filter(|j| strap.y0 <= rules.track_y(*j) && rules.track_y(*j) <= strap.y1).collect();
        if !inside.is_empty() {
            return inside.into_iter().map(|j| (column, j)).collect();
        }
        let nearest = match zone {
            Zone::N => (1..=rules.m1_count).find(|j| rules.track_y(*j) > strap.y1),
            Zone::P => (1..=rules.m1_count).rev().find(|j| rules.track_y(*j) < strap.y0),
        };
        match nearest {
            Some(j) => {
                let y = rules.track_y(j);
                strap.y0 = strap.y0.min(y - rules.m1_wire / 2);
                strap.y1 = strap.y1.max(y + rules.m1_wire / 2);
                vec![(column, j)]
            }
            None => Vec::new(),
        }
    }
}

pub fn place(cell: &SymCell, rules: &Rules) -> Result<Placement> {
    let width = cell.sites as Nm * rules.site_width;
    let height = rules.site_height;
    let mut uses: BTreeMap<String, usize> = BTreeMap::new();
    for row in &cell.rows {
        for slot in &row.slots {
            if let Slot::Node(net) | Slot::Gate { net, .. } = slot {
                *uses.entry(net.clone()).or_default() += 1;
            }
        }
    }
    let context = Context { rules, cell, width, height, uses };
    let mut placement = Placement::default();

    // outline, markers and wells
    let outline = Rect::new(0, 0, width, height);
    placement.add("prBoundary", outline, None);
    placement.add("DigiBnd", outline, None);
    placement.add("ThickGateOx", outline, None);
    placement.add("NWell", Rect::new(0, rules.well_edge, width, height), None);

    // rails
    let half_rail = rules.rail_width / 2;
    placement.add("Metal1", Rect::new(0, -half_rail, width, half_rail), Some("VSS"));
    placement.add("Metal1", Rect::new(0, height - half_rail, width, height + half_rail), Some("VDD"));

    let mut rail_points: BTreeMap<String, Vec<(usize, usize)>> = BTreeMap::new();
    place_rows(&context, &mut placement, &mut rail_points)?;
    place_poly(&context, &mut placement)?;
    let holes = place_ties(&context, &mut placement, &mut rail_points)?;
    place_psd(&context, &mut placement, &holes)?;

    for (net, points) in rail_points {
        placement.terminals.push(Terminal { net, points });
    }
    Ok(placement)
}

fn place_rows(
    context: &Context,
    placement: &mut Placement,
    rail_points: &mut BTreeMap<String, Vec<(usize, usize)>>,
) -> Result<()> {
    for row in &context.cell.rows {
        let slots = &row.slots;
        let mut m = 1;
        while m <= slots.len() {
            if slots[m - 1] == Slot::Empty {
                m += 1;
                continue;
            }
            let start = m;
            while m <= slots.len() && slots[m - 1] != Slot::Empty {
                m += 1;
            }
            let end = m - 1;
            if start % 2 == 0 || end % 2 == 0 {
                return Err(context.error(row.line, format!("the diffusion from slot {start} to {end} must start and end on a contact column")));
            }
            if start == end {
                return Err(context.error(row.line, format!("the diffusion at slot {start} has no gate")));
            }
            place_run(context, placement, rail_points, row.zone, row.line, slots, start, end)?;
        }
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn place_run(
    context: &Context,
    placement: &mut Placement,
    rail_points: &mut BTreeMap<String, Vec<(usize, usize)>>,
    zone: Zone,
    line: usize,
    slots: &[Slot],
    start: usize,
    end: usize,
) -> Result<()> {
    let rules = context.rules;
    let end_cap = rules.cont_width / 2 + rules.cont_activ_enclosure;
    let gate_w = |m: usize| match slots.get(m.wrapping_sub(1)) {
        Some(Slot::Gate { w, .. }) => Some(*w),
        _ => None,
    };

    // diffusion
    let x = |m: usize| rules.column_x(m);
    if x(start) - end_cap < rules.activ_side_clearance
        || context.width - (x(end) + end_cap) < rules.activ_side_clearance
    {
        return Err(context.error(line, "diffusion comes closer to the cell side than TGO.a allows"));
    }
    // A segment wider than its neighbour reaches past the shared column where a long gate would
    // otherwise leave less than Act.c of its own width beyond the poly.
    let l = context.cell.rows.iter().find(|r| r.zone == zone).map_or(0, |r| r.l);
    let overhang = (l / 2 + rules.activ_extension - rules.m2_pitch).max(0);
    let mut area = 0.0;
    for m in (start + 1..end).step_by(2) {
        let w = gate_w(m).expect("gate columns hold gates");
        let (y0, y1) = context.activ_span(zone, w);
        let wider_than = |other: usize| gate_w(other).is_some_and(|o| o < w);
        let x0 = if m - 1 == start {
            x(start) - end_cap
        } else if wider_than(m - 2) {
            x(m - 1) - overhang
        } else {
            x(m - 1)
        };
        let x1 = if m + 1 == end {
            x(end) + end_cap
        } else if wider_than(m + 2) {
            x(m + 1) + overhang
        } else {
            x(m + 1)
        };
        placement.add("Activ", Rect::new(x0, y0, x1, y1), None);
        area += (x1 - x0) as f64 * (y1 - y0) as f64 / 1e6;
    }
    if area < rules.activ_area {
        return Err(context.error(line, "diffusion smaller than Act.d"));
    }

    // source and drain contacts
    for m in (start..=end).step_by(2) {
        let net = match &slots[m - 1] {
            Slot::Node(net) => net,
            _ => unreachable!("contact columns hold nodes"),
        };
        let inner = m != start && m != end;
        let internal = !context.cell.ports.contains(net) && context.uses.get(net) == Some(&1) && inner;
        if internal {
            continue;
        }
        let w = [gate_w(m.wrapping_sub(1)), gate_w(m + 1)].into_iter().flatten().min().expect("a run holds a gate");
        let (y0, y1) = context.activ_span(zone, w);
        let on_rail = (zone == Zone::N && net == "VSS") || (zone == Zone::P && net == "VDD");
        let (contacts, mut strap) = context
            .contacted_strap(zone, x(m), y0, y1, on_rail)
            .ok_or_else(|| context.error(line, format!("node '{net}' at slot {m} has no room for a contact")))?;
        for contact in &contacts {
            placement.add("Cont", *contact, None);
        }
        if on_rail {
            match zone {
                Zone::N => strap.y0 = 0,
                Zone::P => strap.y1 = context.height,
            }
        }
        let points = context.strap_points(zone, &mut strap, m);
        if points.is_empty() && !on_rail {
            return Err(context.error(line, format!("node '{net}' at slot {m} reaches no Metal1 track")));
        }
        placement.add("Metal1", strap, Some(net));
        if on_rail {
            rail_points.entry(net.clone()).or_default().extend(points);
        } else {
            placement.terminals.push(Terminal { net: net.clone(), points });
        }
    }
    Ok(())
}

fn place_poly(context: &Context, placement: &mut Placement) -> Result<()> {
    let rules = context.rules;
    let cell = context.cell;
    let gate_of = |zone: Zone, m: usize| {
        cell.rows.iter().filter(|r| r.zone == zone).find_map(|r| match r.slots.get(m - 1) {
            Some(Slot::Gate { net, .. }) => Some((net.clone(), r.l, r.line)),
            _ => None,
        })
    };
    let track_of = |y: Nm| (1..=rules.m1_count).find(|j| rules.track_y(*j) == y);
    let single_track = track_of(rules.poly_single_y)
        .ok_or_else(|| Error::in_file(&rules.file, "poly_contact.single_y is not on a Metal1 track"))?;
    let pad = rules.cont_width + 2 * rules.cont_poly_enclosure;
    let bottom = rules.n_bottom - rules.gate_endcap;
    let top = rules.p_top + rules.gate_endcap;
    let (landing_w, landing_h) = rules.m1_landing();

    for m in (2..2 * cell.sites - 1).step_by(2) {
        let x = rules.column_x(m);
        let n_gate = gate_of(Zone::N, m);
        let p_gate = gate_of(Zone::P, m);
        let mut contacts: Vec<(String, Nm, Option<usize>)> = Vec::new();
        match (&n_gate, &p_gate) {
            (None, None) => continue,
            (Some((n_net, n_l, _)), Some((p_net, p_l, _))) if n_net == p_net => {
                let middle = rules.poly_single_y;
                placement.add("GatPoly", Rect::new(x - n_l / 2, bottom, x + n_l / 2, middle), None);
                placement.add("GatPoly", Rect::new(x - p_l / 2, middle, x + p_l / 2, top), None);
                contacts.push((n_net.clone(), rules.poly_single_y, None));
            }
            (Some((n_net, n_l, line)), Some((p_net, p_l, _))) => {
                let gap = (rules.poly_upper_y - pad / 2) - (rules.poly_lower_y + pad / 2);
                if gap < rules.gate_space {
                    return Err(context.error(*line, "split gate column: the two poly pads break Gat.b"));
                }
                placement.add("GatPoly", Rect::new(x - n_l / 2, bottom, x + n_l / 2, rules.poly_lower_y + pad / 2), None);
                placement.add("GatPoly", Rect::new(x - p_l / 2, rules.poly_upper_y - pad / 2, x + p_l / 2, top), None);
                let below = (1..=rules.m1_count).rev().find(|j| rules.track_y(*j) < rules.poly_lower_y);
                let above = (1..=rules.m1_count).find(|j| rules.track_y(*j) > rules.poly_upper_y);
                if below.is_none() || above.is_none() {
                    return Err(context.error(*line, "split gate column: no track beside the poly pads"));
                }
                contacts.push((n_net.clone(), rules.poly_lower_y, below));
                contacts.push((p_net.clone(), rules.poly_upper_y, above));
            }
            (Some((n_net, n_l, _)), None) => {
                placement.add("GatPoly", Rect::new(x - n_l / 2, bottom, x + n_l / 2, rules.poly_single_y + pad / 2), None);
                contacts.push((n_net.clone(), rules.poly_single_y, None));
            }
            (None, Some((p_net, p_l, _))) => {
                placement.add("GatPoly", Rect::new(x - p_l / 2, rules.poly_single_y - pad / 2, x + p_l / 2, top), None);
                contacts.push((p_net.clone(), rules.poly_single_y, None));
            }
        }
        for (net, y, stub_track) in contacts {
            placement.add("GatPoly", Rect::centred(x, y, pad, pad), None);
            placement.add("Cont", Rect::centred(x, y, rules.cont_width, rules.cont_width), None);
            placement.add("Metal1", Rect::centred(x, y, landing_w, landing_h), Some(&net));
            let track = match stub_track {
                Some(track) => {
                    let track_y = rules.track_y(track);
                    let stub = Rect::new(
                        x - rules.m1_wire / 2,
                        track_y.min(y) - rules.m1_wire / 2,
                        x + rules.m1_wire / 2,
                        track_y.max(y) + rules.m1_wire / 2,
                    );
                    placement.add("Metal1", stub, Some(&net));
                    track
                }
                None => single_track,
            };
            placement.terminals.push(Terminal { net, points: vec![(m, track)] });
        }
    }
    Ok(())
}

/// Draws the ties and returns the pSD holes around the NWell ties.
fn place_ties(
    context: &Context,
    placement: &mut Placement,
    rail_points: &mut BTreeMap<String, Vec<(usize, usize)>>,
) -> Result<Vec<Rect>> {
    let rules = context.rules;
    let mut holes = Vec::new();
    for tie in &context.cell.ties {
        let taken = context.cell.rows.iter().any(|row| {
            row.zone == tie.zone && row.slots.get(tie.column - 1).is_some_and(|slot| *slot != Slot::Empty)
        });
        if taken {
            return Err(context.error(tie.line, format!("tie column {} already holds diffusion of its zone", tie.column)));
        }
        let x = rules.column_x(tie.column);
        let half = rules.cont_width / 2 + rules.cont_activ_enclosure;
        let (y0, y1) = context.activ_span(tie.zone, rules.tie_height);
        let activ = Rect::new(x - half, y0, x + half, y1);
        if x - half < rules.activ_side_clearance || context.width - (x + half) < rules.activ_side_clearance {
            return Err(context.error(tie.line, "tie diffusion comes closer to the cell side than TGO.a allows"));
        }
        placement.add("Activ", activ, None);
        let contacts = context.contact_stack(x, y0 + rules.cont_activ_enclosure, y1 - rules.cont_activ_enclosure);
        for contact in &contacts {
            placement.add("Cont", *contact, None);
        }
        let mut strap = Rect::new(
            x - rules.m1_wire / 2,
            contacts[0].y0 - rules.m1_endcap,
            x + rules.m1_wire / 2,
            contacts[contacts.len() - 1].y1 + rules.m1_endcap,
        );
        match tie.zone {
            Zone::N => strap.y0 = 0,
            Zone::P => strap.y1 = context.height,
        }
        let points = context.strap_points(tie.zone, &mut strap, tie.column);
        placement.add("Metal1", strap, Some(&tie.net));
        rail_points.entry(tie.net.clone()).or_default().extend(points);

        match tie.zone {
            // substrate tie in its own pSD island
            Zone::N => {
                let grow = rules.psd_enclosure_pwell.max(rules.cont_psd_overlap - rules.cont_activ_enclosure);
                let mut island = activ.grow(grow);
                widen(&mut island, rules.psd_width);
                let short = (rules.psd_area * 1e6) as Nm / island.width() - island.height();
                if short > 0 {
                    island.y1 = rules.snap(island.y1 + short + rules.manufacturing_grid);
                }
                if rules.well_edge - island.y1 < rules.psd_space {
                    return Err(context.error(tie.line, "the substrate tie's pSD comes too close to the upper pSD"));
                }
                placement.add("pSD", island, None);
            }
            // NWell tie in a hole of the upper pSD
            Zone::P => {
                let grow = rules.psd_space_nplus_nwell.max(rules.cont_psd_space_nsd - rules.cont_activ_enclosure);
                let mut hole = activ.grow(grow);
                let short = (rules.psd_enclosed_area * 1e6) as Nm / hole.width() - hole.height();
                if short > 0 {
                    hole.y0 = rules.snap(hole.y0 - short - rules.manufacturing_grid);
                }
                holes.push(hole);
            }
        }
    }
    Ok(holes)
}

fn widen(rect: &mut Rect, width: Nm) {
    let short = width - rect.width();
    if short > 0 {
        rect.x0 -= short / 2 + short % 2;
        rect.x1 += short / 2;
    }
}

/// The upper pSD reaches both sides at full width, less the holes of the NWell ties.
fn place_psd(context: &Context, placement: &mut Placement, holes: &[Rect]) -> Result<()> {
    let rules = context.rules;
    let (width, height) = (context.width, context.height);
    let mut pieces = vec![Rect::new(0, rules.well_edge, width, height)];
    for hole in holes {
        let mut next = Vec::new();
        for piece in pieces {
            if !(piece.x0 < hole.x1 && hole.x0 < piece.x1 && piece.y0 < hole.y1 && hole.y0 < piece.y1) {
                next.push(piece);
                continue;
            }
            // pieces are clamped, not normalised, so that an empty side drops out
            let candidates = [
                Rect { x0: piece.x0, y0: piece.y0, x1: hole.x0, y1: piece.y1 },
                Rect { x0: hole.x1, y0: piece.y0, x1: piece.x1, y1: piece.y1 },
                Rect { x0: hole.x0.max(piece.x0), y0: piece.y0, x1: hole.x1.min(piece.x1), y1: hole.y0 },
                Rect { x0: hole.x0.max(piece.x0), y0: hole.y1, x1: hole.x1.min(piece.x1), y1: piece.y1 },
            ];
            next.extend(candidates.into_iter().filter(|r| r.width() > 0 && r.height() > 0));
        }
        pieces = next;
        if hole.x0 < rules.psd_width || width - hole.x1 < rules.psd_width || height - hole.y1 < rules.psd_width {
            return Err(Error::in_file(&context.cell.file, "an NWell tie's pSD hole leaves pSD narrower than pSD.a"));
        }
    }
    for piece in pieces {
        placement.add("pSD", piece, None);
    }
    Ok(())
}
