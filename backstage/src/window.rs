use std::collections::HashMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::kcap::{HALF_BANK, HALVES, UNIT};

/// The cell that the bench clocks, as the extracted netlist names it.
pub const CELL: &str = "kcap";

/// The reference inputs of C_X and the summing node that each one feeds.
pub const REFERENCES: [(&str, &str); 2] = [("XP", "SUMP"), ("XN", "SUMN")];

pub const VCM: f64 = 0.9;
pub const VIN: f64 = 0.25;
pub const CODES: u32 = 1 << HALF_BANK.trim.len();
pub const CYCLES_PER_LEVEL: usize = 4;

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
    assert!(PH1_START_NS - (PH2_OPEN_NS + EDGE_NS) >= GAP_NS);
    assert!(PERIOD_NS - PH1_END_NS >= GAP_NS);
    assert!(PH2_OPEN_NS + EDGE_NS < PH1_BEFORE_NS && PH1_BEFORE_NS < PH1_START_NS);
    assert!(PH1_START_NS + RAMP_NS < PH1_AFTER_NS && PH1_AFTER_NS < PH1_END_NS);
    assert!(EDGE_NS < STEP_BEFORE_NS && STEP_BEFORE_NS < STEP_UP_NS);
    assert!(STEP_UP_NS + RAMP_NS < STEP_AFTER_NS && STEP_AFTER_NS < STEP_DOWN_NS);
    assert!(STEP_DOWN_NS + RAMP_NS < PH2_OPEN_NS);
};

#[derive(Clone, Debug, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

fn fail<T>(message: String) -> Result<T> {
    Err(Error(message))
}

/// A SPICE number with an optional scale suffix and an optional farad unit
/// after the suffix, as in 1.2f, 0.5pF or 2e-15.
pub fn number(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = 0;
    if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
        end += 1;
    }
    let digits = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if end == digits {
        return fail(format!("'{word}' is not a number"));
    }
    if end < bytes.len() && bytes[end] == b'e' {
        let mut exponent = end + 1;
        if exponent < bytes.len() && (bytes[exponent] == b'+' || bytes[exponent] == b'-') {
            exponent += 1;
        }
        let start = exponent;
        while exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
            exponent += 1;
        }
        if exponent > start {
            end = exponent;
        }
    }
    let mantissa: f64 = match lower[..end].parse() {
        Ok(value) => value,
        Err(_) => return fail(format!("'{word}' is not a number")),
    };

    // scale suffix, then an optional farad unit
    let rest = &lower[end..];
    let scales = [
        ("meg", 1e6),
        ("t", 1e12),
        ("g", 1e9),
        ("k", 1e3),
        ("m", 1e-3),
        ("u", 1e-6),
        ("n", 1e-9),
        ("p", 1e-12),
        ("f", 1e-15),
        ("a", 1e-18),
    ];
    let scale = if rest.is_empty() {
        1.0
    } else {
        match scales.iter().find(|(suffix, _)| rest == *suffix || rest.strip_prefix(suffix) == Some("f")) {
            Some((_, scale)) => *scale,
            None => return fail(format!("'{word}' has an unknown suffix '{rest}'")),
        }
    };
    let value = mantissa * scale;
    if !value.is_finite() {
        return fail(format!("'{word}' is not a finite number"));
    }
    Ok(value)
}

/// The statements of a netlist with their first line numbers, continuation
/// lines joined and comments dropped.
pub fn statements(text: &str) -> Result<Vec<(usize, String)>> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = without_comment(raw).trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => match joined.last_mut() {
                Some((_, last)) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => return fail(format!("line {}: a continuation with nothing before it", index + 1)),
            },
            None => joined.push((index + 1, line.to_string())),
        }
    }
    Ok(joined)
}

fn without_comment(line: &str) -> &str {
    let mut end = line.len();
    if let Some(at) = line.find(';') {
        end = end.min(at);
    }
    for (at, _) in line.match_indices('$') {
        if at == 0 || line[..at].ends_with(char::is_whitespace) {
            end = end.min(at);
            break;
        }
    }
    &line[..end]
}

/// The words of a statement, with spaces around '=' closed up.
fn words(statement: &str) -> Vec<String> {
    let mut text = statement.to_string();
    loop {
        let closed = text.replace(" =", "=").replace("= ", "=").replace("\t=", "=").replace("=\t", "=");
        if closed == text {
            break;
        }
        text = closed;
    }
    text.split_whitespace().map(str::to_string).collect()
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub nodes: [String; 2],
    pub farads: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub capacitors: Vec<Capacitor>,
}

