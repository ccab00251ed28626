use std::collections::HashSet;
use std::env;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use crate::netlist::{self, Subcircuit};
use crate::ngspice;

/// What stops a bench of the project, which signoff runs as a command.
#[derive(Clone, Debug, PartialEq)]
pub enum Error {
    File { path: PathBuf, reason: String },
    Netlist { path: PathBuf, error: netlist::Error },
    Ngspice(ngspice::Error),
    Ports(String),
    Cell(String),
    Figure(String),
    Usage(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::File { path, reason } => write!(f, "{}: {reason}", path.display()),
            Error::Netlist { path, error } => write!(f, "{}: {error}", path.display()),
            Error::Ngspice(error) => write!(f, "{error}"),
            Error::Ports(problem) | Error::Cell(problem) | Error::Figure(problem) | Error::Usage(problem) => f.write_str(problem),
        }
    }
}

impl std::error::Error for Error {}

impl From<ngspice::Error> for Error {
    fn from(error: ngspice::Error) -> Self {
        Error::Ngspice(error)
    }
}

pub type Result<T> = std::result::Result<T, Error>;

pub fn fail<T>(problem: String) -> Result<T> {
    Err(Error::Figure(problem))
}

/// The greatest of some values; none, or a value that is not finite among
/// them, is an error.
pub fn greatest(values: impl IntoIterator<Item = f64>) -> Result<f64> {
    pick(values, "greatest", |value, best| value > best)
}

/// The least of some values; none, or a value that is not finite among them,
/// is an error.
pub fn least(values: impl IntoIterator<Item = f64>) -> Result<f64> {
    pick(values, "least", |value, best| value < best)
}

fn pick(values: impl IntoIterator<Item = f64>, what: &str, better: impl Fn(f64, f64) -> bool) -> Result<f64> {
    let mut best: Option<f64> = None;
    for value in values {
        if !value.is_finite() {
            return fail(format!("{value} among the values of which the {what} is taken"));
        }
        if best.is_none_or(|best| better(value, best)) {
            best = Some(value);
        }
    }
    best.ok_or_else(|| Error::Figure(format!("no values to take the {what} of")))
}

/// A value with seven significant digits and no exponent, as signoff reads
/// printed figures.
pub fn plain(value: f64) -> String {
    let magnitude = if value == 0.0 { 0 } else { value.abs().log10().floor() as i32 };
    format!("{value:.0$}", (6 - magnitude).max(0) as usize)
}

/// Prints the figures as 'name = value' for signoff. Every figure must be
/// finite and named once, and nothing is printed unless all of them are.
pub fn print(figures: &[(String, f64)]) -> Result<()> {
    let mut names = HashSet::new();
    for (name, value) in figures {
        if !value.is_finite() {
            return fail(format!("the figure {name} is {value}"));
        }
        if !names.insert(name.as_str()) {
            return fail(format!("the figure {name} is given twice"));
        }
    }
    for (name, value) in figures {
        println!("{name} = {}", plain(*value));
    }
    Ok(())
}

/// The deck's nets for the ports that a netlist gives its cell, in the
/// netlist's order and in lower case. The ports must be exactly those that
/// the bench needs, each once, in any order and case.
pub fn deck_nets(cell: &str, ports: &[String], wanted: &[impl AsRef<str>]) -> Result<Vec<String>> {
    let nets: Vec<String> = ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    let missing = wanted.iter().any(|want| !nets.contains(&want.as_ref().to_ascii_lowercase()));
    let unknown = ports.iter().any(|port| !wanted.iter().any(|want| port.eq_ignore_ascii_case(want.as_ref())));
    if missing || unknown || nets.len() != wanted.len() {
        let wanted: Vec<&str> = wanted.iter().map(AsRef::as_ref).collect();
        return Err(Error::Ports(format!(
            "the ports of {cell} are {}, and the bench needs {}",
            ports.join(" "),
            wanted.join(" ")
        )));
    }
    Ok(nets)
}

fn existing(path: &Path) -> Result<PathBuf> {
    fs::canonicalize(path).map_err(|error| Error::File { path: path.to_path_buf(), reason: error.to_string() })
}

/// Reads one subcircuit from a netlist file.
pub fn read_cell(netlist: &Path, cell: &str) -> Result<Subcircuit> {
    let text =
        fs::read_to_string(netlist).map_err(|error| Error::File { path: netlist.to_path_buf(), reason: error.to_string() })?;
    netlist::read_netlist(&text, cell).map_err(|error| Error::Netlist { path: netlist.to_path_buf(), error })
}

/// Lists the extracted capacitance in fF from each of the nets to every other
/// net of a cell, for a hand check. Nothing is printed unless every net is in
/// the cell with couplings of its own.
pub fn print_couplings(netlist: &Path, cell: &str, nets: &[String]) -> Result<()> {
    let subcircuit = read_cell(netlist, cell)?;
    let mut lines = Vec::new();
    for net in nets {
        let found =
            netlist::couplings(&subcircuit, net).map_err(|error| Error::Netlist { path: netlist.to_path_buf(), error })?;
        lines.extend(found.into_iter().map(|(other, farads)| format!("{net} {other} {:.4}", farads * 1e15)));
    }
    for line in lines {
        println!("{line}");
    }
    Ok(())
}

/// The header, netlist and work folder of a run, each as an absolute path,
/// and the bench's cell read from the netlist.
pub struct Inputs {
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
    pub cell: Subcircuit,
}

