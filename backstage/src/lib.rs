pub mod kcap;
pub mod window;
