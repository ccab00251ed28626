use std::collections::HashMap;
use std::fs;
use std::path::Path;

use backstage::kbank::{CODES, KBANK, PORTS};
use bench::command::{deck_nets, fail, greatest, least, open, plain, write, Inputs};
pub use bench::command::{Error, Result};
use bench::ngspice::{self, Deck};

pub mod reduce;

use reduce::reduce;

/// The cell that the bench clocks, as the extracted netlist names it.
pub const CELL: &str = "kbank";

/// The summing nodes, P first. A charge into SUMP counts positive and one
/// into SUMN negative, as the front quantizer compares the two.
pub const SUMMING: [&str; 2] = ["SUMP", "SUMN"];

/// The inputs of C_X and of the half-banks, each with the sign of its swing
/// about VCM. The P side moves by +v and the N side by -v.
pub const REFERENCE_INPUTS: [(&str, f64); 2] = [("XP", 1.0), ("XN", -1.0)];
pub const CODE_INPUTS: [(&str, f64); 4] = [("X4P", 1.0), ("X4N", -1.0), ("I2P", 1.0), ("I2N", -1.0)];

pub const VCM: f64 = 0.9;
pub const VIN: f64 = 0.25;

/// Cycles of each level. The first takes the new input and code, and the
/// charge is read in the last.
pub const CYCLES_PER_LEVEL: usize = 4;

/// Digits after the point of each level's charge, which ngspice takes as
/// the difference of two readings of the running integral and prints.
const CHARGE_DIGITS: usize = 12;

const PERIOD_NS: f64 = 50.0;
const EDGE_NS: f64 = 0.2;

/// A clock phase, high from its start to its end within each cycle. Each
/// edge ends at the time it names, so a phase that starts at 0 rises at the
/// end of the cycle before and is already high when the transient begins,
/// which makes the operating point the reset state. An inverted phase is low
/// from its start to its end.
struct Phase {
    port: &'static str,
    start_ns: f64,
    end_ns: f64,
    inverted: bool,
}

const PHASES: [Phase; 4] = [
    Phase { port: "PH2", start_ns: 0.0, end_ns: 24.0, inverted: false },
    Phase { port: "PH2E", start_ns: 0.0, end_ns: 23.0, inverted: false },
    Phase { port: "PH1", start_ns: 25.0, end_ns: 49.0, inverted: false },
    Phase { port: "PH1B", start_ns: 25.0, end_ns: 49.0, inverted: true },
];

// Inputs and trim lines change early in PH2, while every bottom plate rests
// at VCM. The charge is read over PH1, after PH2 has opened.
const CHANGE_START_NS: f64 = 1.0;
const CHANGE_END_NS: f64 = 3.0;
const READ_BEFORE_NS: f64 = 24.6;
const READ_AFTER_NS: f64 = 48.5;

// the readings bracket PH1 and fall where no clock moves
const _: () = {
    assert!(CYCLES_PER_LEVEL >= 2);
    assert!(PHASES[0].start_ns < CHANGE_START_NS && CHANGE_END_NS < PHASES[1].end_ns - EDGE_NS);
    assert!(PHASES[0].end_ns < READ_BEFORE_NS && READ_BEFORE_NS < PHASES[2].start_ns - EDGE_NS);
    assert!(PHASES[2].start_ns < READ_AFTER_NS && READ_AFTER_NS < PHASES[2].end_ns - EDGE_NS);
    assert!(PHASES[2].end_ns < PERIOD_NS - EDGE_NS);
};

/// What a level drives: the reference inputs, or the half-banks' inputs at
/// a trim code.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Drive {
    Reference,
    Code(u32),
}

/// One input level, held for CYCLES_PER_LEVEL cycles from its first.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Level {
    pub drive: Drive,
    pub volts: f64,
    pub first: usize,
}

impl Level {
    pub fn last(&self) -> usize {
        self.first + CYCLES_PER_LEVEL - 1
    }

    /// The name of the charge into a summing node over the last PH1, which
    /// ngspice works out from the readings NAME_a and NAME_b.
    pub fn measure(&self, summing: &str) -> String {
        let sign = if self.volts > 0.0 { "up" } else { "down" };
        let drive = match self.drive {
            Drive::Reference => "ref".to_string(),
            Drive::Code(code) => format!("code{code}"),
        };
        format!("{drive}_{sign}_{}", summing.to_ascii_lowercase())
    }

