pub mod engine;
pub mod expr;
pub mod function;
pub mod liberty;
pub mod measure;
pub mod model;
pub mod plan;
pub mod session;
pub mod verilog;

#[cfg(test)]
mod readers;
#[cfg(test)]
mod samples;
