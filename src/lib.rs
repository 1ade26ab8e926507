pub mod char;
pub mod error;
pub mod geom;
pub mod layout;
pub mod rules;

pub use error::Error;
