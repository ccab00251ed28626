use std::fs;
use std::path::{Path, PathBuf};

/// A file of the trim bench's test cases, in tests/cases/trim.
pub fn case(name: &str) -> PathBuf {
    root().join("tests/cases/trim").join(name)
}

/// An empty work folder of one test, in cargo's folder for test output.
pub fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&path);
    fs::create_dir_all(&path).unwrap();
    path
}

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

/// A row of the specification's locked limits that a trim figure feeds.
#[derive(Clone, Debug)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

impl Row {
    pub fn holds(&self, value: f64) -> bool {
        self.min.is_none_or(|min| value >= min) && self.max.is_none_or(|max| value <= max)
    }
}

/// Reads a row of signoff/backstage.limits.toml by name. The file is
/// locked, so the tests take their bounds from it rather than restate them.
pub fn row(name: &str) -> Row {
    let text = fs::read_to_string(root().join("signoff/backstage.limits.toml")).unwrap();
    let mut tables: Vec<Vec<(String, String)>> = Vec::new();
    let mut inside = false;
    for line in text.lines().map(str::trim) {
        if line.starts_with('[') {
            inside = line == "[[spec]]";
            if inside {
                tables.push(Vec::new());
            }
        } else if let (true, Some((key, value))) = (inside, line.split_once('=')) {
            let value = value.trim().trim_matches('"').to_string();
            tables.last_mut().unwrap().push((key.trim().to_string(), value));
        }
    }

    let table = tables
        .iter()
        .find(|table| table.iter().any(|(key, value)| key == "name" && value == name))
        .unwrap_or_else(|| panic!("no row {name} in the limits"));
    let get = |wanted: &str| table.iter().find(|(key, _)| key == wanted).map(|(_, value)| value.clone());
    let number = |key: &str| get(key).map(|value| value.parse::<f64>().unwrap());
    Row { name: name.to_string(), figure: get("figure").unwrap(), min: number("min"), max: number("max") }
}
