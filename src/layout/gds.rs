use std::collections::BTreeMap;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsProperty, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::rules::Rules;

use super::drawing::{Drawing, Label, Shape};

const USAGE_ATTRIBUTE: i16 = 1;
const CLASS_ATTRIBUTE: i16 = 2;

/// Fixed dates keep the GDS the same from one build to the next.
fn fixed_dates() -> GdsDateTimes {
    let start = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("valid date");
    GdsDateTimes { modified: start, accessed: start }
}

fn boundary(layer: (i16, i16), rect: &Rect, properties: Vec<GdsProperty>) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        properties,
        ..Default::default()
    })
}

pub fn write_gds(drawing: &Drawing, rules: &Rules, path: &str) -> Result<()> {
    let mut cell = GdsStruct::new(drawing.name.clone());
    cell.dates = fixed_dates();
    for shape in &drawing.shapes {
        let properties = if shape.layer == "prBoundary" {
            vec![GdsProperty { attr: CLASS_ATTRIBUTE, value: drawing.class.clone() }]
        } else {
            Vec::new()
        };
        cell.elems.push(boundary(rules.layer(shape.layer), &shape.rect, properties));
    }
    let (text_layer, text_type) = rules.layer("Metal1_text");
    for label in &drawing.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text_layer,
            texttype: text_type,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            properties: vec![GdsProperty { attr: USAGE_ATTRIBUTE, value: label.usage.clone() }],
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("udgrid");
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    if let Some(folder) = std::path::Path::new(path).parent() {
        std::fs::create_dir_all(folder).map_err(|e| Error::in_file(path, format!("cannot make the folder: {e}")))?;
    }
    library.save(path).map_err(|e| Error::in_file(path, format!("cannot write GDS: {e:?}")))
}

/// Reads one cell back: rectangles of the template's layers and the Metal1 labels.
pub fn read_gds(path: &str, rules: &Rules) -> Result<Drawing> {
    let library = GdsLibrary::load(path).map_err(|e| Error::in_file(path, format!("cannot read GDS: {e:?}")))?;
    let stem = std::path::Path::new(path).file_stem().and_then(|s| s.to_str()).unwrap_or("");
    let cell = library
        .structs
        .iter()
        .find(|s| s.name == stem)
        .or_else(|| if library.structs.len() == 1 { library.structs.first() } else { None })
        .ok_or_else(|| Error::in_file(path, format!("no cell named '{stem}'")))?;
    let layer_names: BTreeMap<(i16, i16), &'static str> = crate::rules::LAYER_NAMES
        .iter()
        .map(|name| (rules.layer(name), *name))
        .collect();
    let scale = library.units.db_unit() / 1e-9;
    let mut shapes = Vec::new();
    let mut labels = Vec::new();
    let mut class = String::from("core");
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let Some(layer) = layer_names.get(&(b.layer, b.datatype)) else { continue };
                let xs: Vec<i64> = b.xy.iter().map(|p| (p.x as f64 * scale).round() as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| (p.y as f64 * scale).round() as i64).collect();
                let rect = Rect::new(
                    *xs.iter().min().unwrap_or(&0),
                    *ys.iter().min().unwrap_or(&0),
                    *xs.iter().max().unwrap_or(&0),
                    *ys.iter().max().unwrap_or(&0),
                );
                let corners_only = b.xy.iter().zip(&xs).zip(&ys).all(|((_, x), y)| {
                    (*x == rect.x0 || *x == rect.x1) && (*y == rect.y0 || *y == rect.y1)
                });
                if !corners_only || b.xy.len() != 5 {
                    return Err(Error::in_file(path, format!("a {layer} shape is not a rectangle")));
                }
                if *layer == "prBoundary" {
                    if let Some(p) = b.properties.iter().find(|p| p.attr == CLASS_ATTRIBUTE) {
                        class = p.value.clone();
                    }
                }
                shapes.push(Shape { layer, rect, net: None });
            }
            GdsElement::GdsTextElem(t) if layer_names.get(&(t.layer, t.texttype)) == Some(&"Metal1_text") => {
                let usage = t
                    .properties
                    .iter()
                    .find(|p| p.attr == USAGE_ATTRIBUTE)
                    .map(|p| p.value.clone())
                    .ok_or_else(|| Error::in_file(path, format!("label '{}' has no usage property", t.string)))?;
                labels.push(Label {
                    text: t.string.clone(),
                    x: (t.xy.x as f64 * scale).round() as i64,
                    y: (t.xy.y as f64 * scale).round() as i64,
                    usage,
                });
            }
            _ => {}
        }
    }
    let outline = shapes
        .iter()
        .find(|s| s.layer == "prBoundary")
        .map(|s| s.rect)
        .ok_or_else(|| Error::in_file(path, "no prBoundary"))?;
    Ok(Drawing {
        name: cell.name.clone(),
        width: outline.width(),
        height: outline.height(),
        class,
        shapes,
        labels,
    })
}
