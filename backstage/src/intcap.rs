use binrez::cell::{Cell, Port, Primitive};
use binrez::mim::{Group, MimArray, TopRouting};
use binrez::pattern::Pattern;
use binrez::Error;

/// The integrating-capacitor array of both integrators and both CMFB
/// networks, all of one unit. Each integrator capacitor has `integrator`
/// units, and each CMFB capacitor `sensing` or `refresh` units.
#[derive(Clone, Debug, PartialEq)]
pub struct IntegratingArray {
    pub integrator: u32,
    pub sensing: u32,
    pub refresh: u32,
}

pub const INTCAP: IntegratingArray = IntegratingArray { integrator: 8, sensing: 2, refresh: 2 };

pub const UNIT: i64 = 3000;
pub const ROWS: usize = 8;
pub const COLS: usize = 12;

pub const PORTS: [&str; 27] = [
    "S1P", "S1N", "X4P", "X4N", "R1P", "R1N", "L1P", "L1N", "L2P", "L2N", "S2P", "S2N", "I2P", "I2N", "R2P", "R2N", "L3P", "L3N",
    "CM1", "CM2", "RT1", "RT2", "RB1P", "RB1N", "RB2P", "RB2N", "VSS",
];

/// Top nets that reach the row gap on the side of the array's centre. The
/// summing nodes and the CMFB control nodes go there, and the switched right
/// plates away from it.
const INNER: [&str; 6] = ["S1P", "S1N", "S2P", "S2N", "CM1", "CM2"];
const OUTER: [&str; 8] = ["R1P", "R1N", "R2P", "R2N", "RB1P", "RB1N", "RB2P", "RB2N"];

/// Sites, top row first. Each pair of rows about the centre holds one part
/// of the block as point images: the first integrator's P half in the
/// middle pair, its N half next, then the second integrator's halves with
/// the CMFB capacitors of one OTA at the row's end. A row reaches only the
/// two gaps beside it, so the CMFB capacitors sit in blocks of columns
/// beyond those of the integrator. In the first integrator's rows C_I takes
/// the ends and the middle, so that each input unit has as many neighbours
/// on its own top net as C_I has neighbours on its summing node and the
/// joined right plate, and the fringe between neighbours cancels in the
/// coefficient.
pub const PATTERN: [&str; ROWS] = [
    "cs2n cr2n cr2p cs2p ci2n cu2n ci2n cu2n ci2n cu2n ci2n cu2n",
    "cs1n cr1n cr1p cs1p ci2p cu2p ci2p cu2p ci2p cu2p ci2p cu2p",
    "ci1n cu1n cd1n cu1n cd1n ci1n ci1n cd1n cu1n cd1n cu1n ci1n",
    "ci1p cu1p cd1p cu1p cd1p ci1p ci1p cd1p cu1p cd1p cu1p ci1p",
    "ci1p cu1p cd1p cu1p cd1p ci1p ci1p cd1p cu1p cd1p cu1p ci1p",
    "ci1n cu1n cd1n cu1n cd1n ci1n ci1n cd1n cu1n cd1n cu1n ci1n",
    "cu2p ci2p cu2p ci2p cu2p ci2p cu2p ci2p cs1p cr1p cr1n cs1n",
    "cu2n ci2n cu2n ci2n cu2n ci2n cu2n ci2n cs2p cr2p cr2n cs2n",
];

impl IntegratingArray {
    /// Groups with their unit counts and plates, top plate first.
    pub fn groups(&self) -> Vec<Group> {
        let integrator = self.integrator as i64;
        let sensing = self.sensing as i64;
        let refresh = self.refresh as i64;
        let mut groups = Vec::new();
        for half in ["P", "N"] {
            let h = half.to_lowercase();
            groups.push(Group::new(&format!("ci1{h}"), integrator, &format!("S1{half}"), &format!("X4{half}")));
            groups.push(Group::new(&format!("cu1{h}"), integrator, &format!("R1{half}"), &format!("L1{half}")));
            groups.push(Group::new(&format!("cd1{h}"), integrator, &format!("R1{half}"), &format!("L2{half}")));
            groups.push(Group::new(&format!("ci2{h}"), integrator, &format!("S2{half}"), &format!("I2{half}")));
            groups.push(Group::new(&format!("cu2{h}"), integrator, &format!("R2{half}"), &format!("L3{half}")));
        }
        for (ota, output) in [("1", "X4"), ("2", "I2")] {
            for half in ["P", "N"] {
                let h = half.to_lowercase();
                groups.push(Group::new(&format!("cs{ota}{h}"), sensing, &format!("CM{ota}"), &format!("{output}{half}")));
                groups.push(Group::new(&format!("cr{ota}{h}"), refresh, &format!("RB{ota}{half}"), &format!("RT{ota}")));
            }
        }
        groups
    }

    pub fn array(&self) -> MimArray {
        let names = |nets: &[&str]| nets.iter().map(|net| net.to_string()).collect();
        MimArray {
            name: "intcap".to_string(),
            unit_width: UNIT,
            unit_length: UNIT,
            rows: ROWS,
            cols: COLS,
            groups: self.groups(),
            pinned: Vec::new(),
            routing: TopRouting::Channels { inner: names(&INNER), outer: names(&OUTER) },
            ground: "VSS".to_string(),
            ports: names(&PORTS),
        }
    }

    pub fn pattern(&self) -> Result<Pattern, Error> {
        let groups = self.groups();
        let names: Vec<&str> = groups.iter().map(|group| group.name.as_str()).collect();
        Pattern::from_rows(&names, &PATTERN)
    }
}

impl Primitive for IntegratingArray {
    fn name(&self) -> String {
        "intcap".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        self.array().ports()
    }

    fn build(&self) -> Result<Cell, Error> {
        let array = self.array();
        array.draw_with(self.pattern()?)?.finish()
    }
}
