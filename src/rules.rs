use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::geom::{nm_to_um, um_to_nm, Nm};

pub const KIT: &str = "ihp-sg13g2";

/// The row template, every length in nanometres.
#[derive(Debug, Clone)]
pub struct Rules {
    pub file: String,
    pub manufacturing_grid: Nm,
    pub symbolic_unit: Nm,
    pub site_name: String,
    pub site_width: Nm,
    pub site_height: Nm,
    pub rail_width: Nm,
    pub n_bottom: Nm,
    pub n_top: Nm,
    pub well_edge: Nm,
    pub p_bottom: Nm,
    pub p_top: Nm,
    pub m1_first: Nm,
    pub m1_pitch: Nm,
    pub m1_count: usize,
    pub m2_pitch: Nm,
    pub poly_single_y: Nm,
    pub poly_lower_y: Nm,
    pub poly_upper_y: Nm,
    pub activ_space: Nm,
    pub activ_extension: Nm,
    pub activ_area: f64,
    pub activ_side_clearance: Nm,
    pub nmos_min_l: Nm,
    pub pmos_min_l: Nm,
    pub gate_space: Nm,
    pub gate_endcap: Nm,
    pub gate_activ_space: Nm,
    pub cont_width: Nm,
    pub cont_space: Nm,
    pub cont_activ_enclosure: Nm,
    pub cont_poly_enclosure: Nm,
    pub cont_poly_to_activ: Nm,
    pub cont_activ_to_gate: Nm,
    pub cont_psd_space_nsd: Nm,
    pub cont_psd_overlap: Nm,
    pub psd_width: Nm,
    pub psd_space: Nm,
    pub psd_enclosure_pwell: Nm,
    pub psd_space_nplus_nwell: Nm,
    pub psd_area: f64,
    pub psd_enclosed_area: f64,
    pub tie_height: Nm,
    pub m1_width: Nm,
    pub m1_space: Nm,
    pub m1_wide_space: Nm,
    pub m1_wide_width: Nm,
    pub m1_endcap: Nm,
    pub m1_area: f64,
    pub m1_wire: Nm,
    pub via1_width: Nm,
    pub via1_space: Nm,
    pub via1_enclosure: Nm,
    pub via1_endcap: Nm,
    pub m2_width: Nm,
    pub m2_space: Nm,
    pub m2_enclosure: Nm,
    pub m2_endcap: Nm,
    pub m2_area: f64,
    pub m2_wire: Nm,
    pub layers: BTreeMap<String, (i16, i16)>,
}

pub const LAYER_NAMES: [&str; 15] = [
    "Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal1_pin", "Metal1_text", "Metal2", "Metal2_pin", "pSD",
    "DigiBnd", "Via1", "NWell", "ThickGateOx", "prBoundary",
];

struct Reader<'a> {
    file: &'a str,
    root: &'a toml::Value,
    grid: Nm,
}

impl<'a> Reader<'a> {
    fn entry(&self, key: &str) -> Result<&'a toml::Value> {
        let mut node = self.root;
        for part in key.split('.') {
            node = node
                .get(part)
                .ok_or_else(|| Error::in_file(self.file, format!("missing key '{key}'")))?;
        }
        Ok(node)
    }

    /// A value with the kit rule it was read from.
    fn number(&self, key: &str) -> Result<f64> {
        let node = self.entry(key)?;
        let value = node
            .get("value")
            .ok_or_else(|| Error::in_file(self.file, format!("key '{key}' has no value")))?;
        let rule = node.get("rule").and_then(|r| r.as_str()).unwrap_or("");
        if rule.trim().is_empty() {
            return Err(Error::in_file(self.file, format!("key '{key}' does not name the rule it was read from")));
        }
        match value {
            toml::Value::Float(v) => Ok(*v),
            toml::Value::Integer(v) => Ok(*v as f64),
            _ => Err(Error::in_file(self.file, format!("key '{key}' is not a number"))),
        }
    }

    /// A length in um, refused unless it lands on the manufacturing grid.
    fn length(&self, key: &str) -> Result<Nm> {
        let um = self.number(key)?;
        let nm = um_to_nm(um);

        // Compare with a tolerance, because 1.005 um times 1000 is 1004.9999999999999 in floating point.
        if (um * 1000.0 - nm as f64).abs() > 1e-6 {
            return Err(Error::in_file(self.file, format!("key '{key}' ({um} um) is not a whole number of nanometres")));
        }
        if nm % self.grid != 0 {
            return Err(Error::in_file(
                self.file,
                format!("key '{key}' ({um} um) is off the {} um manufacturing grid", nm_to_um(self.grid)),
            ));
        }
        Ok(nm)
    }

    fn text(&self, key: &str) -> Result<String> {
        self.entry(key)?
            .as_str()
            .map(str::to_string)
            .ok_or_else(|| Error::in_file(self.file, format!("key '{key}' is not a string")))
    }
}

