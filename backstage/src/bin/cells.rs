use backstage::intcap::INTCAP;
use backstage::kcap::KCAP;
use binrez::cell::{Cell, Primitive};
use binrez::tech::Kit;
use binrez::{views, Error};
use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const GENERATOR: &str = "backstage/src/bin/cells.rs (make views)";

const USAGE: &str = "usage: cells [OUT]

Writes the GDS, SPICE and LEF views of kcap with its cells and of intcap
into OUT/gds, OUT/spice and OUT/lef, replacing those three folders only when
every view is written. OUT defaults to build.
";

fn write(out: &Path, kit: &Kit) -> Result<(), Error> {
    let kcap = KCAP.cell()?;
    let intcap = INTCAP.cell()?;
    let mut cells: Vec<&Cell> = kcap.hierarchy()?;
    cells.push(&intcap);
    views::write_all(&cells, out, GENERATOR, kit)?;
    Ok(())
}

enum Command {
    Write(PathBuf),
    Help,
    Misused,
}

fn command(arguments: &[OsString]) -> Command {
    match arguments {
        [] => Command::Write(PathBuf::from("build")),
        [help] if help == "-h" || help == "--help" => Command::Help,
        [out] if !out.is_empty() && !out.as_encoded_bytes().starts_with(b"-") => Command::Write(PathBuf::from(out)),
        _ => Command::Misused,
    }
}

fn main() -> ExitCode {
    let arguments: Vec<OsString> = std::env::args_os().skip(1).collect();
    let out = match command(&arguments) {
        Command::Write(out) => out,
        Command::Help => {
            print!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Command::Misused => {
            eprint!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_default();
    let result = Kit::open(Path::new(&pdk_root), "sky130A").and_then(|kit| write(&out, &kit));
    if let Err(error) = result {
        eprintln!("cells: {error}");
        return ExitCode::FAILURE;
    }
    ExitCode::SUCCESS
}
