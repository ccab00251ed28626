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

fn main() -> ExitCode {
    match bench() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kwindow: {error}");
            ExitCode::FAILURE
        }
    }
}
