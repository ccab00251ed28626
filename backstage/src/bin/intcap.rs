use std::env;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use backstage::coefficients::{self, Error};
use backstage::kwindow::plain;
use backstage::netlist;

fn variable(name: &str) -> Result<PathBuf, Error> {
    env::var_os(name).map(PathBuf::from).ok_or_else(|| Error::Usage(format!("{name} is not set; signoff runs this bench")))
}

fn bench() -> Result<(), Error> {
    let header = variable("SIGNOFF_HEADER")?;
    let netlist = variable("SIGNOFF_NETLIST")?;
    let folder = variable("SIGNOFF_DIR")?;
    let figures = coefficients::run(&header, &netlist, &folder)?;
    for (name, value) in coefficients::report(&figures) {
        println!("{name} = {}", plain(value));
    }
    Ok(())
}

/// Prints the extracted coupling of each driven bottom net to every other
/// net, for the hand check of the coefficients.
fn couplings(path: &Path) -> Result<(), Error> {
    let cell = coefficients::read_cell(path)?;
    for group in coefficients::measured() {
        for (other, farads) in netlist::couplings(&cell, group.bottom) {
            println!("{} {other} {:.4}", group.bottom, farads * 1e15);
        }
    }
    Ok(())
}

const USAGE: &str = "usage: intcap (under signoff run), or intcap --couplings NETLIST";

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
            eprintln!("intcap: {error}");
            ExitCode::FAILURE
        }
    }
}
