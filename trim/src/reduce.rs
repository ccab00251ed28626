use std::collections::HashMap;

use bench::command::{Error, Result};
use bench::netlist::{instance, statements, words, Instance};

/// The junction parameters, which are averaged over merged fingers. The
/// first two belong to the drain and the last two to the source.
const JUNCTION: [&str; 4] = ["ad", "pd", "as", "ps"];

/// A netlist with the parallel fingers of one cell's kit transistors merged,
/// and the counts of that cell's transistors before and after.
#[derive(Clone, Debug, PartialEq)]
pub struct Reduced {
    pub text: String,
    pub transistors: usize,
    pub instances: usize,
    pub left_out: usize,
}

impl Reduced {
    pub fn summary(&self, cell: &str) -> String {
        format!(
            "{cell}: {} transistors, {} left out and the rest merged into {} instances",
            self.transistors, self.left_out, self.instances
        )
    }
}

/// Whether a model is one of the kit's MOS transistors, such as
/// sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt.
pub fn kit_mos(model: &str) -> bool {
    let lower = model.to_ascii_lowercase();
    lower.strip_prefix("sky130_fd_pr__").is_some_and(|rest| rest.split('_').any(|word| word == "nfet" || word == "pfet"))
}

/// A statement of the netlist and the lines it spans, comment lines between
/// its continuations included.
struct Record {
    first: usize,
    last: usize,
}

fn records(lines: &[&str]) -> Vec<Record> {
    let mut records: Vec<Record> = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.starts_with('+'), records.last_mut()) {
            (true, Some(record)) => record.last = index,
            (true, None) => {}
            (false, _) => records.push(Record { first: index, last: index }),
        }
    }
    records
}

/// The words of a record's statement, continuations joined and comments
/// dropped, or None if it cannot be read.
fn statement_words(lines: &[&str]) -> Option<Vec<String>> {
    let found = statements(&lines.join("\n")).ok()?;
    let [(_, statement)] = found.as_slice() else { return None };
    Some(words(statement))
}

/// A kit transistor as the reduction reads it.
struct Finger {
    record: usize,
    instance: Instance,
    parameters: Vec<String>,
}

impl Finger {
    fn drain(&self) -> String {
        self.instance.nodes[0].to_ascii_lowercase()
    }

    fn source(&self) -> String {
        self.instance.nodes[2].to_ascii_lowercase()
    }

    /// The fingers with equal keys are parallel and may be merged. A finger
    /// without a key stays as it is.
    fn key(&self) -> Option<String> {
        let parameters = &self.instance.parameters;
        let mut names: Vec<&str> = parameters.iter().map(|(name, _)| name.as_str()).collect();
        names.sort();
        let repeated = names.windows(2).any(|pair| pair[0] == pair[1]);
        let has = |key: &str| names.contains(&key);
        let unpaired = has("ad") != has("as") || has("pd") != has("ps");
        if repeated || unpaired || !has("w") || !has("l") || has("m") || has("mult") {
            return None;
        }

        let mut others: Vec<String> = parameters
            .iter()
            .filter(|(name, _)| !JUNCTION.contains(&name.as_str()))
            .map(|(name, value)| format!("{name}={value:e}"))
            .collect();
        others.sort();
        let junction: Vec<&str> = names.into_iter().filter(|name| JUNCTION.contains(name)).collect();
        let mut ends = [self.drain(), self.source()];
        ends.sort();
        let [gate, bulk] = [1, 3].map(|node| self.instance.nodes[node].to_ascii_lowercase());
        let model = self.instance.cell.to_ascii_lowercase();
        Some(format!("{model} {gate} {bulk} {} {} {} / {}", ends[0], ends[1], others.join(" "), junction.join(" ")))
    }

    /// A junction parameter of the finger with drain and source taken in
    /// the orientation whose drain is `drain`.
    fn junction(&self, key: &str, drain: &str) -> f64 {
        let key = match (self.drain() == drain, key) {
            (false, "ad") => "as",
            (false, "as") => "ad",
            (false, "pd") => "ps",
            (false, "ps") => "pd",
            (_, key) => key,
        };
        self.instance.parameter(key).expect("fingers with one key have the same junction parameters, in pairs")
    }
}

/// A number as the merged line writes it. Twelve significant digits drop
/// the rounding of a mean, as in 3.4650000000000003, and keep the total to a
/// part in 1e12.
fn spice_number(value: f64) -> String {
    let rounded: f64 = format!("{value:.11e}").parse().expect("a formatted number reads back");
    if rounded != 0.0 && !(1e-3..1e6).contains(&rounded.abs()) {
        format!("{rounded:e}")
    } else {
        format!("{rounded}")
    }
}

/// One instance for parallel fingers, in the first finger's orientation,
/// with the mean of each junction parameter so that the totals are the
/// fingers'. `m` multiplies the device in ngspice, and `mult` is the kit's
/// own parameter that scales the mismatch term as 1/sqrt(W L mult).
fn merged(fingers: &[&Finger]) -> String {
    let first = fingers[0];
    let drain = first.drain();
    let count = fingers.len();
    let mut words = vec![first.instance.name.clone()];
    words.extend(first.instance.nodes.iter().cloned());
    words.push(first.instance.cell.clone());
    for word in &first.parameters {
        let (name, _) = word.split_once('=').expect("every parameter of a read instance is key=value");
        let key = name.to_ascii_lowercase();
        if JUNCTION.contains(&key.as_str()) {
            let total: f64 = fingers.iter().map(|finger| finger.junction(&key, &drain)).sum();
            words.push(format!("{name}={}", spice_number(total / count as f64)));
        } else {
            words.push(word.clone());
        }
    }
    words.push(format!("m={count}"));
    words.push(format!("mult={count}"));
    words.join(" ")
}