/// The ports and capacitor elements of one subcircuit of a netlist. Every
/// statement of the file is read, and any that cannot be read is an error.
pub fn read_netlist(text: &str, cell: &str) -> Result<Subcircuit> {
    let mut inside: Option<String> = None;
    let mut found: Option<Subcircuit> = None;
    let mut ended = false;

    for (line, statement) in statements(text)? {
        if ended {
            return fail(format!("line {line}: '{}' follows .end", brief(&statement)));
        }
        let words = words(&statement);
        let first = words[0].to_ascii_lowercase();
        let at = |what: &str| Error(format!("line {line}: {what}: '{}'", brief(&statement)));

        match first.as_str() {
            ".subckt" => {
                if inside.is_some() {
                    return Err(at("a subcircuit inside a subcircuit"));
                }
                let name = words.get(1).ok_or_else(|| at("a subcircuit without a name"))?.clone();
                if name.eq_ignore_ascii_case(cell) {
                    if found.is_some() {
                        return Err(at(&format!("a second definition of {cell}")));
                    }
                    let ports = words[2..]
                        .iter()
                        .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
                        .cloned()
                        .collect();
                    found = Some(Subcircuit { name: name.clone(), ports, capacitors: Vec::new() });
                }
                inside = Some(name);
            }
            ".ends" => {
                if inside.take().is_none() {
                    return Err(at(".ends without .subckt"));
                }
            }
            ".end" => ended = true,
            ".global" | ".param" | ".option" | ".options" | ".model" => {}
            _ if first.starts_with('.') => return Err(at("a control line that this reader does not follow")),
            _ if first.starts_with(|c: char| c.is_ascii_alphabetic()) => {
                let Some(name) = &inside else {
                    return Err(at("an element outside any subcircuit"));
                };
                if first.starts_with('c') {
                    let capacitor = capacitor(&words).map_err(|error| at(&error.0))?;
                    if let Some(subcircuit) = found.as_mut().filter(|_| name.eq_ignore_ascii_case(cell)) {
                        subcircuit.capacitors.push(capacitor);
                    }
                } else if words.len() < 3 {
                    return Err(at("an element with fewer than two nodes"));
                }
            }
            _ => return Err(at("not a SPICE statement")),
        }
    }

    if let Some(name) = inside {
        return fail(format!("subcircuit {name} has no .ends"));
    }
    found.ok_or_else(|| Error(format!("the netlist defines no subcircuit {cell}")))
}

fn brief(statement: &str) -> String {
    statement.chars().take(80).collect()
}

fn capacitor(words: &[String]) -> Result<Capacitor> {
    if words.len() < 4 {
        return fail("a capacitor needs two nodes and a value".to_string());
    }
    let value = match words[3].split_once('=') {
        Some((key, value)) if key.eq_ignore_ascii_case("c") => value,
        Some(_) => return fail(format!("'{}' is not a capacitance", words[3])),
        None => &words[3],
    };
    let mut farads = number(value)?;
    for word in &words[4..] {
        let Some((key, value)) = word.split_once('=') else {
            return fail(format!("'{word}' after the value is not key=value"));
        };
        match key.to_ascii_lowercase().as_str() {
            "m" => farads *= number(value)?,
            "ic" | "tc1" | "tc2" | "temp" | "dtemp" => {
                number(value)?;
            }
            _ => return fail(format!("'{word}' is not a parameter that this reader follows")),
        }
    }
    Ok(Capacitor { nodes: [words[1].clone(), words[2].clone()], farads })
}

/// Whether a node is a piece of the net, which RC extraction names NET__*.
pub fn on_net(node: &str, net: &str) -> bool {
    let node = node.to_ascii_lowercase();
    let net = net.to_ascii_lowercase();
    node == net || node.strip_prefix(&net).is_some_and(|rest| rest.starts_with("__"))
}

/// Capacitance in farads from any piece of the net to any node off it.
pub fn coupling(subcircuit: &Subcircuit, net: &str) -> f64 {
    subcircuit
        .capacitors
        .iter()
        .filter(|capacitor| on_net(&capacitor.nodes[0], net) != on_net(&capacitor.nodes[1], net))
        .map(|capacitor| capacitor.farads)
        .sum()
}

