use std::collections::HashMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Clone, Debug, PartialEq)]
pub enum Error {
    File { path: PathBuf, reason: String },
    Start { reason: String },
    Exit { status: String, log: PathBuf },
    Log { line: String, log: PathBuf },
    Missing { measure: String },
    NotFinite { measure: String, value: f64 },
    Unreadable { measure: String, line: String },
    Repeated { measure: String, lines: Vec<String> },
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::File { path, reason } => write!(f, "{}: {reason}", path.display()),
            Error::Start { reason } => write!(f, "cannot start ngspice: {reason}"),
            Error::Exit { status, log } => write!(f, "ngspice exited with {status}; see {}", log.display()),
            Error::Log { line, log } => write!(f, "ngspice: {line}; see {}", log.display()),
            Error::Missing { measure } => write!(f, "ngspice printed no value for the measure {measure}"),
            Error::NotFinite { measure, value } => write!(f, "the measure {measure} is {value}"),
            Error::Unreadable { measure, line } => {
                write!(f, "the value of the measure {measure} could not be read from '{line}'")
            }
            Error::Repeated { measure, lines } => {
                write!(f, "ngspice printed the measure {measure} {} times: '{}'", lines.len(), lines.join("', '"))
            }
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

/// A batch deck: a title, the lines of the circuit and its measures, then
/// the options, one thread and one analysis.
#[derive(Clone, Debug)]
pub struct Deck {
    lines: Vec<String>,
}

impl Deck {
    pub fn new(title: &str) -> Deck {
        Deck { lines: vec![title.to_string()] }
    }

    pub fn include(&mut self, path: &Path) {
        self.lines.push(format!(".include \"{}\"", path.display()));
    }

    pub fn line(&mut self, line: impl Into<String>) {
        self.lines.push(line.into());
    }

    pub fn blank(&mut self) {
        self.lines.push(String::new());
    }

    pub fn text(&self, options: &[&str], analysis: &str) -> String {
        let mut lines = self.lines.clone();
        lines.extend(options.iter().map(|option| format!(".options {option}")));
        lines.extend([".control", "set num_threads=1", ".endc"].map(String::from));
        lines.push(analysis.to_string());
        lines.push(".end".to_string());
        lines.join("\n") + "\n"
    }

