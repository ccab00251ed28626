use std::fs;
use std::path::{Path, PathBuf};

/// A file of the project's test cases, in tests/cases/GROUP.
pub fn case(group: &str, name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases").join(group).join(name)
}

/// An empty work folder of one test, in cargo's folder for test output.
pub fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&path);
    fs::create_dir_all(&path).unwrap();
    path
}

/// Writes run.sp in `folder` as signoff lays out a deck bench: a title, the
/// models, the cells, then the lines of bench/decks/NAME without its own
/// title and .end.
#[allow(dead_code)]
pub fn deck_run(folder: &Path, title: &str, name: &str, models: &str, cells: &str) -> PathBuf {
    let text = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("decks").join(name)).unwrap();
    let mut lines = vec![format!("* {title}"), models.to_string(), cells.to_string()];
    lines.extend(text.lines().skip(1).filter(|line| !line.trim().eq_ignore_ascii_case(".end")).map(str::to_string));
    lines.push(".end".to_string());
    let path = folder.join("run.sp");
    fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}