    /// The level of an input with the given sign, or VCM where the level
    /// drives other inputs.
    fn input(&self, reference: bool, sign: f64) -> f64 {
        match (self.drive, reference) {
            (Drive::Reference, true) | (Drive::Code(_), false) => VCM + sign * self.volts,
            _ => VCM,
        }
    }

    fn trim(&self, bit: usize) -> bool {
        matches!(self.drive, Drive::Code(code) if code >> bit & 1 == 1)
    }
}

/// The reference and then every code, each at +VIN and then -VIN.
pub fn schedule() -> Vec<Level> {
    let drives = std::iter::once(Drive::Reference).chain((0..CODES).map(Drive::Code));
    let mut levels = Vec::new();
    for drive in drives {
        for volts in [VIN, -VIN] {
            levels.push(Level { drive, volts, first: levels.len() * CYCLES_PER_LEVEL });
        }
    }
    levels
}

fn at(cycle: usize, within_ns: f64) -> f64 {
    cycle as f64 * PERIOD_NS + within_ns
}

/// A source that holds each level's value and moves to the next early in
/// the level's first cycle.
fn held(levels: &[Level], value: impl Fn(&Level) -> String) -> String {
    let mut points = vec![(0.0, value(&levels[0]))];
    for level in &levels[1..] {
        let before = points[points.len() - 1].1.clone();
        let after = value(level);
        if after != before {
            points.push((at(level.first, CHANGE_START_NS), before));
            points.push((at(level.first, CHANGE_END_NS), after));
        }
    }
    ngspice::pwl(&points)
}

fn pulse(phase: &Phase) -> String {
    let (mut low, mut high) = ("0", "{vdd}");
    if phase.inverted {
        (low, high) = (high, low);
    }
    let rise = phase.start_ns - EDGE_NS;
    let fall = phase.end_ns - EDGE_NS;
    let (first, second, delay, width) =
        if rise < 0.0 { (high, low, fall, PERIOD_NS + rise - phase.end_ns) } else { (low, high, rise, fall - phase.start_ns) };
    format!("pulse({first} {second} {delay:.1}n {EDGE_NS}n {EDGE_NS}n {width:.1}n {PERIOD_NS}n)")
}

fn net(name: &str) -> String {
    name.to_ascii_lowercase()
}

/// The ports that the deck holds with ideal sources, which is every port.
/// The summing nodes count among them although the deck integrates their
/// current, because a device wholly on them and the other held ports sees
/// no voltage move and passes only its junction leakage, some fA against
/// the fC that a level reads.
pub fn held_ports() -> Vec<String> {
    let mut ports: Vec<String> = ["VDD", "VSS", "VCM"].map(String::from).to_vec();
    ports.extend(SUMMING.map(String::from));
    ports.extend(PHASES.iter().map(|phase| phase.port.to_string()));
    ports.extend(REFERENCE_INPUTS.iter().chain(&CODE_INPUTS).map(|(input, _)| input.to_string()));
    for bit in 0..KBANK.half_bank().trim.len() {
        ports.extend([format!("TRIM{bit}"), format!("TRIMB{bit}")]);
    }
    ports
}