    /// The deck with a control block in place of the analysis line, for a
    /// bench that runs several analyses in one process. The block sets one
    /// thread before its first command.
    pub fn control(&self, options: &[&str], commands: &[String]) -> String {
        let mut lines = self.lines.clone();
        lines.extend(options.iter().map(|option| format!(".options {option}")));
        lines.extend([".control", "set num_threads=1"].map(String::from));
        lines.extend(commands.iter().cloned());
        lines.extend([".endc", ".end"].map(String::from));
        lines.join("\n") + "\n"
    }
}

/// A piecewise-linear source through points of time in ns and value, four
/// points a line, or a constant source when it has a single point.
pub fn pwl(points: &[(f64, String)]) -> String {
    match points {
        [] => "dc 0".to_string(),
        [(_, value)] => format!("dc {value}"),
        _ => {
            let mut text = String::from("pwl(");
            for (index, (time, value)) in points.iter().enumerate() {
                if index % 4 == 0 {
                    text.push_str("\n+");
                }
                text.push_str(&format!(" {time:.4}n {value}"));
            }
            text.push(')');
            text
        }
    }
}

pub fn write(path: &Path, text: &str) -> Result<()> {
    fs::write(path, text).map_err(|error| Error::File { path: path.to_path_buf(), reason: error.to_string() })
}

/// Runs ngspice in batch mode on one thread in the deck's folder and returns
/// its output, which is also kept in the log. A non-zero exit or an error
/// line in the output is an error.
pub fn run(deck: &Path, log: &Path) -> Result<String> {
    launch(deck, log, None)
}

/// As `run`, with `param` measures printed to the given digits after the
/// point in place of ngspice's five. ngspice reads them from the variable
/// NGSPICE_MEAS_PRECISION, which leaves the other measures at six.
pub fn run_with_param_digits(deck: &Path, log: &Path, digits: usize) -> Result<String> {
    launch(deck, log, Some(digits))
}

fn launch(deck: &Path, log: &Path, digits: Option<usize>) -> Result<String> {
    let folder = deck.parent().unwrap_or(Path::new("."));
    let mut command = Command::new("ngspice");
    command.arg("-b").arg(deck).current_dir(folder).env("OMP_NUM_THREADS", "1");
    if let Some(digits) = digits {
        command.env("NGSPICE_MEAS_PRECISION", digits.to_string());
    }
    let done = command.output().map_err(|error| Error::Start { reason: error.to_string() })?;
    let output = String::from_utf8_lossy(&done.stdout).to_string() + &String::from_utf8_lossy(&done.stderr);
    write(log, &output)?;
    if !done.status.success() {
        return Err(Error::Exit { status: done.status.to_string(), log: log.to_path_buf() });
    }
    if let Some(line) = errors(&output).into_iter().next() {
        return Err(Error::Log { line, log: log.to_path_buf() });
    }
    Ok(output)
}

/// The values that ngspice printed as 'name = value', by lower-case name.
/// A name printed twice, or a value that is not a number, makes the whole
/// output worthless, since either could stand in for the value a figure reads.
pub fn printed(output: &str) -> Result<HashMap<String, f64>> {
    let mut lines: HashMap<String, Vec<&str>> = HashMap::new();
    for line in output.lines() {
        let Some((name, _)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        lines.entry(name.to_ascii_lowercase()).or_default().push(line.trim());
    }

    let mut values = HashMap::new();
    for (measure, found) in lines {
        let [line] = found.as_slice() else {
            return Err(Error::Repeated { measure, lines: found.iter().map(|line| line.to_string()).collect() });
        };
        let (_, rest) = line.split_once('=').expect("every line kept holds '='");
        let Some(Ok(value)) = rest.split_whitespace().next().map(str::parse::<f64>) else {
            return Err(Error::Unreadable { measure, line: line.to_string() });
        };
        values.insert(measure, value);
    }
    Ok(values)
}

/// One printed value, which must be there and be finite.
pub fn value(values: &HashMap<String, f64>, name: &str) -> Result<f64> {
    match values.get(name) {
        None => Err(Error::Missing { measure: name.to_string() }),
        Some(value) if !value.is_finite() => Err(Error::NotFinite { measure: name.to_string(), value: *value }),
        Some(value) => Ok(*value),
    }
}

/// Phrases of ngspice's messages, in lower case, that make a run's results
/// worthless wherever they stand in a line. ngspice writes some of them with
/// and some without a closing exclamation mark, and a stepping failure may be
/// followed by a run that goes on, so each is matched on its own.
const ERRORS: [&str; 9] = [
    "fatal error",
    "unknown subckt",
    "circuit not parsed",
    "stepping failed",
    "simulation(s) aborted",
    "simulation interrupted",
    "timestep too small",
    "no simulations run",
    "instance line, ignored",
];

/// The lines of an ngspice log that make its results worthless.
pub fn errors(output: &str) -> Vec<String> {
    output
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.starts_with("error")
                || lower.ends_with("failed!")
                || lower.ends_with("failed")
                || ERRORS.iter().any(|phrase| lower.contains(phrase))
        })
        .map(str::to_string)
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_values_and_missing_ones() {
        let output =
            "Doing analysis at TEMP = 27.000000\nq_a                 =  -6.0e-15 at=  1.0e-09\nbad                 =  nan\n";
        let values = printed(output).unwrap();
        assert_eq!(value(&values, "q_a").unwrap(), -6.0e-15);
        assert!(value(&values, "bad").unwrap_err().to_string().contains("bad"));
        assert!(value(&values, "absent").unwrap_err().to_string().contains("absent"));
        assert!(!values.contains_key("doing analysis at temp"));
    }

