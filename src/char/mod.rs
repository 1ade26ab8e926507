pub mod expr;
pub mod liberty;
pub mod model;
pub mod verilog;

#[cfg(test)]
mod samples;
#[cfg(test)]
mod readers;
