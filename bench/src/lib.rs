pub mod coefficients;
pub mod command;
pub mod kwindow;
pub mod netlist;
pub mod ngspice;
pub mod ota;
