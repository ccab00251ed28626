use std::collections::HashMap;
use std::path::Path;

use crate::command::{deck_nets, fail, greatest, least, open, plain, write, Inputs};
pub use crate::command::{Error, Result};
use crate::netlist::{self, Subcircuit};
use crate::ngspice::{self, Deck};
use backstage::kcap::{HALF_BANK, HALVES, UNIT};

/// The cell that the bench clocks, as the extracted netlist names it.
pub const CELL: &str = "kcap";

/// The reference inputs of C_X and the summing node that each one feeds.
pub const REFERENCES: [(&str, &str); 2] = [("XP", "SUMP"), ("XN", "SUMN")];

/// The summing nodes, P first. A charge into SUMP counts positive and one
/// into SUMN negative, as the front quantizer compares the two.
pub const SUMMING: [&str; 2] = ["SUMP", "SUMN"];

pub const VCM: f64 = 0.9;
pub const VIN: f64 = 0.25;
pub const CODES: u32 = 1 << HALF_BANK.trim.len();

/// Every level is read in its own single cycle. The ideal switches of the
/// bench reset node A and every bottom plate in each PH2, so no charge
/// carries over from the cycle before, and two or four cycles per level gave
/// the same figures to 1e-8 at up to four times the run time.
pub const CYCLES_PER_LEVEL: usize = 1;

/// Largest difference between the simulated and the netlist's node-A
/// parasitic. A mismatch sample moves the 110 units of node A by about 0.3 fF
/// rms, so this is five sigma.
pub const P_TOLERANCE_FF: f64 = 1.5;

const PERIOD_NS: f64 = 50.0;
const GAP_NS: f64 = 1.0;
const EDGE_NS: f64 = 0.1;
const RAMP_NS: f64 = 4.0;

// Times within a cycle. PH2 closes the reset of node A and returns the bottom
// plates to VCM at the start of the cycle, and opens at 24 ns. PH1 starts after
// a gap and ends a gap before the next cycle.
const PH2_OPEN_NS: f64 = 24.0;
const PH1_START_NS: f64 = PH2_OPEN_NS + EDGE_NS + GAP_NS;
const PH1_END_NS: f64 = PERIOD_NS - GAP_NS;
const PH1_BEFORE_NS: f64 = 24.6;
const PH1_AFTER_NS: f64 = PH1_END_NS - 0.5;

// Node A is stepped within PH2, with the reset closed.
const STEP_UP_NS: f64 = 4.0;
const STEP_DOWN_NS: f64 = 16.0;
const STEP_BEFORE_NS: f64 = 2.0;
const STEP_AFTER_NS: f64 = 14.0;

// the phases keep their gaps, and every reading falls in a quiet stretch
const _: () = {
    assert!(CYCLES_PER_LEVEL >= 1);
    assert!(PH1_START_NS - (PH2_OPEN_NS + EDGE_NS) >= GAP_NS);
    assert!(PERIOD_NS - PH1_END_NS >= GAP_NS);
    assert!(PH2_OPEN_NS + EDGE_NS < PH1_BEFORE_NS && PH1_BEFORE_NS < PH1_START_NS);
    assert!(PH1_START_NS + RAMP_NS < PH1_AFTER_NS && PH1_AFTER_NS < PH1_END_NS);
    assert!(EDGE_NS < STEP_BEFORE_NS && STEP_BEFORE_NS < STEP_UP_NS);
    assert!(STEP_UP_NS + RAMP_NS < STEP_AFTER_NS && STEP_AFTER_NS < STEP_DOWN_NS);
    assert!(STEP_DOWN_NS + RAMP_NS < PH2_OPEN_NS);
};

#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub k_code0: f64,
    pub k_code15: f64,
    pub step_max: f64,
    pub step_min: f64,
}

/// The window over the halves' K curves: the greatest K at the first code,
/// the least at the last, and the greatest and least signed step between
/// adjacent codes.
pub fn window(curves: &[Vec<f64>]) -> Result<Window> {
    if curves.iter().any(|curve| curve.len() < 2) {
        return fail("a K curve with fewer than two codes".to_string());
    }
    let steps: Vec<f64> = curves.iter().flat_map(|curve| curve.windows(2).map(|pair| pair[1] - pair[0])).collect();
    Ok(Window {
        k_code0: greatest(curves.iter().map(|curve| curve[0]))?,
        k_code15: least(curves.iter().map(|curve| curve[curve.len() - 1]))?,
        step_max: greatest(steps.iter().copied())?,
        step_min: least(steps.iter().copied())?,
    })
}

