pub mod model;
pub mod function;
pub mod plan;
pub mod measure;
pub mod engine;
pub mod session;
