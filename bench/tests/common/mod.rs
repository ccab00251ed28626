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
