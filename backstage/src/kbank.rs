use crate::kcap::{HalfBank, Kcap, Reference, HALVES, KCAP};
use crate::route::Row;
use binrez::cell::Direction;

/// The ports of the K bank. The phases and the trim lines come in both
/// polarities from the stage's clock and trim buffers.
pub const PORTS: [(&str, Direction); 23] = [
    ("SUMP", Direction::Output),
    ("SUMN", Direction::Output),
    ("XP", Direction::Input),
    ("XN", Direction::Input),
    ("X4P", Direction::Input),
    ("X4N", Direction::Input),
    ("I2P", Direction::Input),
    ("I2N", Direction::Input),
    ("VCM", Direction::Input),
    ("VDD", Direction::Inout),
    ("VSS", Direction::Inout),
    ("PH1", Direction::Input),
    ("PH1B", Direction::Input),
    ("PH2", Direction::Input),
    ("PH2E", Direction::Input),
    ("TRIM0", Direction::Input),
    ("TRIM1", Direction::Input),
    ("TRIM2", Direction::Input),
    ("TRIM3", Direction::Input),
    ("TRIMB0", Direction::Input),
    ("TRIMB1", Direction::Input),
    ("TRIMB2", Direction::Input),
    ("TRIMB3", Direction::Input),
];

/// The switches of one half-bank and of C_X, each an nfet row, or an nfet
/// and a pfet row as a transmission gate. Every row has L = 0.15 um.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Switches {
    /// input to the bottom plates of m0 (net B) in PH1
    pub input_nfet: Row,
    pub input_pfet: Row,
    /// B to VCM in PH2
    pub plate_reset: Row,
    /// B to a trim group's plates while its TRIM bit is high
    pub select_nfet: Row,
    pub select_pfet: Row,
    /// a trim group's plates to VCM while its TRIM bit is low
    pub idle: Row,
    /// node A to VSS in PH2E
    pub node_reset: Row,
    /// the far plate of C_B (net F) to the summing node in PH1
    pub far_nfet: Row,
    pub far_pfet: Row,
    /// F to VCM in PH2
    pub far_reset: Row,
    /// XP or XN to the bottom plates of C_X in PH1
    pub reference_nfet: Row,
    pub reference_pfet: Row,
    /// the bottom plates of C_X to VCM in PH2
    pub reference_reset: Row,
}

const FINGER: i64 = 2000;
const LENGTH: i64 = 150;

pub const SWITCHES: Switches = Switches {
    input_nfet: Row::new(FINGER, LENGTH, 4),
    input_pfet: Row::new(FINGER, LENGTH, 8),
    plate_reset: Row::new(FINGER, LENGTH, 8),
    select_nfet: Row::new(FINGER, LENGTH, 2),
    select_pfet: Row::new(FINGER, LENGTH, 4),
    idle: Row::new(FINGER, LENGTH, 1),
    node_reset: Row::new(FINGER, LENGTH, 1),
    far_nfet: Row::new(FINGER, LENGTH, 1),
    far_pfet: Row::new(FINGER, LENGTH, 2),
    far_reset: Row::new(FINGER, LENGTH, 1),
    reference_nfet: Row::new(FINGER, LENGTH, 4),
    reference_pfet: Row::new(FINGER, LENGTH, 8),
    reference_reset: Row::new(FINGER, LENGTH, 8),
};

/// The K bank: the capacitor arrays of kcap with their switches.
#[derive(Clone, Debug, PartialEq)]
pub struct Kbank {
    pub arrays: Kcap,
    pub switches: Switches,
}

pub const KBANK: Kbank = Kbank { arrays: KCAP, switches: SWITCHES };

/// Trim codes of the four-bit bank.
pub const CODES: u32 = 16;

impl Kbank {
    pub fn half_bank(&self) -> &HalfBank {
        &self.arrays.bank
    }

    pub fn reference(&self) -> &Reference {
        &self.arrays.reference
    }

    /// The nominal code-to-K map for a node-A parasitic of p units: the
    /// signed K of each code, positive for the cross-coupled branch.
    pub fn nominal(&self, p: f64) -> Vec<f64> {
        (0..CODES).map(|code| self.half_bank().k(code, p, self.reference())).collect()
    }

    /// The input that each half-bank reads and the summing node it feeds.
    pub fn halves(&self) -> [(&'static str, &'static str); 4] {
        HALVES
    }
}