/// The bottom-plate groups of a half-bank that the bench moves, the always
/// enabled m0 first and then the trim bits.
pub const GROUPS: [&str; 5] = ["b", "t0", "t1", "t2", "t3"];

/// What one level moves: a reference input, or one bottom-plate group of a
/// half-bank. The network is linear and the ideal switches leave no memory,
/// so the charge of a code is the sum of the charges of its groups.
#[derive(Clone, Debug, PartialEq)]
pub enum Drive {
    Reference(usize),
    Group(usize, usize),
}

/// One input level, held for CYCLES_PER_LEVEL cycles from its first.
#[derive(Clone, Debug, PartialEq)]
pub struct Level {
    pub drive: Drive,
    pub volts: f64,
    pub first: usize,
}

impl Level {
    fn cycles(&self) -> std::ops::Range<usize> {
        self.first..self.first + CYCLES_PER_LEVEL
    }

    fn last(&self) -> usize {
        self.first + CYCLES_PER_LEVEL - 1
    }

    pub fn measure(&self) -> String {
        let sign = if self.volts > 0.0 { "up" } else { "down" };
        match self.drive {
            Drive::Reference(index) => format!("ref_{}_{sign}", REFERENCES[index].0.to_ascii_lowercase()),
            Drive::Group(index, group) => format!("{}_{}_{sign}", half_name(index), GROUPS[group]),
        }
    }
}

/// The cycles of one transient. Each half's node A is stepped in a cycle of
/// its own, then come both references and every group of every half, each at
/// +VIN and then -VIN. No two drives share a cycle, because a moving node A
/// or input couples into the other summing node too.
#[derive(Clone, Debug, PartialEq)]
pub struct Schedule {
    pub steps: Vec<usize>,
    pub levels: Vec<Level>,
    pub cycles: usize,
}

pub fn schedule() -> Schedule {
    let steps: Vec<usize> = (0..HALVES.len()).collect();
    let mut drives: Vec<Drive> = (0..REFERENCES.len()).map(Drive::Reference).collect();
    for half in 0..HALVES.len() {
        drives.extend((0..GROUPS.len()).map(|group| Drive::Group(half, group)));
    }
    let mut cycle = steps.len();
    let mut levels = Vec::new();
    for drive in drives {
        for volts in [VIN, -VIN] {
            levels.push(Level { drive: drive.clone(), volts, first: cycle });
            cycle += CYCLES_PER_LEVEL;
        }
    }
    Schedule { steps, levels, cycles: cycle }
}

pub fn half_name(index: usize) -> String {
    HALVES[index].0.to_ascii_lowercase()
}

/// The reference whose C_X feeds the summing node of a half, against whose
/// charge that half's K is taken.
pub fn reference_of(half: usize) -> usize {
    let summing = HALVES[half].1;
    REFERENCES.iter().position(|(_, node)| *node == summing).expect("every half feeds a summing node of C_X")
}

fn at(cycle: usize, within_ns: f64) -> f64 {
    cycle as f64 * PERIOD_NS + within_ns
}

fn pwl(points: &[(f64, f64)]) -> String {
    let points: Vec<(f64, String)> = points.iter().map(|(time, volts)| (*time, format!("{volts:.6}"))).collect();
    ngspice::pwl(&points)
}

/// A bottom plate at VCM that moves by the given volts in PH1 of the cycles
/// and returns with the next PH2. Every cycle has only six corners, since
/// ngspice restarts with short steps at each: the plate returns on the edge of
/// PH2, and it rises on a slow ramp after which the steps stay long.
fn plate(pulses: &[(usize, f64)]) -> String {
    let mut points = vec![(0.0, VCM)];
    for &(cycle, volts) in pulses {
        points.push((at(cycle, PH1_START_NS), VCM));
        points.push((at(cycle, PH1_START_NS + RAMP_NS), VCM + volts));
        points.push((at(cycle + 1, 0.0), VCM + volts));
        points.push((at(cycle + 1, EDGE_NS), VCM));
    }
    pwl(&points)
}

/// The reset level of node A, stepped by VIN within PH2 of one cycle.
fn reset(cycle: usize) -> String {
    pwl(&[
        (0.0, VCM),
        (at(cycle, STEP_UP_NS), VCM),
        (at(cycle, STEP_UP_NS + RAMP_NS), VCM + VIN),
        (at(cycle, STEP_DOWN_NS), VCM + VIN),
        (at(cycle, STEP_DOWN_NS + RAMP_NS), VCM),
    ])
}

fn net(name: &str) -> String {
    name.to_ascii_lowercase()
}

