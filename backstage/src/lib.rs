pub mod intcap;
pub mod kbank;
pub mod kcap;
pub mod ota;
pub mod primitives;
pub mod route;
