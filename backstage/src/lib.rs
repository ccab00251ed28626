pub mod intcap;
pub mod kcap;