/// The ngspice deck of the bench, around the ports that the netlist gives
/// the cell.
pub fn deck(header: &Path, netlist: &Path, cell: &str, ports: &[String]) -> Result<String> {
    let wanted: Vec<&str> = PORTS.iter().map(|(port, _)| *port).collect();
    let nets = deck_nets(cell, ports, &wanted)?;

    let levels = schedule();
    let mut deck = Deck::new(&format!("trim: K of every trim code of {cell}"));
    deck.include(header);
    deck.include(netlist);
    deck.blank();
    deck.line(format!("xbank {} {cell}", nets.join(" ")));
    deck.blank();

    // supplies and clocks
    deck.line("vvdd vdd 0 {vdd}");
    deck.line("vvss vss 0 0");
    deck.line(format!("vvcm vcm 0 {VCM}"));
    for phase in &PHASES {
        deck.line(format!("v{0} {0} 0 {1}", net(phase.port), pulse(phase)));
    }
    deck.blank();

    // inputs
    for (inputs, reference) in [(&REFERENCE_INPUTS[..], true), (&CODE_INPUTS[..], false)] {
        for &(input, sign) in inputs {
            let source = held(&levels, |level| format!("{:.4}", level.input(reference, sign)));
            deck.line(format!("v{0} {0} 0 {source}", net(input)));
        }
    }

    // trim code, each line with its complement
    for bit in 0..KBANK.half_bank().trim.len() {
        let level = |high: bool| if high { "{vdd}" } else { "0" }.to_string();
        deck.line(format!("vtrim{bit} trim{bit} 0 {}", held(&levels, |step| level(step.trim(bit)))));
        deck.line(format!("vtrimb{bit} trimb{bit} 0 {}", held(&levels, |step| level(!step.trim(bit)))));
    }
    deck.blank();

    // The summing nodes are held at VCM and the charge into each is
    // integrated in the circuit, 1 V for each fC, with the same method as the
    // capacitors.
    for summing in SUMMING {
        let node = net(summing);
        deck.line(format!("v{node} {node} 0 {VCM}"));
        deck.line(format!("fq_{node} 0 q_{node} v{node} 1"));
        deck.line(format!("cq_{node} q_{node} 0 1f"));
        deck.line(format!("rq_{node} q_{node} 0 1e15"));
    }
    deck.blank();

    // The running integral reaches thousands of fC, so ngspice takes each
    // level's charge itself, at full precision, rather than the reader from
    // two printed readings.
    for level in &levels {
        for summing in SUMMING {
            let name = level.measure(summing);
            let node = net(summing);
            deck.line(format!(".meas tran {name}_a find v(q_{node}) at={:.1}n", at(level.last(), READ_BEFORE_NS)));
            deck.line(format!(".meas tran {name}_b find v(q_{node}) at={:.1}n", at(level.last(), READ_AFTER_NS)));
            deck.line(format!(".meas tran {name} param='{name}_b-{name}_a'"));
        }
    }
    deck.blank();

    let cycles = levels.len() * CYCLES_PER_LEVEL;
    let analysis = format!(".tran 1n {}n 0 10n", cycles as f64 * PERIOD_NS);
    Ok(deck.text(&["klu", "method=gear"], &analysis))
}

/// The signed K of every code, and the greatest and least step between
/// adjacent codes.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub k: Vec<f64>,
    pub step_max: f64,
    pub step_min: f64,
}

/// Charge in fC of a level's last PH1 into SUMP less that into SUMN.
fn differential(values: &HashMap<String, f64>, level: &Level) -> Result<f64> {
    let [p, n] = SUMMING.map(|summing| level.measure(summing));
    Ok(ngspice::value(values, &p)? - ngspice::value(values, &n)?)
}

/// The differential charge at +VIN less that at -VIN, which cancels the
/// charge that the switches inject.
fn swing(values: &HashMap<String, f64>, drive: Drive) -> Result<f64> {
    let up = Level { drive, volts: VIN, first: 0 };
    let down = Level { volts: -VIN, ..up };
    Ok(differential(values, &up)? - differential(values, &down)?)
}

/// The figures from the measures that ngspice printed. The factor 2 is
/// because the loop sees K (X4 + I2) and a code level drives X4 and I2
/// together, and the sign makes the cross-coupled branch positive.
pub fn figures(values: &HashMap<String, f64>) -> Result<Figures> {
    let reference = swing(values, Drive::Reference)?;
    if reference <= 0.0 {
        return fail(format!("C_X delivers {reference} fC between its two levels, where it must deliver a positive charge"));
    }

    let mut k = Vec::new();
    for code in 0..CODES {
        let value = -swing(values, Drive::Code(code))? / (2.0 * reference);
        if !value.is_finite() {
            return fail(format!("K of code {code} is {value}"));
        }
        k.push(value);
    }
    let steps: Vec<f64> = k.windows(2).map(|pair| pair[1] - pair[0]).collect();
    Ok(Figures { step_max: greatest(steps.iter().copied())?, step_min: least(steps.iter().copied())?, k })
}