/// The capacitance in farads from a net to each other net, with the pieces
/// of every net gathered under its name.
pub fn couplings(subcircuit: &Subcircuit, net: &str) -> Vec<(String, f64)> {
    let base = |node: &str| node.split("__").next().unwrap_or(node).to_string();
    let mut totals: HashMap<String, f64> = HashMap::new();
    for capacitor in &subcircuit.capacitors {
        let [first, second] = &capacitor.nodes;
        let other = match (on_net(first, net), on_net(second, net)) {
            (true, false) => second,
            (false, true) => first,
            _ => continue,
        };
        *totals.entry(base(other)).or_insert(0.0) += capacitor.farads;
    }
    let mut list: Vec<(String, f64)> = totals.into_iter().collect();
    list.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    list
}

/// The greatest of some values; none, or a NaN among them, is an error.
pub fn greatest(values: impl IntoIterator<Item = f64>) -> Result<f64> {
    pick(values, "greatest", |value, best| value > best)
}

/// The least of some values; none, or a NaN among them, is an error.
pub fn least(values: impl IntoIterator<Item = f64>) -> Result<f64> {
    pick(values, "least", |value, best| value < best)
}

fn pick(values: impl IntoIterator<Item = f64>, what: &str, better: impl Fn(f64, f64) -> bool) -> Result<f64> {
    let mut best: Option<f64> = None;
    for value in values {
        if value.is_nan() {
            return fail(format!("a NaN among the values of which the {what} is taken"));
        }
        if best.is_none_or(|best| better(value, best)) {
            best = Some(value);
        }
    }
    best.ok_or_else(|| Error(format!("no values to take the {what} of")))
}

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

    /// The summing node whose charge this level is read from.
    fn summing(&self) -> &'static str {
        match self.drive {
            Drive::Reference(index) => REFERENCES[index].1,
            Drive::Group(index, _) => HALVES[index].1,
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

fn at(cycle: usize, within_ns: f64) -> f64 {
    cycle as f64 * PERIOD_NS + within_ns
}

fn pwl(points: &[(f64, f64)]) -> String {
    if points.len() < 2 {
        return format!("dc {}", points.first().map_or(VCM, |point| point.1));
    }
    let mut text = String::from("pwl(");
    for (index, (time, volts)) in points.iter().enumerate() {
        if index % 4 == 0 {
            text.push_str("\n+");
        }
        text.push_str(&format!(" {time:.4}n {volts:.6}"));
    }
    text.push(')');
    text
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

/// The nets of the cell that the bench drives, in the order of the cell's
/// description.
pub fn cell_ports() -> Vec<String> {
    crate::kcap::kcap_ports()
}

/// The ngspice deck of the bench, around the ports that the netlist gives.
pub fn deck(header: &Path, netlist: &Path, ports: &[String]) -> Result<String> {
    let wanted = cell_ports();
    let given: Vec<String> = ports.iter().map(|port| net(port)).collect();
    let missing: Vec<&String> = wanted.iter().filter(|port| !given.contains(&net(port))).collect();
    let unknown: Vec<&String> = ports.iter().filter(|port| !wanted.iter().any(|want| port.eq_ignore_ascii_case(want))).collect();
    if !missing.is_empty() || !unknown.is_empty() || given.len() != wanted.len() {
        return fail(format!("the ports of {CELL} are {}, and the bench needs {}", ports.join(" "), wanted.join(" ")));
    }

    let plan = schedule();
    let mut lines = vec![
        "kwindow: clocked K bank split".to_string(),
        format!(".include \"{}\"", header.display()),
        format!(".include \"{}\"", netlist.display()),
        String::new(),
        format!("xbank {} {CELL}", given.join(" ")),
        String::new(),
    ];

    // fixed nets
    lines.push(format!("vvcm vcm 0 {VCM}"));
    lines.push("vvss vss 0 0".to_string());
    lines.push(format!(
        "vreset reset 0 pulse(1 1e-12 {PH2_OPEN_NS}n {EDGE_NS}n {EDGE_NS}n {}n {PERIOD_NS}n)",
        PERIOD_NS - PH2_OPEN_NS - EDGE_NS
    ));
    // unit capacitance in fF, as the kit's model computes it
    let side = format!("({}+sw_cap_mim_dw*1e6)", UNIT as f64 / 1000.0);
    lines.push(format!("vunit unit 0 {{sw_cap_mim_ca*1e15*{side}*{side}}}"));
    lines.push(String::new());

    // The charge is integrated in the circuit, with the same method as the
    // capacitors. A .meas integ of the source current read 1 % low on a test
    // deck.
    let mut integrated = Vec::new();
    for (_, summing) in REFERENCES {
        lines.push(format!("v{0} {0} 0 {VCM}", net(summing)));
        integrated.push(net(summing));
    }

    // reference inputs
    for (index, (input, _)) in REFERENCES.iter().enumerate() {
        let pulses: Vec<(usize, f64)> = plan
            .levels
            .iter()
            .filter(|level| level.drive == Drive::Reference(index))
            .flat_map(|level| level.cycles().map(move |cycle| (cycle, level.volts)))
            .collect();
        lines.push(format!("v{0} {0} 0 {1}", net(input), plate(&pulses)));
    }

    // Half-banks: bottom plates, reset switch and reset level. The switch is a
    // conductance of 1 S in PH2 and 1 pS in PH1, which ngspice steps through
    // in fewer points than a threshold switch.
    for (index, (half, _)) in HALVES.iter().enumerate() {
        let name = net(half);
        for (group, port) in GROUPS.iter().enumerate() {
            let pulses: Vec<(usize, f64)> = plan
                .levels
                .iter()
                .filter(|level| level.drive == Drive::Group(index, group))
                .flat_map(|level| level.cycles().map(move |cycle| (cycle, level.volts)))
                .collect();
            lines.push(format!("v{name}_{port} {name}_{port} 0 {}", plate(&pulses)));
        }
        lines.push(format!("b{name} {name}_a {name}_r i=(v({name}_a)-v({name}_r))*v(reset)"));
        lines.push(format!("v{name}_r {name}_r 0 {}", reset(plan.steps[index])));
        integrated.push(format!("{name}_r"));
        lines.push(String::new());
    }

    // charge integrators, 1 V for each fC
    for source in &integrated {
        lines.push(format!("fq_{source} 0 q_{source} v{source} 1"));
        lines.push(format!("cq_{source} q_{source} 0 1f"));
        lines.push(format!("rq_{source} q_{source} 0 1e15"));
    }
    lines.push(String::new());

    // measures
    lines.push(".meas tran c_unit_ff find v(unit) at=1n".to_string());
    for (index, &cycle) in plan.steps.iter().enumerate() {
        let name = half_name(index);
        lines.push(format!(".meas tran ca_{name}_a find v(q_{name}_r) at={:.4}n", at(cycle, STEP_BEFORE_NS)));
        lines.push(format!(".meas tran ca_{name}_b find v(q_{name}_r) at={:.4}n", at(cycle, STEP_AFTER_NS)));
    }
    for level in &plan.levels {
        let node = format!("q_{}", net(level.summing()));
        lines.push(format!(".meas tran {}_a find v({node}) at={:.4}n", level.measure(), at(level.last(), PH1_BEFORE_NS)));
        lines.push(format!(".meas tran {}_b find v({node}) at={:.4}n", level.measure(), at(level.last(), PH1_AFTER_NS)));
    }
    lines.push(String::new());

    // Gear integration keeps the integrated charge exact to the printed
    // digits, where the trapezoidal rule left 2e-5 of a node-A step.
    lines.push(".options method=gear".to_string());
    lines.push(".control".to_string());
    lines.push("set num_threads=1".to_string());
    lines.push(".endc".to_string());
    lines.push(format!(".tran 1n {}n 0 10n", plan.cycles as f64 * PERIOD_NS));
    lines.push(".end".to_string());
    Ok(lines.join("\n") + "\n")
}

/// The values that ngspice printed as 'name = value', by lower-case name.
pub fn printed(output: &str) -> HashMap<String, f64> {
    let mut values = HashMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if let Some(Ok(value)) = rest.split_whitespace().next().map(str::parse::<f64>) {
            values.insert(name.to_ascii_lowercase(), value);
        }
    }
    values
}

/// One printed value, which must be there and be finite.
pub fn value(values: &HashMap<String, f64>, name: &str) -> Result<f64> {
    match values.get(name) {
        None => fail(format!("ngspice printed no value for the measure {name}")),
        Some(value) if !value.is_finite() => fail(format!("the measure {name} is {value}")),
        Some(value) => Ok(*value),
    }
}

/// The lines of an ngspice log that make its results worthless.
pub fn errors(output: &str) -> Vec<String> {
    output
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.starts_with("error")
                || lower.contains("simulation(s) aborted")
                || lower.contains("timestep too small")
                || lower.ends_with("failed!")
        })
        .map(str::to_string)
        .collect()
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

