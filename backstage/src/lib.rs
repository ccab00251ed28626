pub mod kcap;
pub mod kwindow;
pub mod netlist;
pub mod ngspice;
