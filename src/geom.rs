/// Lengths are whole nanometres, the GDS database unit.
pub type Nm = i64;

pub fn um_to_nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

pub fn nm_to_um(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn contains(&self, x: Nm, y: Nm) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }

    /// Overlapping or sharing an edge, so that two shapes of one layer join.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
            && (self.x0 < other.x1 && other.x0 < self.x1 || self.y0 < other.y1 && other.y0 < self.y1)
    }

    /// Gaps along x and along y; zero where the projections overlap.
    pub fn gaps(&self, other: &Rect) -> (Nm, Nm) {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        (dx, dy)
    }

    /// True when the two shapes come closer than `space` along both axes at once, a square
    /// measure that is never looser than the decks' Euclidean one.
    pub fn within_square(&self, other: &Rect, space: Nm) -> bool {
        let (dx, dy) = self.gaps(other);
        dx < space && dy < space
    }

    /// True when the two shapes are closer than `space` in the Euclidean sense.
    pub fn closer_than(&self, other: &Rect, space: Nm) -> bool {
        let (dx, dy) = self.gaps(other);
        (dx as i128 * dx as i128 + dy as i128 * dy as i128) < space as i128 * space as i128
    }
}

/// Area of a union of rectangles, by coordinate compression.
pub fn union_area(rects: &[Rect]) -> i128 {
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut total = 0i128;
    for pair in xs.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        let mut spans: Vec<(Nm, Nm)> =
            rects.iter().filter(|r| r.x0 <= left && r.x1 >= right).map(|r| (r.y0, r.y1)).collect();
        spans.sort_unstable();
        let mut covered = 0i128;
        let mut current: Option<(Nm, Nm)> = None;
        for (y0, y1) in spans {
            match current {
                Some((c0, c1)) if y0 <= c1 => current = Some((c0, c1.max(y1))),
                Some((c0, c1)) => {
                    covered += (c1 - c0) as i128;
                    current = Some((y0, y1));
                }
                None => current = Some((y0, y1)),
            }
        }
        if let Some((c0, c1)) = current {
            covered += (c1 - c0) as i128;
        }
        total += covered * (right - left) as i128;
    }
    total
}

/// Groups of rectangles that join, as indices into `rects`.
pub fn connected_groups(rects: &[Rect]) -> Vec<Vec<usize>> {
    groups_by(rects.len(), |a, b| rects[a].touches(&rects[b]))
}

/// Groups of `count` items, where `joined` says which pairs belong together.
pub fn groups_by(count: usize, joined: impl Fn(usize, usize) -> bool) -> Vec<Vec<usize>> {
    let mut parent: Vec<usize> = (0..count).collect();
    fn find(parent: &mut [usize], i: usize) -> usize {
        let mut root = i;
        while parent[root] != root {
            root = parent[root];
        }
        let mut node = i;
        while parent[node] != root {
            let next = parent[node];
            parent[node] = root;
            node = next;
        }
        root
    }
    for a in 0..count {
        for b in a + 1..count {
            if joined(a, b) {
                let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                if ra != rb {
                    parent[ra] = rb;
                }
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for i in 0..count {
        let root = find(&mut parent, i);
        groups.entry(root).or_default().push(i);
    }
    groups.into_values().collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(5, 0, 15, 10);
        assert_eq!(union_area(&[a, b]), 150);
    }

    #[test]
    fn corner_contact_does_not_join() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 10, 20, 20);
        assert!(!a.touches(&b));
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
    }

    #[test]
    fn spacing_is_euclidean() {
        let a = Rect::new(0, 0, 10, 10);
        let diagonal = Rect::new(13, 14, 20, 20);
        assert!(!a.closer_than(&diagonal, 5));
        assert!(a.closer_than(&diagonal, 6));
    }
}
