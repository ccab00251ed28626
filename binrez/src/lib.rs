pub mod cell;
pub mod error;
pub mod gds;
pub mod geom;
pub mod guard;
pub mod lef;
pub mod mim;
pub mod mos;
pub mod pattern;
pub mod spice;
pub mod tech;
pub mod views;

pub use error::Error;
