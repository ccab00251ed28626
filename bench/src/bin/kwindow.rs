use std::path::Path;
use std::process::ExitCode;

use bench::command::{self, Result};
use bench::kwindow;

fn run() -> Result<()> {
    let (header, netlist, folder) = command::signoff_inputs()?;
    let figures = kwindow::run(&header, &netlist, &folder)?;
    command::print(&kwindow::report(&figures))?;

    // Printed first, so that a disagreement can be read from the figures.
    kwindow::agreement(&figures)
}

/// Prints the coupling of each node A and summing node of an extracted
/// netlist to every other net, for the K bank's report.
fn couplings(path: &Path) -> Result<()> {
    let mut nets: Vec<String> = backstage::kcap::HALVES.iter().map(|(half, _)| format!("{half}_A")).collect();
    nets.extend(kwindow::SUMMING.map(String::from));
    command::print_couplings(path, kwindow::CELL, &nets)
}

fn main() -> ExitCode {
    command::main("kwindow", run, couplings)
}