/// Charge of a level's last PH1, or of a node-A step, in fC.
fn charge(values: &HashMap<String, f64>, name: &str) -> Result<f64> {
    Ok(value(values, &format!("{name}_b"))? - value(values, &format!("{name}_a"))?)
}

/// Half the difference of the charges at +VIN and -VIN.
fn swing(values: &HashMap<String, f64>, up: &Level) -> Result<f64> {
    let down = Level { volts: -up.volts, ..up.clone() };
    Ok((charge(values, &up.measure())? - charge(values, &down.measure())?) / 2.0)
}

/// The figures from the measures that ngspice printed and the netlist's
/// capacitors.
pub fn figures(values: &HashMap<String, f64>, cell: &Subcircuit) -> Result<Figures> {
    let c_unit_ff = value(values, "c_unit_ff")?;
    if c_unit_ff <= 0.0 {
        return fail(format!("the unit capacitance is {c_unit_ff} fF"));
    }
    let level = |drive: Drive| Level { drive, volts: VIN, first: 0 };

    let mut references = HashMap::new();
    for (index, (input, summing)) in REFERENCES.iter().enumerate() {
        let reference = swing(values, &level(Drive::Reference(index)))?.abs();
        if reference == 0.0 {
            return fail(format!("{input} delivers no charge to {summing}"));
        }
        references.insert(*summing, reference);
    }

    let mut halves = Vec::new();
    for (index, (half, summing)) in HALVES.iter().enumerate() {
        let name = half_name(index);
        let groups =
            (0..GROUPS.len()).map(|group| swing(values, &level(Drive::Group(index, group)))).collect::<Result<Vec<f64>>>()?;
        let k: Vec<f64> = (0..CODES)
            .map(|code| {
                let bits: f64 = (0..HALF_BANK.trim.len()).filter(|bit| code >> bit & 1 == 1).map(|bit| groups[bit + 1]).sum();
                (groups[0] + bits).abs() / references[summing]
            })
            .collect();
        let node_a_ff = charge(values, &format!("ca_{name}"))?.abs() / VIN;
        let p_units = node_a_ff / c_unit_ff - HALF_BANK.node_a_units() as f64;
        halves.push(Half {
            name,
            k,
            p_units,
            p_ff: p_units * c_unit_ff,
            p_netlist_ff: coupling(cell, &format!("{half}_A")) * 1e15,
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

/// A number in plain notation with seven significant digits.
pub fn plain(value: f64) -> String {
    let magnitude = if value == 0.0 { 0 } else { value.abs().log10().floor() as i32 };
    format!("{value:.0$}", (6 - magnitude).max(0) as usize)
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

fn existing(path: &Path) -> Result<PathBuf> {
    fs::canonicalize(path).map_err(|error| Error(format!("cannot read {}: {error}", path.display())))
}

/// Run ngspice in batch mode on one thread and return its output, which is
/// also kept in the log.
pub fn ngspice(deck: &Path, log: &Path) -> Result<String> {
    let folder = deck.parent().unwrap_or(Path::new("."));
    let done = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| Error(format!("cannot start ngspice: {error}")))?;
    let output = String::from_utf8_lossy(&done.stdout).to_string() + &String::from_utf8_lossy(&done.stderr);
    fs::write(log, &output).map_err(|error| Error(format!("cannot write {}: {error}", log.display())))?;
    if !done.status.success() {
        return fail(format!("ngspice exited with {}; see {}", done.status, log.display()));
    }
    if let Some(first) = errors(&output).first() {
        return fail(format!("ngspice: {first}; see {}", log.display()));
    }
    Ok(output)
}

/// The whole bench: read the netlist, write the deck in the folder, run it
/// and work out the figures.
pub fn run(header: &Path, netlist: &Path, folder: &Path) -> Result<Figures> {
    let header = existing(header)?;
    let netlist = existing(netlist)?;
    let folder = existing(folder)?;
    let text = fs::read_to_string(&netlist).map_err(|error| Error(format!("cannot read {}: {error}", netlist.display())))?;
    let cell = read_netlist(&text, CELL).map_err(|error| Error(format!("{}: {error}", netlist.display())))?;

    let path = folder.join("kwindow.sp");
    fs::write(&path, deck(&header, &netlist, &cell.ports)?)
        .map_err(|error| Error(format!("cannot write {}: {error}", path.display())))?;
    let output = ngspice(&path, &folder.join("kwindow.log"))?;
    let figures = figures(&printed(&output), &cell)?;

    // K of every code, for the record
    let mut table = String::from("half,code,k\n");
    for half in &figures.halves {
        for (code, k) in half.k.iter().enumerate() {
            table.push_str(&format!("{},{code},{}\n", half.name, plain(*k)));
        }
    }
    let path = folder.join("kwindow.csv");
    fs::write(&path, table).map_err(|error| Error(format!("cannot write {}: {error}", path.display())))?;
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_suffixes() {
        let cases = [
            ("2", 2.0),
            ("1.5f", 1.5e-15),
            ("1.5fF", 1.5e-15),
            ("0.2P", 0.2e-12),
            ("3n", 3e-9),
            ("4u", 4e-6),
            ("5m", 5e-3),
            ("6k", 6e3),
            ("7meg", 7e6),
            ("8Meg", 8e6),
            ("2e-15", 2e-15),
            ("-1.25E+3", -1250.0),
            ("1e3f", 1e-12),
        ];
        for (word, expected) in cases {
            let value = number(word).unwrap();
            assert!((value - expected).abs() <= 1e-12 * expected.abs(), "{word} read as {value}");
        }
    }

    #[test]
    fn bad_numbers_are_errors() {
        for word in ["", "f", "1.5x", "1.5fx", "{c}", "abc", "1e999", "nan"] {
            assert!(number(word).is_err(), "{word} was read");
        }
    }

    #[test]
    fn greatest_and_least_in_both_orders() {
        assert_eq!(greatest([1.0, 3.0]).unwrap(), 3.0);
        assert_eq!(greatest([3.0, 1.0]).unwrap(), 3.0);
        assert_eq!(least([1.0, 3.0]).unwrap(), 1.0);
        assert_eq!(least([3.0, 1.0]).unwrap(), 1.0);
        assert_eq!(greatest([-2.0, -5.0]).unwrap(), -2.0);
        assert_eq!(least([-2.0, -5.0]).unwrap(), -5.0);
    }

    #[test]
    fn empty_or_nan_values_are_errors() {
        assert!(greatest([]).is_err());
        assert!(least([]).is_err());
        assert!(greatest([1.0, f64::NAN]).is_err());
        assert!(least([f64::NAN, 1.0]).is_err());
    }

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
    fn window_rejects_nan_and_short_curves() {
        assert!(window(&[vec![0.02, f64::NAN, 0.03]]).is_err());
        assert!(window(&[vec![0.02]]).is_err());
        assert!(window(&[]).is_err());
    }

    #[test]
    fn continuation_and_comments() {
        let text = "* title\nC1 a\n* between\n+ b 1f $ inline\nR1 a b 1 ; tail\n";
        let found = statements(text).unwrap();
        assert_eq!(found, vec![(2, "C1 a b 1f".to_string()), (5, "R1 a b 1".to_string())]);
        assert!(statements("+ a b\n").is_err());
    }

    #[test]
    fn pieces_of_a_net() {
        assert!(on_net("X4P_A", "x4p_a"));
        assert!(on_net("x4p_a__n12", "X4P_A"));
        assert!(!on_net("X4P_AB", "X4P_A"));
        assert!(!on_net("X4P_A_1", "X4P_A"));
        assert!(!on_net("X4N_A", "X4P_A"));
    }

    #[test]
    fn printed_values_and_missing_ones() {
        let output = "Doing analysis at TEMP = 27.000000\nq_a                 =  -6.0e-15 at=  1.0e-09\nbad                 =  nan\nx = 1 = 2\n";
        let values = printed(output);
        assert_eq!(value(&values, "q_a").unwrap(), -6.0e-15);
        assert!(value(&values, "bad").unwrap_err().0.contains("bad"));
        assert!(value(&values, "absent").unwrap_err().0.contains("absent"));
        assert!(!values.contains_key("doing analysis at temp"));
    }

    #[test]
    fn error_lines_of_a_log() {
        let output = "Circuit: x\nError: no such vector v(b)\n .meas tran x find v(b) at=1n failed!\nWarning: fine\n";
        assert_eq!(errors(output).len(), 2);
        assert!(errors("Circuit: x\nWarning: fine\n").is_empty());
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
        let error = agreement(&halves(2.0)).unwrap_err();
        assert!(error.0.contains("x4p") && !error.0.contains("x4n"), "{error}");
        assert!(agreement(&halves(-2.0)).is_err());
    }

    #[test]
    fn plain_numbers() {
        assert_eq!(plain(0.0196123456), "0.01961235");
        assert_eq!(plain(0.00098), "0.0009800000");
        assert_eq!(plain(19.845), "19.84500");
    }
}
