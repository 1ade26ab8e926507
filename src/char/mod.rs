pub mod expr;
pub mod liberty;
pub mod model;

#[cfg(test)]
mod samples;
