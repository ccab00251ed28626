use backstage::kcap;
use binrez::cell::Cell;
use binrez::tech::Kit;
use binrez::{views, Error};
use std::path::{Path, PathBuf};
use std::rc::Rc;

const GENERATOR: &str = "backstage/src/bin/cells.rs (make views)";

fn cells() -> Result<Vec<Rc<Cell>>, Error> {
    let half = Rc::new(kcap::half_bank_array(&kcap::HALF_BANK).build()?);
    let reference = Rc::new(kcap::reference_array(&kcap::REFERENCE).build()?);
    let top = Rc::new(kcap::kcap(half.clone(), reference.clone())?);
    Ok(vec![half, reference, top])
}

fn main() {
    let out = PathBuf::from(std::env::args().nth(1).unwrap_or_else(|| "build".to_string()));
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_default();
    let result = Kit::open(Path::new(&pdk_root), "sky130A").and_then(|_| cells()).and_then(|cells| {
        let refs: Vec<&Cell> = cells.iter().map(|cell| cell.as_ref()).collect();
        views::write_all(&refs, &out, GENERATOR)
    });
    if let Err(error) = result {
        eprintln!("cells: {error}");
        std::process::exit(1);
    }
}
