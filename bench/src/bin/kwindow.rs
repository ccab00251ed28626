use std::path::Path;
use std::process::ExitCode;

use bench::command::{self, plain, Result};
use bench::kwindow;
use bench::netlist;

fn run() -> Result<()> {
    let (header, netlist, folder) = command::signoff_inputs()?;
    let figures = kwindow::run(&header, &netlist, &folder)?;
    for (name, value) in kwindow::report(&figures) {
        println!("{name} = {}", plain(value));
    }

    // Printed first, so that a disagreement can be read from the figures.
    kwindow::agreement(&figures)
}

/// Prints the coupling of each node A and summing node of an extracted
/// netlist to every other net, for the K bank's report.
fn couplings(path: &Path) -> Result<()> {
    let cell = command::read_cell(path, kwindow::CELL)?;
    let mut nets: Vec<String> = backstage::kcap::HALVES.iter().map(|(half, _)| format!("{half}_A")).collect();
    nets.extend(kwindow::SUMMING.map(String::from));
    for net in nets {
        for (other, farads) in netlist::couplings(&cell, &net) {
            println!("{net} {other} {:.4}", farads * 1e15);
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    command::main("kwindow", run, couplings)
}
