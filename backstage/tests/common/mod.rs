#![allow(dead_code)]

use std::fs;
use std::path::PathBuf;

/// A scratch folder of one test, removed when the test ends.
pub struct Scratch(pub PathBuf);

impl Scratch {
    pub fn new(name: &str) -> Scratch {
        let path = std::env::temp_dir().join(format!("backstage-test-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

/// Two files that are not GDS: 4 KiB of random bytes, the same on every
/// run, and the same bytes behind a GDS header, which reach KLayout's reader.
pub fn garbled_files(scratch: &Scratch) -> (PathBuf, PathBuf) {
    let mut state: u32 = 0x2545_f491;
    let bytes: Vec<u8> = (0..4096)
        .map(|_| {
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            state as u8
        })
        .collect();
    let garbled = scratch.0.join("garbled.gds");
    fs::write(&garbled, &bytes).unwrap();
    let headed = scratch.0.join("headed.gds");
    fs::write(&headed, [&[0, 6, 0, 2][..], &bytes].concat()).unwrap();
    (garbled, headed)
}

/// Writes a cell's GDS into a scratch folder.
pub fn write(scratch: &Scratch, file: &str, cell: &binrez::cell::Cell) -> PathBuf {
    let path = scratch.0.join(file);
    fs::write(&path, binrez::gds::bytes(cell).unwrap()).unwrap();
    path
}

/// What a layout check printed and how it ended.
pub struct Run {
    pub status: Option<i32>,
    pub stdout: String,
    pub stderr: String,
}

impl Run {
    pub fn last_line(&self) -> &str {
        self.stdout.lines().last().unwrap_or("")
    }
}

/// Runs a check of check/ with the KLayout Python named by PYTHON_EXE.
pub fn check(script: &str, files: &[&std::path::Path]) -> Run {
    let python = std::env::var("PYTHON_EXE").ok().filter(|value| !value.is_empty());
    let python = python.unwrap_or_else(|| "/opt/eda/bin/python3".to_string());
    let script = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../check").join(script);
    let output = std::process::Command::new(&python)
        .arg(&script)
        .args(files)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {python}: {error}"));
    let text = |bytes: &[u8]| String::from_utf8_lossy(bytes).into_owned();
    Run { status: output.status.code(), stdout: text(&output.stdout), stderr: text(&output.stderr) }
}
