pub mod intcap;
pub mod kcap;
pub mod primitives;