/// The figures from ngspice's output. Each level's charge must carry the
/// digits that the bench asked for, because an ngspice that ignores
/// NGSPICE_MEAS_PRECISION prints six and quantises K by about 1e-6.
pub fn read_output(output: &str) -> Result<Figures> {
    let values = ngspice::printed(output)?;
    let charges: Vec<String> =
        schedule().iter().flat_map(|level| SUMMING.map(|summing| level.measure(summing).to_ascii_lowercase())).collect();
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        if !charges.iter().any(|charge| charge == &name.trim().to_ascii_lowercase()) {
            continue;
        }
        let mantissa = value.split_whitespace().next().unwrap_or("").split(['e', 'E']).next().unwrap_or("");
        let digits = mantissa.split_once('.').map_or(0, |(_, after)| after.len());
        if digits < CHARGE_DIGITS {
            return fail(format!(
                "ngspice printed '{}' with {digits} digits after the point, where the bench asked for {CHARGE_DIGITS}",
                line.trim()
            ));
        }
    }
    figures(&values)
}

/// The figures as signoff reads them, by name.
pub fn report(figures: &Figures) -> Vec<(String, f64)> {
    let mut lines: Vec<(String, f64)> = figures.k.iter().enumerate().map(|(code, k)| (format!("k_code{code}"), *k)).collect();
    lines.push(("step_max".to_string(), figures.step_max));
    lines.push(("step_min".to_string(), figures.step_min));
    lines
}

/// The netlist that the deck includes: the one given, or one with the
/// cell's parallel fingers merged.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Fingers {
    AsGiven,
    Merged,
}