/// The ports of a subcircuit line, before any parameter.
fn ports(words: &[String]) -> Vec<String> {
    words[2..].iter().take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:")).cloned().collect()
}

/// The kit transistor of a record, or None for any other statement and for
/// one that cannot be read.
fn finger(record: usize, lines: &[&str]) -> Option<Finger> {
    let words = statement_words(lines)?;
    if !words[0].to_ascii_lowercase().starts_with('x') {
        return None;
    }
    let instance = instance(&words).ok()?;
    if instance.nodes.len() != 4 || !kit_mos(&instance.cell) {
        return None;
    }
    let parameters = words[6..].to_vec();
    Some(Finger { record, instance, parameters })
}

/// The netlist with the kit transistors of `cell` reduced, and every other
/// line as it is. Parallel fingers whose gate, bulk, model and parameters
/// other than ad, as, pd and ps are equal become one instance. A
/// transistor whose four terminals are all among the `driven` ports is left
/// out. A finger that cannot be read, or has no W or L, stays as it is.
pub fn reduce(text: &str, cell: &str, driven: &[&str]) -> Result<Reduced> {
    let lines: Vec<&str> = text.lines().collect();
    let records = records(&lines);
    let span = |record: &Record| &lines[record.first..=record.last];

    // the records of the cell
    let mut inside: Vec<String> = Vec::new();
    let mut body: Vec<usize> = Vec::new();
    let mut cell_ports: Option<Vec<String>> = None;
    for (index, record) in records.iter().enumerate() {
        let words = statement_words(span(record)).unwrap_or_default();
        let first = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        if first == ".subckt" && words.len() > 1 {
            if words[1].eq_ignore_ascii_case(cell) {
                if cell_ports.is_some() {
                    return Err(Error::Cell(format!("the netlist defines {cell} twice")));
                }
                cell_ports = Some(ports(&words));
            }
            inside.push(words[1].clone());
        } else if first == ".ends" {
            inside.pop();
        } else if inside.last().is_some_and(|name| name.eq_ignore_ascii_case(cell)) {
            body.push(index);
        }
    }
    if let Some(name) = inside.last() {
        return Err(Error::Cell(format!("the subcircuit {name} has no .ends")));
    }
    let Some(cell_ports) = cell_ports else {
        return Err(Error::Cell(format!("the netlist defines no subcircuit {cell}")));
    };
    if let Some(port) = driven.iter().find(|port| !cell_ports.iter().any(|name| name.eq_ignore_ascii_case(port))) {
        return Err(Error::Cell(format!("{port} is not a port of {cell}, whose ports are {}", cell_ports.join(" "))));
    }

    // The bench drives each of these ports from an ideal source whose
    // current it does not read, so a transistor wholly on them passes no
    // current to anything that the bench measures.
    let is_driven = |node: &String| driven.iter().any(|port| port.eq_ignore_ascii_case(node));
    let fingers: Vec<Finger> = body.iter().filter_map(|index| finger(*index, span(&records[*index]))).collect();
    let (left, kept): (Vec<&Finger>, Vec<&Finger>) =
        fingers.iter().partition(|finger| finger.instance.nodes.iter().all(is_driven));

    // parallel fingers by key
    let mut groups: Vec<Vec<&Finger>> = Vec::new();
    let mut by_key: HashMap<String, usize> = HashMap::new();
    for finger in kept {
        match finger.key() {
            Some(key) => match by_key.get(&key) {
                Some(group) => groups[*group].push(finger),
                None => {
                    by_key.insert(key, groups.len());
                    groups.push(vec![finger]);
                }
            },
            None => groups.push(vec![finger]),
        }
    }

    // each record becomes its lines, a merged line or nothing
    let mut replaced: HashMap<usize, Option<String>> = HashMap::new();
    for finger in &left {
        replaced.insert(finger.record, None);
    }
    for group in groups.iter().filter(|group| group.len() > 1) {
        replaced.insert(group[0].record, Some(merged(group)));
        for finger in &group[1..] {
            replaced.insert(finger.record, None);
        }
    }
    let mut out: Vec<String> = Vec::new();
    let mut line = 0;
    for (index, record) in records.iter().enumerate() {
        out.extend(lines[line..record.first].iter().map(|text| text.to_string()));
        match replaced.get(&index) {
            Some(Some(text)) => out.push(text.clone()),
            Some(None) => {}
            None => out.extend(span(record).iter().map(|text| text.to_string())),
        }
        line = record.last + 1;
    }
    out.extend(lines[line..].iter().map(|text| text.to_string()));

    Ok(Reduced { text: out.join("\n") + "\n", transistors: fingers.len(), instances: groups.len(), left_out: left.len() })
}
