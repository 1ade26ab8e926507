pub mod cell;
pub mod check;
pub mod drawing;
pub mod gds;
pub mod lef;
pub mod place;
pub mod route;
pub mod sym;

pub use cell::build_cell;
pub use drawing::{Drawing, Shape};
