pub mod expr;
pub mod model;
