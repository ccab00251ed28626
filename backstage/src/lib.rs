pub mod intcap;
pub mod kcap;
pub mod ota;
pub mod primitives;
