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

pub fn write(path: &Path, text: &str) -> Result<()> {
    fs::write(path, text).map_err(|error| Error::File { path: path.to_path_buf(), reason: error.to_string() })
}

/// Runs ngspice in batch mode on one thread in the deck's folder and returns
/// its output, which is also kept in the log. A non-zero exit or an error
/// line in the output is an error.
pub fn run(deck: &Path, log: &Path) -> Result<String> {
    let folder = deck.parent().unwrap_or(Path::new("."));
    let done = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| Error::Start { reason: error.to_string() })?;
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
pub fn printed(output: &str) -> HashMap<String, f64> {
    let mut values = HashMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if let Some(Ok(value)) = rest.split_whitespace().next().map(str::parse::<f64>) {
            values.insert(name.to_ascii_lowercase(), value);
        }
    }
    values
}

/// One printed value, which must be there and be finite.
pub fn value(values: &HashMap<String, f64>, name: &str) -> Result<f64> {
    match values.get(name) {
        None => Err(Error::Missing { measure: name.to_string() }),
        Some(value) if !value.is_finite() => Err(Error::NotFinite { measure: name.to_string(), value: *value }),
        Some(value) => Ok(*value),
    }
}

/// The lines of an ngspice log that make its results worthless.
pub fn errors(output: &str) -> Vec<String> {
    output
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.starts_with("error")
                || lower.contains("simulation(s) aborted")
                || lower.contains("timestep too small")
                || lower.ends_with("failed!")
        })
        .map(str::to_string)
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_values_and_missing_ones() {
        let output = "Doing analysis at TEMP = 27.000000\nq_a                 =  -6.0e-15 at=  1.0e-09\nbad                 =  nan\nx = 1 = 2\n";
        let values = printed(output);
        assert_eq!(value(&values, "q_a").unwrap(), -6.0e-15);
        assert!(value(&values, "bad").unwrap_err().to_string().contains("bad"));
        assert!(value(&values, "absent").unwrap_err().to_string().contains("absent"));
        assert!(!values.contains_key("doing analysis at temp"));
    }

    #[test]
    fn error_lines_of_a_log() {
        let output = "Circuit: x\nError: no such vector v(b)\n .meas tran x find v(b) at=1n failed!\nWarning: fine\n";
        assert_eq!(errors(output).len(), 2);
        assert!(errors("Circuit: x\nWarning: fine\n").is_empty());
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
