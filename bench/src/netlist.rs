use std::collections::HashMap;
use std::fmt;

#[derive(Clone, Debug, PartialEq)]
pub enum Error {
    Number { word: String, problem: String },
    Statement { line: usize, problem: String, text: String },
    Unended { subcircuit: String },
    Undefined { subcircuit: String },
    NoNet { subcircuit: String, net: String },
    NoCapacitor { subcircuit: String, net: String },
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Number { word, problem } => write!(f, "'{word}' {problem}"),
            Error::Statement { line, problem, text } => write!(f, "line {line}: {problem}: '{text}'"),
            Error::Unended { subcircuit } => write!(f, "subcircuit {subcircuit} has no .ends"),
            Error::Undefined { subcircuit } => write!(f, "the netlist defines no subcircuit {subcircuit}"),
            Error::NoNet { subcircuit, net } => write!(f, "{subcircuit} has no net {net}"),
            Error::NoCapacitor { subcircuit, net } => {
                write!(f, "{subcircuit} has no capacitor on the net {net}, so the netlist holds none of its couplings")
            }
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

fn bad_number<T>(word: &str, problem: String) -> Result<T> {
    Err(Error::Number { word: word.to_string(), problem })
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
        return bad_number(word, "is not a number".to_string());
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
        Err(_) => return bad_number(word, "is not a number".to_string()),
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
            None => return bad_number(word, format!("has an unknown suffix '{rest}'")),
        }
    };
    let value = mantissa * scale;
    if !value.is_finite() {
        return bad_number(word, "is not a finite number".to_string());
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
                None => {
                    return Err(Error::Statement {
                        line: index + 1,
                        problem: "a continuation with nothing before it".to_string(),
                        text: brief(line),
                    })
                }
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
pub fn words(statement: &str) -> Vec<String> {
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

/// A subcircuit instance, such as a kit device, with its numeric parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub cell: String,
    pub parameters: Vec<(String, f64)>,
}

impl Instance {
    pub fn parameter(&self, key: &str) -> Option<f64> {
        self.parameters.iter().find(|(name, _)| name.eq_ignore_ascii_case(key)).map(|(_, value)| *value)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub capacitors: Vec<Capacitor>,
    pub instances: Vec<Instance>,
}

/// The ports, capacitors and instances of one subcircuit of a netlist. Every
/// statement of the file is read, and any that cannot be read is an error.
pub fn read_netlist(text: &str, cell: &str) -> Result<Subcircuit> {
    let mut inside: Option<String> = None;
    let mut found: Option<Subcircuit> = None;
    let mut ended = false;

    for (line, statement) in statements(text)? {
        if ended {
            return Err(Error::Statement { line, problem: "a statement after .end".to_string(), text: brief(&statement) });
        }
        let words = words(&statement);
        let first = words[0].to_ascii_lowercase();
        let at = |problem: &str| Error::Statement { line, problem: problem.to_string(), text: brief(&statement) };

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
                    found = Some(Subcircuit { name: name.clone(), ports, capacitors: Vec::new(), instances: Vec::new() });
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
                let wanted = found.as_mut().filter(|_| name.eq_ignore_ascii_case(cell));
                if first.starts_with('c') {
                    let capacitor = capacitor(&words).map_err(|problem| at(&problem))?;
                    if let Some(subcircuit) = wanted {
                        subcircuit.capacitors.push(capacitor);
                    }
                } else if first.starts_with('x') {
                    let instance = instance(&words).map_err(|problem| at(&problem))?;
                    if let Some(subcircuit) = wanted {
                        subcircuit.instances.push(instance);
                    }
                } else if words.len() < 3 {
                    return Err(at("an element with fewer than two nodes"));
                }
            }
            _ => return Err(at("not a SPICE statement")),
        }
    }

    if let Some(subcircuit) = inside {
        return Err(Error::Unended { subcircuit });
    }
    found.ok_or_else(|| Error::Undefined { subcircuit: cell.to_string() })
}

fn brief(statement: &str) -> String {
    statement.chars().take(80).collect()
}

