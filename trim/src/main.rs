use std::path::Path;
use std::process::ExitCode;

use bench::command::{self, Result};

fn run() -> Result<()> {
    let (header, netlist, folder) = command::signoff_inputs()?;
    let figures = trim::run(&header, &netlist, &folder, trim::CELL, trim::Fingers::Merged)?;
    command::print(&trim::report(&figures))
}

/// Prints the coupling of each summing node, node A and far plate of an
/// extracted netlist to every other net, for a hand check of K.
fn couplings(path: &Path) -> Result<()> {
    let mut nets: Vec<String> = trim::SUMMING.map(String::from).to_vec();
    for (half, _) in backstage::kbank::KBANK.halves() {
        nets.extend([format!("{half}_A"), format!("{half}_F")]);
    }
    command::print_couplings(path, trim::CELL, &nets)
}

fn main() -> ExitCode {
    command::main("trim", run, couplings)
}
