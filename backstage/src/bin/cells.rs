use backstage::intcap::INTCAP;
use backstage::kbank::KBANK;
use backstage::kcap::KCAP;
use backstage::ota::{OTA, OTA_BIAS};
use backstage::primitives;
use binrez::cell::{Cell, Primitive};
use binrez::tech::Kit;
use binrez::{views, Error};
use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const GENERATOR: &str = "backstage/src/bin/cells.rs (make views)";

const USAGE: &str = "usage: cells [OUT]

Writes the GDS, SPICE and LEF views of kcap, kbank, intcap, ota and ota_bias
with their cells into OUT/gds, OUT/spice and OUT/lef, and those of the primitive
library's test cells into the same folders under OUT/primitives. Each set
replaces its three folders only when every view of it is written. A staging
folder that a stopped run left in either place is undone or finished first.
OUT defaults to build.
";

fn write(out: &Path) -> Result<(), Error> {
    // A stopped run can have left out half old and half new, so it is put
    // right before anything else, even the kit, can fail.
    let primitives_out = out.join("primitives");
    for folder in [out, primitives_out.as_path()] {
        if let Some(recovery) = views::recover(folder)? {
            eprintln!("cells: {recovery}");
        }
    }

    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_default();
    let kit = Kit::open(Path::new(&pdk_root), "sky130A")?;

    // every cell built before either set is written
    let kcap = KCAP.cell()?;
    let kbank = KBANK.cell()?;
    let intcap = INTCAP.cell()?;
    let ota = OTA.cell()?;
    let bias = OTA_BIAS.cell()?;
    let mut cells: Vec<&Cell> = Vec::new();
    for cell in [kcap.hierarchy()?, kbank.hierarchy()?, vec![&intcap], ota.hierarchy()?, bias.hierarchy()?].concat() {
        once(&mut cells, cell)?;
    }
    let primitives = primitives::cells()?;
    let primitive_cells: Vec<&Cell> = primitives.iter().collect();

    views::write_all(&cells, out, GENERATOR, &kit)?;
    views::write_all(&primitive_cells, &primitives_out, GENERATOR, &kit)?;
    Ok(())
}

/// Adds a cell unless the list holds it already, as kbank holds the arrays
/// of kcap. Two different cells under one name are refused.
fn once<'a>(cells: &mut Vec<&'a Cell>, cell: &'a Cell) -> Result<(), Error> {
    match cells.iter().find(|other| other.name == cell.name) {
        Some(other) if *other == cell => Ok(()),
        Some(_) => Err(Error::CellNameClash(cell.name.clone())),
        None => {
            cells.push(cell);
            Ok(())
        }
    }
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
    if let Err(error) = write(&out) {
        eprintln!("cells: {error}");
        return ExitCode::FAILURE;
    }
    ExitCode::SUCCESS
}