fn pulses(plan: &Schedule, drive: &Drive) -> Vec<(usize, f64)> {
    plan.levels
        .iter()
        .filter(|level| level.drive == *drive)
        .flat_map(|level| level.cycles().map(move |cycle| (cycle, level.volts)))
        .collect()
}

/// The ngspice deck of the bench, around the ports that the netlist gives.
pub fn deck(header: &Path, netlist: &Path, ports: &[String]) -> Result<String> {
    let given = deck_nets(CELL, ports, &backstage::kcap::kcap_ports())?;

    let plan = schedule();
    let mut deck = Deck::new("kwindow: clocked K bank split");
    deck.include(header);
    deck.include(netlist);
    deck.blank();
    deck.line(format!("xbank {} {CELL}", given.join(" ")));
    deck.blank();

    // fixed nets
    deck.line(format!("vvcm vcm 0 {VCM}"));
    deck.line("vvss vss 0 0");
    deck.line(format!(
        "vreset reset 0 pulse(1 1e-12 {PH2_OPEN_NS}n {EDGE_NS}n {EDGE_NS}n {}n {PERIOD_NS}n)",
        PERIOD_NS - PH2_OPEN_NS - EDGE_NS
    ));
    // unit capacitance in fF, as the kit's model computes it
    let side = format!("({}+sw_cap_mim_dw*1e6)", UNIT as f64 / 1000.0);
    deck.line(format!("vunit unit 0 {{sw_cap_mim_ca*1e15*{side}*{side}}}"));
    deck.blank();

    // The charge is integrated in the circuit, with the same method as the
    // capacitors. A .meas integ of the source current read 1 % low on a test
    // deck.
    let mut integrated = Vec::new();
    for summing in SUMMING {
        deck.line(format!("v{0} {0} 0 {VCM}", net(summing)));
        integrated.push(net(summing));
    }

    // reference inputs
    for (index, (input, _)) in REFERENCES.iter().enumerate() {
        deck.line(format!("v{0} {0} 0 {1}", net(input), plate(&pulses(&plan, &Drive::Reference(index)))));
    }

    // Half-banks: bottom plates, reset switch and reset level. The switch is a
    // conductance of 1 S in PH2 and 1 pS in PH1, which ngspice steps through
    // in fewer points than a threshold switch.
    for (index, (half, _)) in HALVES.iter().enumerate() {
        let name = net(half);
        for (group, port) in GROUPS.iter().enumerate() {
            deck.line(format!("v{name}_{port} {name}_{port} 0 {}", plate(&pulses(&plan, &Drive::Group(index, group)))));
        }
        deck.line(format!("b{name} {name}_a {name}_r i=(v({name}_a)-v({name}_r))*v(reset)"));
        deck.line(format!("v{name}_r {name}_r 0 {}", reset(plan.steps[index])));
        integrated.push(format!("{name}_r"));
        deck.blank();
    }

    // charge integrators, 1 V for each fC
    for source in &integrated {
        deck.line(format!("fq_{source} 0 q_{source} v{source} 1"));
        deck.line(format!("cq_{source} q_{source} 0 1f"));
        deck.line(format!("rq_{source} q_{source} 0 1e15"));
    }
    deck.blank();

    // measures
    deck.line(".meas tran c_unit_ff find v(unit) at=1n");
    for (index, &cycle) in plan.steps.iter().enumerate() {
        let name = half_name(index);
        deck.line(format!(".meas tran ca_{name}_a find v(q_{name}_r) at={:.4}n", at(cycle, STEP_BEFORE_NS)));
        deck.line(format!(".meas tran ca_{name}_b find v(q_{name}_r) at={:.4}n", at(cycle, STEP_AFTER_NS)));
    }
    for level in &plan.levels {
        for summing in SUMMING {
            let node = net(summing);
            let name = format!("{}_{node}", level.measure());
            deck.line(format!(".meas tran {name}_a find v(q_{node}) at={:.4}n", at(level.last(), PH1_BEFORE_NS)));
            deck.line(format!(".meas tran {name}_b find v(q_{node}) at={:.4}n", at(level.last(), PH1_AFTER_NS)));
        }
    }
    deck.blank();

    // KLU takes a third of the default solver's time on the extracted arrays.
    // Gear integration keeps the integrated charge exact to the printed
    // digits, where the trapezoidal rule left 2e-5 of a node-A step.
    let analysis = format!(".tran 1n {}n 0 10n", plan.cycles as f64 * PERIOD_NS);
    Ok(deck.text(&["klu", "method=gear"], &analysis))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Half {
    pub name: String,
    pub k: Vec<f64>,
    pub p_units: f64,
    pub p_ff: f64,
    pub p_netlist_ff: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub window: Window,
    pub c_unit_ff: f64,
    pub halves: Vec<Half>,
}

/// Charge in fC between the two readings of a measure.
fn charge(values: &HashMap<String, f64>, name: &str) -> Result<f64> {
    Ok(ngspice::value(values, &format!("{name}_b"))? - ngspice::value(values, &format!("{name}_a"))?)
}

/// Charge of a level's last PH1 into SUMP less that into SUMN.
fn differential(values: &HashMap<String, f64>, level: &Level) -> Result<f64> {
    let [p, n] = SUMMING.map(|summing| format!("{}_{}", level.measure(), net(summing)));
    Ok(charge(values, &p)? - charge(values, &n)?)
}

/// Half the difference of the differential charges at +VIN and -VIN.
fn swing(values: &HashMap<String, f64>, drive: Drive) -> Result<f64> {
    let up = Level { drive, volts: VIN, first: 0 };
    let down = Level { volts: -VIN, ..up.clone() };
    Ok((differential(values, &up)? - differential(values, &down)?) / 2.0)
}

/// The figures from the measures that ngspice printed and the netlist's
/// capacitors. K is signed: the charge of a half over that of the C_X branch
/// into the same summing node, both counted as the front quantizer sees them,
/// so that a K branch wired to the wrong summing node reads negative.
pub fn figures(values: &HashMap<String, f64>, cell: &Subcircuit) -> Result<Figures> {
    let c_unit_ff = ngspice::value(values, "c_unit_ff")?;
    if c_unit_ff <= 0.0 {
        return fail(format!("the unit capacitance is {c_unit_ff} fF"));
    }

    let mut references = Vec::new();
    for (index, (input, _)) in REFERENCES.iter().enumerate() {
        let reference = swing(values, Drive::Reference(index))?;
        if reference == 0.0 {
            return fail(format!("{input} delivers no charge to the summing nodes"));
        }
        references.push(reference);
    }

    let mut halves = Vec::new();
    for (index, (half, _)) in HALVES.iter().enumerate() {
        let name = half_name(index);
        let groups = (0..GROUPS.len()).map(|group| swing(values, Drive::Group(index, group))).collect::<Result<Vec<f64>>>()?;
        let reference = references[reference_of(index)];
        let k: Vec<f64> = (0..CODES)
            .map(|code| {
                let bits: f64 = (0..HALF_BANK.trim.len()).filter(|bit| code >> bit & 1 == 1).map(|bit| groups[bit + 1]).sum();
                (groups[0] + bits) / reference
            })
            .collect();

        // the reset source delivers the charge of a step, so it reads negative
        let node_a_ff = -charge(values, &format!("ca_{name}"))? / VIN;
        if node_a_ff <= 0.0 {
            return fail(format!("node A of {name} reads {node_a_ff} fF"));
        }
        let p_units = node_a_ff / c_unit_ff - HALF_BANK.node_a_units() as f64;
        halves.push(Half {
            name,
            k,
            p_units,
            p_ff: p_units * c_unit_ff,
            p_netlist_ff: netlist::coupling(cell, &format!("{half}_A")).map_err(|error| Error::Cell(error.to_string()))? * 1e15,
        });
    }
    let curves: Vec<Vec<f64>> = halves.iter().map(|half| half.k.clone()).collect();
    Ok(Figures { window: window(&curves)?, c_unit_ff, halves })
}

/// The figures as signoff reads them, by name.
pub fn report(figures: &Figures) -> Vec<(String, f64)> {
    let window = &figures.window;
    let mut lines = vec![
        ("k_code0".to_string(), window.k_code0),
        ("k_code15".to_string(), window.k_code15),
        ("step_max".to_string(), window.step_max),
        ("step_min".to_string(), window.step_min),
        ("c_unit_ff".to_string(), figures.c_unit_ff),
    ];
    for half in &figures.halves {
        lines.push((format!("p_units_{}", half.name), half.p_units));
        lines.push((format!("p_ff_{}", half.name), half.p_ff));
        lines.push((format!("p_netlist_ff_{}", half.name), half.p_netlist_ff));
    }
    lines
}

/// The simulated and the netlist's node-A parasitic must agree.
pub fn agreement(figures: &Figures) -> Result<()> {
    let apart: Vec<String> = figures
        .halves
        .iter()
        .filter(|half| (half.p_ff - half.p_netlist_ff).abs() > P_TOLERANCE_FF)
        .map(|half| format!("{} simulated {:.3} fF, netlist {:.3} fF", half.name, half.p_ff, half.p_netlist_ff))
        .collect();
    if apart.is_empty() {
        Ok(())
    } else {
        fail(format!("node-A parasitics disagree by more than {P_TOLERANCE_FF} fF: {}", apart.join("; ")))
    }
}

/// The whole bench: read the netlist, write the deck in the folder, run it
/// and work out the figures.
pub fn run(header: &Path, netlist: &Path, folder: &Path) -> Result<Figures> {
    let Inputs { header, netlist, folder, cell } = open(header, netlist, folder, CELL)?;

    let path = folder.join("kwindow.sp");
    ngspice::write(&path, &deck(&header, &netlist, &cell.ports)?)?;
    let output = ngspice::run(&path, &folder.join("kwindow.log"))?;
    let figures = figures(&ngspice::printed(&output)?, &cell)?;

    // K of every code, for the record
    let mut table = String::from("half,code,k\n");
    for half in &figures.halves {
        for (code, k) in half.k.iter().enumerate() {
            table.push_str(&format!("{},{code},{}\n", half.name, plain(*k)));
        }
    }
    write(folder.join("kwindow.csv"), table)?;
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn window_picks_worst_half_in_both_orders() {
        let low = vec![0.019, 0.020, 0.0215];
        let high = vec![0.0195, 0.0203, 0.0210];
        for curves in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let found = window(&curves).unwrap();
            assert_eq!(found.k_code0, 0.0195);
            assert_eq!(found.k_code15, 0.0210);
            assert!((found.step_max - 0.0015).abs() < 1e-12);
            assert!((found.step_min - 0.0007).abs() < 1e-12);
        }
    }

    #[test]
    fn window_keeps_the_sign_of_a_falling_step() {
        let found = window(&[vec![0.020, 0.019, 0.021]]).unwrap();
        assert!((found.step_min + 0.001).abs() < 1e-12);
        assert!((found.step_max - 0.002).abs() < 1e-12);
    }

    #[test]
    fn window_of_a_reversed_curve_is_negative() {
        let found = window(&[vec![-0.0196, -0.0206, -0.0216]]).unwrap();
        assert_eq!(found.k_code0, -0.0196);
        assert_eq!(found.k_code15, -0.0216);
        assert!((found.step_max + 0.001).abs() < 1e-12);
    }

    #[test]
    fn window_rejects_nan_and_short_curves() {
        assert!(window(&[vec![0.02, f64::NAN, 0.03]]).is_err());
        assert!(window(&[vec![0.02]]).is_err());
        assert!(window(&[]).is_err());
    }

    #[test]
    fn schedule_has_every_level_once() {
        let plan = schedule();
        assert_eq!(plan.levels.len(), 2 * (REFERENCES.len() + HALVES.len() * GROUPS.len()));
        let mut names: Vec<String> = plan.levels.iter().map(Level::measure).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), plan.levels.len());
        let cycles: usize = plan.levels.iter().map(|level| level.cycles().len()).sum();
        assert_eq!(plan.steps.len() + cycles, plan.cycles);
    }

    #[test]
    fn each_half_takes_the_reference_into_its_summing_node() {
        for (half, (_, summing)) in HALVES.iter().enumerate() {
            assert_eq!(REFERENCES[reference_of(half)].1, *summing);
        }
    }

    fn halves(apart_ff: f64) -> Figures {
        let half = |name: &str| Half {
            name: name.to_string(),
            k: vec![0.02, 0.021],
            p_units: 1.0,
            p_ff: 20.0,
            p_netlist_ff: 20.0 + apart_ff,
        };
        Figures {
            window: window(&[vec![0.02, 0.021]]).unwrap(),
            c_unit_ff: 20.0,
            halves: vec![half("x4p"), Half { p_netlist_ff: 20.0, ..half("x4n") }],
        }
    }

    #[test]
    fn parasitics_agree_within_the_tolerance() {
        assert!(agreement(&halves(1.49)).is_ok());
        assert!(agreement(&halves(-1.49)).is_ok());
        assert!(agreement(&halves(1.51)).is_err());
        assert!(agreement(&halves(-1.51)).is_err());
        let error = agreement(&halves(2.0)).unwrap_err().to_string();
        assert!(error.contains("x4p") && !error.contains("x4n"), "{error}");
        assert!(agreement(&halves(-2.0)).is_err());
    }

    #[test]
    fn plain_numbers() {
        assert_eq!(plain(0.0196123456), "0.01961235");
        assert_eq!(plain(0.00098), "0.0009800000");
        assert_eq!(plain(19.845), "19.84500");
        assert_eq!(plain(-0.0196123456), "-0.01961235");
    }
}
