use std::path::Path;
use std::process::ExitCode;

use bench::coefficients;
use bench::command::{self, plain, Result};
use bench::netlist;

fn run() -> Result<()> {
    let (header, netlist, folder) = command::signoff_inputs()?;
    let figures = coefficients::run(&header, &netlist, &folder)?;
    for (name, value) in coefficients::report(&figures) {
        println!("{name} = {}", plain(value));
    }
    Ok(())
}

/// Prints the extracted coupling of each driven bottom net to every other
/// net, for the hand check of the coefficients.
fn couplings(path: &Path) -> Result<()> {
    let cell = command::read_cell(path, coefficients::CELL)?;
    for group in coefficients::measured() {
        for (other, farads) in netlist::couplings(&cell, group.bottom) {
            println!("{} {other} {:.4}", group.bottom, farads * 1e15);
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    command::main("intcap", run, couplings)
}