pub fn open(header: &Path, netlist: &Path, folder: &Path, cell: &str) -> Result<Inputs> {
    let netlist = existing(netlist)?;
    let cell = read_cell(&netlist, cell)?;
    Ok(Inputs { header: existing(header)?, netlist, folder: existing(folder)?, cell })
}

pub fn write(path: PathBuf, text: String) -> Result<()> {
    fs::write(&path, text).map_err(|error| Error::File { path, reason: error.to_string() })
}

/// The header, netlist and work folder that signoff gives a command bench.
pub fn signoff_inputs() -> Result<(PathBuf, PathBuf, PathBuf)> {
    let variable = |name: &str| {
        env::var_os(name).map(PathBuf::from).ok_or_else(|| Error::Usage(format!("{name} is not set; signoff runs this bench")))
    };
    Ok((variable("SIGNOFF_HEADER")?, variable("SIGNOFF_NETLIST")?, variable("SIGNOFF_DIR")?))
}

/// The main program of a bench: with no arguments it runs under signoff,
/// and with `--couplings NETLIST` it lists the couplings of a netlist.
pub fn main(name: &str, run: impl FnOnce() -> Result<()>, couplings: impl FnOnce(&Path) -> Result<()>) -> ExitCode {
    let arguments: Vec<String> = env::args().skip(1).collect();
    let result = match arguments.as_slice() {
        [] => run(),
        [flag, path] if flag == "--couplings" => couplings(Path::new(path)),
        _ => Err(Error::Usage(format!(
            "unknown arguments {}\nusage: {name} (under signoff run), or {name} --couplings NETLIST",
            arguments.join(" ")
        ))),
    };
    exit(name, result)
}

/// The main program of a deck's post program: with no arguments it reads the
/// run folder that signoff names in SIGNOFF_DIR, and with FOLDER the files
/// that a run left there.
pub fn post(name: &str, run: impl FnOnce(&Path) -> Result<()>) -> ExitCode {
    let arguments: Vec<String> = env::args().skip(1).collect();
    let result = match arguments.as_slice() {
        [] => match env::var_os("SIGNOFF_DIR") {
            Some(folder) => run(Path::new(&folder)),
            None => Err(Error::Usage("SIGNOFF_DIR is not set; signoff runs this program after its deck".to_string())),
        },
        [folder] if !folder.starts_with('-') => run(Path::new(folder)),
        _ => Err(Error::Usage(format!(
            "unknown arguments {}\nusage: {name} (after its deck under signoff), or {name} FOLDER",
            arguments.join(" ")
        ))),
    };
    exit(name, result)
}

fn exit(name: &str, result: Result<()>) -> ExitCode {
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("{name}: {error}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_and_least_in_both_orders() {
        assert_eq!(greatest([1.0, 3.0, 2.0]).unwrap(), 3.0);
        assert_eq!(greatest([3.0, 1.0, 2.0]).unwrap(), 3.0);
        assert_eq!(least([1.0, 3.0, -2.0]).unwrap(), -2.0);
        assert_eq!(least([-2.0, 3.0, 1.0]).unwrap(), -2.0);
    }

    #[test]
    fn no_values_or_one_that_is_not_finite_is_an_error() {
        assert!(greatest([]).is_err());
        assert!(least([1.0, f64::NAN]).is_err());
        assert!(greatest([f64::NAN, 1.0]).is_err());
        for value in [f64::INFINITY, f64::NEG_INFINITY] {
            assert!(greatest([1.0, value]).unwrap_err().to_string().contains("inf"));
            assert!(least([value, 1.0]).unwrap_err().to_string().contains("inf"));
        }
    }

    #[test]
    fn figures_that_are_not_finite_or_named_twice_are_refused() {
        let figure = |name: &str, value: f64| (name.to_string(), value);
        assert!(print(&[figure("a1", 0.99), figure("b1", 1.0)]).is_ok());
        for value in [f64::INFINITY, f64::NEG_INFINITY, f64::NAN] {
            let error = print(&[figure("a1", 0.99), figure("coefficient1_max", value)]).unwrap_err();
            assert!(error.to_string().contains("coefficient1_max"), "{error}");
        }
        assert!(print(&[figure("a1", 0.99), figure("a1", 0.98)]).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn deck_nets_follow_the_netlist_and_refuse_other_ports() {
        let ports = |names: &[&str]| names.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let wanted = ["SUMP", "SUMN", "VSS"];
        assert_eq!(deck_nets("cell", &ports(&["vss", "SUMP", "sumn"]), &wanted).unwrap(), ["vss", "sump", "sumn"]);
        for given in
            [vec!["SUMP", "SUMN"], vec!["SUMP", "SUMN", "VSS", "VDD"], vec!["SUMP", "SUMP", "VSS"], vec!["SUMP", "SUMN", "VDD"]]
        {
            let error = deck_nets("cell", &ports(&given), &wanted).unwrap_err().to_string();
            assert!(error.contains("the ports of cell are") && error.contains("the bench needs SUMP SUMN VSS"), "{error}");
        }
    }

    #[test]
    fn plain_keeps_seven_digits_without_an_exponent() {
        assert_eq!(plain(0.019638103), "0.01963810");
        assert_eq!(plain(167.21851), "167.2185");
        assert_eq!(plain(0.0), "0.000000");
    }
}