/// The whole bench on the named cell: read the netlist, write the deck in
/// the folder, run it and work out the figures.
pub fn run(header: &Path, netlist: &Path, folder: &Path, cell: &str, fingers: Fingers) -> Result<Figures> {
    let Inputs { header, netlist, folder, cell: subcircuit } = open(header, netlist, folder, cell)?;

    // merged fingers, counted on stderr, as signoff reads figures from stdout
    let included = match fingers {
        Fingers::AsGiven => netlist,
        Fingers::Merged => {
            let text =
                fs::read_to_string(&netlist).map_err(|error| Error::File { path: netlist.clone(), reason: error.to_string() })?;
            let held = held_ports();
            let reduced = reduce(&text, cell, &held.iter().map(String::as_str).collect::<Vec<_>>())?;
            let summary = reduced.summary(cell);
            eprintln!("trim: {summary}");
            let path = folder.join("reduced.spice");
            write(path.clone(), format!("* {summary}\n{}", reduced.text))?;
            path
        }
    };

    let path = folder.join("trim.sp");
    ngspice::write(&path, &deck(&header, &included, cell, &subcircuit.ports)?)?;
    let output = ngspice::run_with_param_digits(&path, &folder.join("trim.log"), CHARGE_DIGITS)?;
    let figures = read_output(&output)?;

    // K of every code, for the record
    let mut table = String::from("code,k\n");
    for (code, k) in figures.k.iter().enumerate() {
        table.push_str(&format!("{code},{}\n", plain(*k)));
    }
    write(folder.join("trim.csv"), table)?;
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn schedule_takes_the_reference_then_every_code_at_both_levels() {
        let levels = schedule();
        assert_eq!(levels.len(), 2 * (1 + CODES as usize));
        assert_eq!(levels.len() * CYCLES_PER_LEVEL, 136);
        assert_eq!(levels[0], Level { drive: Drive::Reference, volts: VIN, first: 0 });
        assert_eq!(levels[1], Level { drive: Drive::Reference, volts: -VIN, first: CYCLES_PER_LEVEL });
        for code in 0..CODES {
            let up = levels[2 + 2 * code as usize];
            let down = levels[3 + 2 * code as usize];
            assert_eq!((up.drive, up.volts, down.drive, down.volts), (Drive::Code(code), VIN, Drive::Code(code), -VIN));
        }
        assert!(levels.windows(2).all(|pair| pair[1].first == pair[0].last() + 1));

        let mut names: Vec<String> = levels.iter().flat_map(|level| SUMMING.map(|summing| level.measure(summing))).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 2 * levels.len());
    }

    #[test]
    fn inputs_are_those_of_the_bank_with_the_p_side_rising() {
        let halves: Vec<&str> = KBANK.halves().iter().map(|(input, _)| *input).collect();
        let inputs: Vec<&str> = CODE_INPUTS.iter().map(|(input, _)| *input).collect();
        assert_eq!(inputs, halves);
        for (input, sign) in CODE_INPUTS.iter().chain(&REFERENCE_INPUTS) {
            assert_eq!(*sign, if input.ends_with('P') { 1.0 } else { -1.0 }, "{input}");
            assert!(PORTS.iter().any(|(port, _)| port == input), "{input}");
        }
    }

    #[test]
    fn a_level_drives_its_own_inputs_and_leaves_the_others_at_vcm() {
        let reference = Level { drive: Drive::Reference, volts: -VIN, first: 0 };
        let code = Level { drive: Drive::Code(0b1010), volts: VIN, first: 8 };
        assert_eq!(reference.input(true, 1.0), VCM - VIN);
        assert_eq!(reference.input(true, -1.0), VCM + VIN);
        assert_eq!(reference.input(false, 1.0), VCM);
        assert_eq!(code.input(false, -1.0), VCM - VIN);
        assert_eq!(code.input(true, 1.0), VCM);
        assert_eq!((0..4).map(|bit| code.trim(bit)).collect::<Vec<_>>(), [false, true, false, true]);
        assert!((0..4).all(|bit| !reference.trim(bit)));
        assert_eq!(code.measure("SUMN"), "code10_up_sumn");
        assert_eq!(reference.measure("SUMP"), "ref_down_sump");
    }

    #[test]
    fn held_ports_are_every_port_each_with_its_source() {
        let held = held_ports();
        let mut expected: Vec<&str> = PORTS.iter().map(|(port, _)| *port).collect();
        let mut found: Vec<&str> = held.iter().map(String::as_str).collect();
        expected.sort();
        found.sort();
        assert_eq!(found, expected);

        let ports: Vec<String> = PORTS.iter().map(|(port, _)| port.to_string()).collect();
        let text = deck(Path::new("header.spice"), Path::new("kbank.spice"), CELL, &ports).unwrap();
        for port in held.iter().map(|port| net(port)) {
            assert!(text.lines().any(|line| line.starts_with(&format!("v{port} {port} 0 "))), "{port}");
        }
    }

    #[test]
    fn each_charge_is_the_difference_of_its_readings_in_ngspice() {
        let ports: Vec<String> = PORTS.iter().map(|(port, _)| port.to_string()).collect();
        let text = deck(Path::new("header.spice"), Path::new("kbank.spice"), CELL, &ports).unwrap();
        for level in schedule() {
            for summing in SUMMING {
                let name = level.measure(summing);
                let line = format!(".meas tran {name} param='{name}_b-{name}_a'");
                assert_eq!(text.lines().filter(|found| *found == line).count(), 1, "{line}");
            }
        }
    }

    #[test]
    fn phases_keep_their_times_and_gaps() {
        let [ph2, ph2e, ph1, ph1b] = PHASES.each_ref().map(pulse);
        assert_eq!(ph2, "pulse({vdd} 0 23.8n 0.2n 0.2n 25.8n 50n)");
        assert_eq!(ph2e, "pulse({vdd} 0 22.8n 0.2n 0.2n 26.8n 50n)");
        assert_eq!(ph1, "pulse(0 {vdd} 24.8n 0.2n 0.2n 23.8n 50n)");
        assert_eq!(ph1b, "pulse({vdd} 0 24.8n 0.2n 0.2n 23.8n 50n)");
    }

    #[test]
    fn a_source_moves_only_early_in_a_new_level() {
        let levels: Vec<Level> = [0.0, 0.0, 1.0]
            .iter()
            .enumerate()
            .map(|(index, volts)| Level { drive: Drive::Reference, volts: *volts, first: 4 * index })
            .collect();
        let source = held(&levels, |level| format!("{}", level.volts));
        assert_eq!(source, "pwl(\n+ 0.0000n 0 401.0000n 0 403.0000n 1)");
        assert_eq!(held(&levels[..2], |level| format!("{}", level.volts)), "dc 0");
    }
}
