use crate::geom::{Nm, Rect};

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

/// Metal1 grid points that a fixed shape of one net already holds.
#[derive(Debug, Clone)]
pub struct Terminal {
    pub net: String,
    pub points: Vec<(usize, usize)>,
}