    #[test]
    fn a_name_printed_twice_is_an_error() {
        let output = "c_x4p_s1p = 1.6e-13\nc_x4p_r1p = 8.9e-16\nc_x4p_s1p = 1.0e-13\n";
        let error = printed(output).unwrap_err();
        assert!(matches!(&error, Error::Repeated { measure, lines } if measure == "c_x4p_s1p" && lines.len() == 2), "{error}");
        assert!(error.to_string().contains("1.0e-13") && error.to_string().contains("1.6e-13"), "{error}");

        // names differ in case only
        assert!(matches!(printed("Q_A = 1\nq_a = 1\n"), Err(Error::Repeated { .. })));
    }

    #[test]
    fn an_unreadable_value_names_its_line() {
        for line in ["c_unit_ff = 19.8x45", "c_unit_ff =", "c_unit_ff = failed"] {
            let error = printed(&format!("Circuit: x\n{line}\n")).unwrap_err();
            assert!(matches!(&error, Error::Unreadable { measure, .. } if measure == "c_unit_ff"), "{line}: {error}");
            let message = error.to_string();
            assert!(message.contains("could not be read") && message.contains(line), "{message}");
        }
    }

    #[test]
    fn error_lines_of_a_log() {
        let output = "Circuit: x\nError: no such vector v(b)\n .meas tran x find v(b) at=1n failed!\nWarning: fine\n";
        assert_eq!(errors(output).len(), 2);
        assert!(errors("Circuit: x\nWarning: fine\nNo. of Data Rows : 1\n").is_empty());
    }

    #[test]
    fn error_lines_without_an_exclamation_mark() {
        let lines = [
            "ERROR: fatal error in ngspice, exit(1)",
            "Fatal error: out of memory",
            "Error: unknown subckt: x1 a 0 nosuch",
            "    Simulation interrupted due to error!",
            "Circuit not parsed.",
            "Warning: Dynamic gmin stepping failed",
            "Warning: gmin stepping failed",
            "Warning: source stepping failed",
            "Warning: 'r1 a 0' is not a valid resistor instance line, ignored!",
            "no simulations run!",
        ];
        for line in lines {
            assert_eq!(errors(&format!("Circuit: x\n{line}\nDone\n")), [line.trim()], "{line}");
        }
    }

    #[test]
    fn pwl_puts_four_points_a_line_and_holds_a_single_point() {
        let points: Vec<(f64, String)> = (0..5).map(|index| (index as f64 * 2.5, format!("{index}"))).collect();
        assert_eq!(pwl(&points), "pwl(\n+ 0.0000n 0 2.5000n 1 5.0000n 2 7.5000n 3\n+ 10.0000n 4)");
        assert_eq!(pwl(&points[..1]), "dc 0");
        assert_eq!(pwl(&[(3.0, "0.9".to_string())]), "dc 0.9");
        assert_eq!(pwl(&[]), "dc 0");
    }

    #[test]
    fn deck_ends_with_one_thread_and_the_analysis() {
        let mut deck = Deck::new("title");
        deck.include(Path::new("/models/header.spice"));
        deck.line("v1 a 0 1");
        let text = deck.text(&["klu", "method=gear"], ".tran 1n 10n");
        let expected = "title\n.include \"/models/header.spice\"\nv1 a 0 1\n.options klu\n.options method=gear\n\
                        .control\nset num_threads=1\n.endc\n.tran 1n 10n\n.end\n";
        assert_eq!(text, expected);
    }

    #[test]
    fn control_deck_sets_one_thread_first() {
        let mut deck = Deck::new("title");
        deck.line("v1 a 0 dc 0 ac 1");
        let text = deck.control(&["klu"], &["ac lin 1 1meg 1meg".to_string(), "print v(a)".to_string()]);
        let expected = "title\nv1 a 0 dc 0 ac 1\n.options klu\n.control\nset num_threads=1\n\
                        ac lin 1 1meg 1meg\nprint v(a)\n.endc\n.end\n";
        assert_eq!(text, expected);
    }
}
