use binrez::cell::{Cell, Primitive};
use binrez::geom::um;
use binrez::mim::{Group, MimArray, TopRouting};
use binrez::mos::{Arrangement, Finger, Flavour, Mirror, Mos, Pair};
use binrez::Error;

/// Single devices at the corners of the sizes that the block uses: W of a
/// finger from the kit's least 0.42 um to 20 um, L from 0.15 um to 2 um,
/// and 1 to 8 fingers.
pub const DEVICES: [(&str, f64, f64, usize); 4] = [
    ("w0p42_l0p15_f1", 0.42, 0.15, 1),
    ("w20_l0p15_f1", 20.0, 0.15, 1),
    ("w0p42_l2_f8", 0.42, 2.0, 8),
    ("w20_l2_f8", 20.0, 2.0, 8),
];

fn prefix(flavour: Flavour) -> &'static str {
    match flavour {
        Flavour::Nfet => "n",
        Flavour::Pfet => "p",
    }
}

/// The MOS test cells of one flavour: the four devices, a pair of each
/// arrangement and mirrors of 1:1 and 1:4.
pub fn mos(flavour: Flavour) -> Vec<Box<dyn Primitive>> {
    let p = prefix(flavour);
    let mut cells: Vec<Box<dyn Primitive>> = Vec::new();
    for (size, width, length, fingers) in DEVICES {
        cells.push(Box::new(Mos::new(&format!("{p}fet_{size}"), flavour, Finger::new(um(width), um(length)), fingers)));
    }
    let pair = Finger::new(um(4.0), um(0.5));
    cells.push(Box::new(Pair::new(&format!("{p}pair_abba"), flavour, pair, 4, Arrangement::Abba)));
    let interdigitated = Finger::new(um(2.0), um(0.5));
    cells.push(Box::new(Pair::new(&format!("{p}pair_interdigitated"), flavour, interdigitated, 4, Arrangement::Interdigitated)));
    let mirror = Finger::new(um(2.0), um(1.0));
    cells.push(Box::new(Mirror::new(&format!("{p}mirror_1to1"), flavour, mirror, 4, 1, Arrangement::Abba)));
    cells.push(Box::new(Mirror::new(&format!("{p}mirror_1to4"), flavour, mirror, 2, 4, Arrangement::Abba)));
    cells
}

/// A 1:2 common-centroid MiM array of 3 um units with a common bottom plate.
pub fn mim_array() -> MimArray {
    MimArray {
        name: "mim_1to2".to_string(),
        unit_width: 3000,
        unit_length: 3000,
        rows: 3,
        cols: 4,
        groups: vec![Group::new("a", 4, "TA", "B"), Group::new("b", 8, "TB", "B")],
        pinned: Vec::new(),
        routing: TopRouting::Tracks { up: "TA".to_string(), down: "TB".to_string() },
        ground: "VSS".to_string(),
        ports: ["TA", "TB", "B", "VSS"].iter().map(|port| port.to_string()).collect(),
    }
}

/// Every test cell of the primitive library, built.
pub fn cells() -> Result<Vec<Cell>, Error> {
    let mut cells = Vec::new();
    for flavour in [Flavour::Nfet, Flavour::Pfet] {
        for primitive in mos(flavour) {
            cells.push(primitive.cell()?);
        }
    }
    cells.push(mim_array().cell()?);
    Ok(cells)
}
