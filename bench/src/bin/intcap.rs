use std::path::Path;
use std::process::ExitCode;

use bench::coefficients;
use bench::command::{self, Result};

fn run() -> Result<()> {
    let (header, netlist, folder) = command::signoff_inputs()?;
    let figures = coefficients::run(&header, &netlist, &folder)?;
    command::print(&coefficients::report(&figures))
}

/// Prints the extracted coupling of each driven bottom net to every other
/// net, for the hand check of the coefficients.
fn couplings(path: &Path) -> Result<()> {
    let nets: Vec<String> = coefficients::measured().iter().map(|group| group.bottom.to_string()).collect();
    command::print_couplings(path, coefficients::CELL, &nets)
}

fn main() -> ExitCode {
    command::main("intcap", run, couplings)
}
