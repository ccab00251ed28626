use std::path::Path;
use std::process::ExitCode;

use bench::command::{self, Result};
use bench::ota;

fn run(folder: &Path) -> Result<()> {
    let figures = ota::run(folder)?;
    command::print(&ota::report(&figures))
}

fn main() -> ExitCode {
    command::post("ota", run)
}
