pub mod bench;
pub mod coefficients;
pub mod intcap;
pub mod kcap;
pub mod kwindow;
pub mod netlist;
pub mod ngspice;
