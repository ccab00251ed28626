use crate::cell::Cell;
use crate::error::Error;
use crate::tech::Kit;
use crate::{gds, lef, spice};
use std::path::{Path, PathBuf};

/// Writes GDS, SPICE and LEF of every cell under `out`. Every device is held
/// to the kit and every view is made before the first file is written, so a
/// bad cell leaves nothing behind.
pub fn write_all(cells: &[&Cell], out: &Path, generator: &str, kit: &Kit) -> Result<Vec<PathBuf>, Error> {
    let mut files: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    for cell in cells {
        kit.check(cell)?;
        files.push((out.join("gds").join(format!("{}.gds", cell.name)), gds::bytes(cell)?));
        files.push((out.join("spice").join(format!("{}.spice", cell.name)), spice::write(cell, generator)?.into_bytes()));
        let text = format!("# {} abstract written by {generator}\n{}", cell.name, lef::text(cell)?);
        files.push((out.join("lef").join(format!("{}.lef", cell.name)), text.into_bytes()));
    }
    let mut written = Vec::new();
    for (path, bytes) in files {
        std::fs::create_dir_all(path.parent().expect("views go in folders"))?;
        std::fs::write(&path, bytes)?;
        written.push(path);
    }
    Ok(written)
}