impl Rules {
    pub fn load(path: &str) -> Result<Rules> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
        Rules::parse(path, &text)
    }

    pub fn parse(file: &str, text: &str) -> Result<Rules> {
        let root: toml::Value = text.parse().map_err(|e| Error::in_file(file, format!("not TOML: {e}")))?;
        let mut read = Reader { file, root: &root, grid: 1 };
        let kit = read.text("kit")?;
        if kit != KIT {
            return Err(Error::in_file(file, format!("kit '{kit}' is not {KIT}, the only kit udgrid draws for")));
        }

        // The reader starts on a 1 nm grid, so grid.manufacturing itself need only be whole nanometres.
        // Every length read after it is checked against it.
        let grid = read.length("grid.manufacturing")?;
        if grid <= 0 {
            return Err(Error::in_file(file, "key 'grid.manufacturing' must be positive"));
        }
        read.grid = grid;

        let mut layers = BTreeMap::new();
        for name in LAYER_NAMES {
            let key = format!("layers.{name}");
            let pair = read.entry(&key)?.as_array().filter(|a| a.len() == 2);
            let numbers: Option<Vec<i16>> =
                pair.map(|a| a.iter().filter_map(|v| v.as_integer()).map(|v| v as i16).collect());
            match numbers {
                Some(n) if n.len() == 2 => {
                    layers.insert(name.to_string(), (n[0], n[1]));
                }
                _ => return Err(Error::in_file(file, format!("key '{key}' is not [layer, datatype]"))),
            }
        }
        let rules = Rules {
            file: file.to_string(),
            manufacturing_grid: grid,
            symbolic_unit: read.length("grid.symbolic")?,
            site_name: read.text("site.name")?,
            site_width: read.length("site.width")?,
            site_height: read.length("site.height")?,
            rail_width: read.length("rail.width")?,
            n_bottom: read.length("zone.n_bottom")?,
            n_top: read.length("zone.n_top")?,
            well_edge: read.length("zone.well_edge")?,
            p_bottom: read.length("zone.p_bottom")?,
            p_top: read.length("zone.p_top")?,
            m1_first: read.length("tracks.m1_first")?,
            m1_pitch: read.length("tracks.m1_pitch")?,
            m1_count: read.number("tracks.m1_count")? as usize,
            m2_pitch: read.length("tracks.m2_pitch")?,
            poly_single_y: read.length("poly_contact.single_y")?,
            poly_lower_y: read.length("poly_contact.lower_y")?,
            poly_upper_y: read.length("poly_contact.upper_y")?,
            activ_space: read.length("activ.space")?,
            activ_extension: read.length("activ.extension")?,
            activ_area: read.number("activ.area")?,
            activ_side_clearance: read.length("activ.side_clearance")?,
            nmos_min_l: read.length("gate.nmos_min_l")?,
            pmos_min_l: read.length("gate.pmos_min_l")?,
            gate_space: read.length("gate.space")?,
            gate_endcap: read.length("gate.endcap")?,
            gate_activ_space: read.length("gate.activ_space")?,
            cont_width: read.length("cont.width")?,
            cont_space: read.length("cont.space")?,
            cont_activ_enclosure: read.length("cont.activ_enclosure")?,
            cont_poly_enclosure: read.length("cont.poly_enclosure")?,
            cont_poly_to_activ: read.length("cont.poly_to_activ")?,
            cont_activ_to_gate: read.length("cont.activ_to_gate")?,
            cont_psd_space_nsd: read.length("cont.psd_space_nsd")?,
            cont_psd_overlap: read.length("cont.psd_overlap_psd")?,
            psd_width: read.length("psd.width")?,
            psd_space: read.length("psd.space")?,
            psd_enclosure_pwell: read.length("psd.enclosure_pwell")?,
            psd_space_nplus_nwell: read.length("psd.space_nplus_nwell")?,
            psd_area: read.number("psd.area")?,
            psd_enclosed_area: read.number("psd.enclosed_area")?,
            tie_height: read.length("tie.height")?,
            m1_width: read.length("metal1.width")?,
            m1_space: read.length("metal1.space")?,
            m1_wide_space: read.length("metal1.wide_space")?,
            m1_wide_width: read.length("metal1.wide_width")?,
            m1_endcap: read.length("metal1.endcap")?,
            m1_area: read.number("metal1.area")?,
            m1_wire: read.length("metal1.wire")?,
            via1_width: read.length("via1.width")?,
            via1_space: read.length("via1.space")?,
            via1_enclosure: read.length("via1.enclosure")?,
            via1_endcap: read.length("via1.endcap")?,
            m2_width: read.length("metal2.width")?,
            m2_space: read.length("metal2.space")?,
            m2_enclosure: read.length("metal2.enclosure")?,
            m2_endcap: read.length("metal2.endcap")?,
            m2_area: read.number("metal2.area")?,
            m2_wire: read.length("metal2.wire")?,
            layers,
        };
        Ok(rules)
    }

    pub fn layer(&self, name: &str) -> (i16, i16) {
        self.layers[name]
    }

    /// Longest gate that still takes a contact on both sides at the column pitch.
    pub fn max_contacted_l(&self) -> Nm {
        self.m2_pitch * 2 - 2 * self.cont_activ_to_gate - self.cont_width
    }

    pub fn track_y(&self, j: usize) -> Nm {
        self.m1_first + (j as Nm - 1) * self.m1_pitch
    }

    pub fn column_x(&self, m: usize) -> Nm {
        m as Nm * self.m2_pitch
    }

    /// Via1 landing on Metal1: the endcap runs along x, the side enclosure along y.
    pub fn m1_landing(&self) -> (Nm, Nm) {
        (self.via1_width + 2 * self.via1_endcap, self.m1_wire)
    }

    pub fn snap(&self, value: Nm) -> Nm {
        let grid = self.manufacturing_grid;
        (value as f64 / grid as f64).round() as Nm * grid
    }
}