/// A capacitor element, or what is wrong with it.
fn capacitor(words: &[String]) -> std::result::Result<Capacitor, String> {
    if words.len() < 4 {
        return Err("a capacitor needs two nodes and a value".to_string());
    }
    let value = match words[3].split_once('=') {
        Some((key, value)) if key.eq_ignore_ascii_case("c") => value,
        Some(_) => return Err(format!("'{}' is not a capacitance", words[3])),
        None => &words[3],
    };
    let read = |word: &str| number(word).map_err(|error| error.to_string());
    let mut farads = read(value)?;
    for word in &words[4..] {
        let Some((key, value)) = word.split_once('=') else {
            return Err(format!("'{word}' after the value is not key=value"));
        };
        match key.to_ascii_lowercase().as_str() {
            "m" => farads *= read(value)?,
            "ic" | "tc1" | "tc2" | "temp" | "dtemp" => {
                read(value)?;
            }
            _ => return Err(format!("'{word}' is not a parameter that this reader follows")),
        }
    }
    Ok(Capacitor { nodes: [words[1].clone(), words[2].clone()], farads })
}

/// An instance line: name, nodes, the cell, then key=value parameters whose
/// values must be numbers.
pub fn instance(words: &[String]) -> std::result::Result<Instance, String> {
    let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    if split < 3 {
        return Err("an instance needs a node and a cell".to_string());
    }
    let mut parameters = Vec::new();
    for word in &words[split..] {
        let Some((key, value)) = word.split_once('=') else {
            return Err(format!("'{word}' among the parameters is not key=value"));
        };
        let value = number(value).map_err(|error| error.to_string())?;
        parameters.push((key.to_ascii_lowercase(), value));
    }
    Ok(Instance { name: words[0].clone(), nodes: words[1..split - 1].to_vec(), cell: words[split - 1].clone(), parameters })
}

/// Whether a node is a piece of the net, which RC extraction names NET__*.
pub fn on_net(node: &str, net: &str) -> bool {
    let node = node.to_ascii_lowercase();
    let net = net.to_ascii_lowercase();
    node == net || node.strip_prefix(&net).is_some_and(|rest| rest.starts_with("__"))
}

/// The net of a node, which is the node itself or the net that an RC piece
/// NET__* belongs to.
pub fn net_of(node: &str) -> &str {
    node.split("__").next().unwrap_or(node)
}

impl Subcircuit {
    /// Whether a port, an instance or a capacitor of the subcircuit is on the
    /// net or one of its pieces.
    pub fn has_net(&self, net: &str) -> bool {
        let nodes = self.ports.iter().chain(self.instances.iter().flat_map(|instance| &instance.nodes));
        nodes.chain(self.capacitors.iter().flat_map(|capacitor| &capacitor.nodes)).any(|node| on_net(node, net))
    }

    /// The capacitors with one node on the net and the other off it, each
    /// with that other node. A net that the subcircuit lacks, or one without
    /// such a capacitor, is an error, because a sum over none of them would
    /// read as no coupling at all.
    fn coupled(&self, net: &str) -> Result<Vec<(&str, f64)>> {
        if !self.has_net(net) {
            return Err(Error::NoNet { subcircuit: self.name.clone(), net: net.to_string() });
        }
        let mut found = Vec::new();
        for capacitor in &self.capacitors {
            let [first, second] = &capacitor.nodes;
            match (on_net(first, net), on_net(second, net)) {
                (true, false) => found.push((second.as_str(), capacitor.farads)),
                (false, true) => found.push((first.as_str(), capacitor.farads)),
                _ => {}
            }
        }
        if found.is_empty() {
            return Err(Error::NoCapacitor { subcircuit: self.name.clone(), net: net.to_string() });
        }
        Ok(found)
    }
}

/// Capacitance in farads from any piece of the net to any node off it.
pub fn coupling(subcircuit: &Subcircuit, net: &str) -> Result<f64> {
    Ok(subcircuit.coupled(net)?.iter().map(|(_, farads)| farads).sum())
}

