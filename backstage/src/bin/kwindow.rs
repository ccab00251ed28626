use std::env;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use backstage::kwindow::{self, Error};
use backstage::netlist;

fn variable(name: &str) -> Result<PathBuf, Error> {
    env::var_os(name).map(PathBuf::from).ok_or_else(|| Error::Usage(format!("{name} is not set; signoff runs this bench")))
}

fn bench() -> Result<(), Error> {
    let header = variable("SIGNOFF_HEADER")?;
    let netlist = variable("SIGNOFF_NETLIST")?;
    let folder = variable("SIGNOFF_DIR")?;
    let figures = kwindow::run(&header, &netlist, &folder)?;
    for (name, value) in kwindow::report(&figures) {
        println!("{name} = {}", kwindow::plain(value));
    }

    // Printed first, so that a disagreement can be read from the figures.
    kwindow::agreement(&figures)
}

/// Prints the coupling of each node A and summing node of an extracted
/// netlist to every other net, for the K bank's report.
fn couplings(path: &Path) -> Result<(), Error> {
    let cell = kwindow::read_cell(path)?;
    let mut nets: Vec<String> = backstage::kcap::HALVES.iter().map(|(half, _)| format!("{half}_A")).collect();
    nets.extend(kwindow::SUMMING.map(String::from));
    for net in nets {
        for (other, farads) in netlist::couplings(&cell, &net) {
            println!("{net} {other} {:.4}", farads * 1e15);
        }
    }
    Ok(())
}

const USAGE: &str = "usage: kwindow (under signoff run), or kwindow --couplings NETLIST";

fn main() -> ExitCode {
    let arguments: Vec<String> = env::args().skip(1).collect();
    let result = match arguments.as_slice() {
        [] => bench(),
        [flag, path] if flag == "--couplings" => couplings(Path::new(path)),
        _ => Err(Error::Usage(format!("unknown arguments {}\n{USAGE}", arguments.join(" ")))),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kwindow: {error}");
            ExitCode::FAILURE
        }
    }
}
