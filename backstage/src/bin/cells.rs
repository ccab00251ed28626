use backstage::kcap::KCAP;
use binrez::cell::{Cell, Primitive};
use binrez::tech::Kit;
use binrez::{views, Error};
use std::path::{Path, PathBuf};

const GENERATOR: &str = "backstage/src/bin/cells.rs (make views)";

fn write(out: &Path, kit: &Kit) -> Result<(), Error> {
    let top = KCAP.cell()?;
    let cells: Vec<&Cell> = top.hierarchy()?;
    views::write_all(&cells, out, GENERATOR, kit)?;
    Ok(())
}

fn main() {
    let out = PathBuf::from(std::env::args().nth(1).unwrap_or_else(|| "build".to_string()));
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_default();
    let result = Kit::open(Path::new(&pdk_root), "sky130A").and_then(|kit| write(&out, &kit));
    if let Err(error) = result {
        eprintln!("cells: {error}");
        std::process::exit(1);
    }
}