/// The capacitance in farads from a net to each other net, with the pieces
/// of every net gathered under its name, largest first.
pub fn couplings(subcircuit: &Subcircuit, net: &str) -> Result<Vec<(String, f64)>> {
    let mut totals: HashMap<String, f64> = HashMap::new();
    for (other, farads) in subcircuit.coupled(net)? {
        *totals.entry(net_of(other).to_string()).or_insert(0.0) += farads;
    }
    let mut list: Vec<(String, f64)> = totals.into_iter().collect();
    list.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    Ok(list)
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
            assert!(matches!(number(word), Err(Error::Number { .. })), "{word} was read");
        }
    }

    #[test]
    fn continuation_and_comments() {
        let text = "* title\nC1 a\n* between\n+ b 1f $ inline\nR1 a b 1 ; tail\n";
        let found = statements(text).unwrap();
        assert_eq!(found, vec![(2, "C1 a b 1f".to_string()), (5, "R1 a b 1".to_string())]);
        assert!(matches!(statements("+ a b\n"), Err(Error::Statement { line: 1, .. })));
    }

    #[test]
    fn pieces_of_a_net() {
        assert!(on_net("X4P_A", "x4p_a"));
        assert!(on_net("x4p_a__n12", "X4P_A"));
        assert!(!on_net("X4P_AB", "X4P_A"));
        assert!(!on_net("X4P_A_1", "X4P_A"));
        assert!(!on_net("X4N_A", "X4P_A"));
        assert_eq!(net_of("X4P_A__label22xt61"), "X4P_A");
        assert_eq!(net_of("x4p_a"), "x4p_a");
    }

    #[test]
    fn instances_with_their_parameters() {
        let text = ".subckt top a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3.5 m=2\nx1 a b inner\n.ends\n";
        let cell = read_netlist(text, "top").unwrap();
        assert_eq!(cell.instances.len(), 2);
        let unit = &cell.instances[0];
        assert_eq!(unit.nodes, ["a", "b"]);
        assert_eq!(unit.cell, "sky130_fd_pr__cap_mim_m3_1");
        assert_eq!((unit.parameter("W"), unit.parameter("l"), unit.parameter("m")), (Some(3.5), Some(3.0), Some(2.0)));
        assert_eq!(cell.instances[1].parameter("w"), None);

        for bad in ["X0 a w=3", "X0 a b cap w={3}", "X0 a b cap w=3 x"] {
            let text = format!(".subckt top a b\n{bad}\n.ends\n");
            assert!(matches!(read_netlist(&text, "top"), Err(Error::Statement { line: 2, .. })), "{bad} was read");
        }
    }

    #[test]
    fn couplings_of_a_net_by_its_pieces() {
        let text = ".subckt top a b\nC1 a__1 b 1f\nC2 a b__2 2f\nC3 a a__1 5f\nC4 b 0 3f\n.ends\n";
        let cell = read_netlist(text, "top").unwrap();
        let found = couplings(&cell, "A").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].0, "b");
        assert!((found[0].1 - 3e-15).abs() < 1e-27, "{found:?}");
        assert!((coupling(&cell, "b").unwrap() - 6e-15).abs() < 1e-27);
    }

    #[test]
    fn a_net_that_is_missing_or_has_no_capacitor_is_an_error() {
        let text = ".subckt top a b c\nC1 a b 1f\nX1 c b inner\n.ends\n";
        let cell = read_netlist(text, "top").unwrap();
        let absent = Error::NoNet { subcircuit: "top".to_string(), net: "d".to_string() };
        assert_eq!(couplings(&cell, "d"), Err(absent.clone()));
        assert_eq!(coupling(&cell, "d"), Err(absent));
        let bare = Error::NoCapacitor { subcircuit: "top".to_string(), net: "c".to_string() };
        assert_eq!(couplings(&cell, "c"), Err(bare.clone()));
        assert_eq!(coupling(&cell, "c"), Err(bare));
        assert!(couplings(&cell, "a").is_ok());
    }

    #[test]
    fn errors_name_the_line_and_the_subcircuit() {
        let text = ".subckt top a b\nC1 a b 1x\n.ends\n";
        let error = read_netlist(text, "top").unwrap_err();
        assert!(matches!(&error, Error::Statement { line: 2, .. }), "{error:?}");
        assert!(error.to_string().contains("unknown suffix 'x'"), "{error}");
        assert_eq!(read_netlist(".subckt top a\nC1 a 0 1f\n", "top"), Err(Error::Unended { subcircuit: "top".to_string() }));
        assert_eq!(read_netlist(".subckt top a\n.ends\n", "other"), Err(Error::Undefined { subcircuit: "other".to_string() }));
        assert!(matches!(read_netlist(".subckt top a\n.ends\n.end\nC1 a 0 1f\n", "top"), Err(Error::Statement { line: 4, .. })));
    }
}
