use std::env;
use std::path::PathBuf;
use std::process::ExitCode;

use backstage::window::{self, Error};

fn variable(name: &str) -> Result<PathBuf, Error> {
    env::var_os(name).map(PathBuf::from).ok_or_else(|| Error(format!("{name} is not set; signoff runs this bench")))
}

fn bench() -> Result<(), Error> {
    let header = variable("SIGNOFF_HEADER")?;
    let netlist = variable("SIGNOFF_NETLIST")?;
    let folder = variable("SIGNOFF_DIR")?;
    let figures = window::run(&header, &netlist, &folder)?;
    for (name, value) in window::report(&figures) {
        println!("{name} = {}", window::plain(value));
    }

    // Printed first, so that a disagreement can be read from the figures.
    window::agreement(&figures)
}

/// Prints the coupling of each node A and summing node of an extracted
/// netlist to every other net, for the K bank's report.
fn couplings(netlist: &str) -> Result<(), Error> {
    let text = std::fs::read_to_string(netlist).map_err(|error| Error(format!("{netlist}: {error}")))?;
    let cell = window::read_netlist(&text, window::CELL)?;
    let mut nets: Vec<String> = backstage::kcap::HALVES.iter().map(|(half, _)| format!("{half}_A")).collect();
    nets.extend(["SUMP", "SUMN"].map(String::from));
    for net in nets {
        for (other, farads) in window::couplings(&cell, &net) {
            println!("{net} {other} {:.4}", farads * 1e15);
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = env::args().collect();
    let result = match arguments.get(1).map(String::as_str) {
        Some("--couplings") => match arguments.get(2) {
            Some(netlist) => couplings(netlist),
            None => Err(Error("--couplings needs the extracted netlist of kcap".to_string())),
        },
        Some(other) => Err(Error(format!("unknown argument {other}"))),
        None => bench(),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kwindow: {error}");
            ExitCode::FAILURE
        }
    }
}
