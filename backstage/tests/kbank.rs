mod common;

use backstage::kbank::{Kbank, Switches, CODES, KBANK, PORTS, SWITCHES};
use backstage::kcap::{HALF_BANK, HALVES, REFERENCE};
use backstage::route::Row;
use binrez::cell::{Cell, Primitive};
use binrez::geom::{um, Nm};
use binrez::tech::Kit;
use binrez::{spice, views, Error};
use common::Scratch;
use std::collections::BTreeMap;
use std::path::Path;

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET: &str = "sky130_fd_pr__pfet_01v8";

/// One transistor row of the flattened netlist: model, finger W and L in
/// nm, finger count, gate, the two channel nets in order and the body.
type Transistor = (String, Nm, Nm, usize, String, [String; 2], String);

/// One device record of a subcircuit: its words before the parameters, and
/// the parameters.
struct Element {
    words: Vec<String>,
    parameters: BTreeMap<String, String>,
}

/// The subcircuits of a SPICE text by name, each with its ports and elements.
fn subcircuits(text: &str) -> BTreeMap<String, (Vec<String>, Vec<Element>)> {
    let mut found = BTreeMap::new();
    let mut open: Option<(String, Vec<String>, Vec<Element>)> = None;
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('*')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0] {
            ".subckt" => open = Some((words[1].to_string(), words[2..].iter().map(|w| w.to_string()).collect(), Vec::new())),
            ".ends" => {
                let (name, ports, elements) = open.take().expect("an .ends closes a .subckt");
                found.insert(name, (ports, elements));
            }
            _ => {
                let (plain, parameters): (Vec<&str>, Vec<&str>) = words.iter().partition(|word| !word.contains('='));
                let parameters =
                    parameters.iter().filter_map(|word| word.split_once('=')).map(|(k, v)| (k.to_string(), v.to_string()));
                let element = Element { words: plain.iter().map(|w| w.to_string()).collect(), parameters: parameters.collect() };
                open.as_mut().expect("an element inside a .subckt").2.push(element);
            }
        }
    }
    found
}

/// Every MOS row of a netlist below its top cell, each finger record
/// counted to its row, with the nets of the top cell.
fn transistors(text: &str, top: &str) -> Vec<Transistor> {
    let circuits = subcircuits(text);
    let mut rows: BTreeMap<String, Transistor> = BTreeMap::new();
    let mut open = vec![(top.to_string(), String::new(), BTreeMap::<String, String>::new())];
    while let Some((name, path, nets)) = open.pop() {
        let (_, elements) = &circuits[&name];
        let net = |local: &str| match (nets.get(local), path.is_empty()) {
            (Some(outer), _) => outer.clone(),
            (None, true) => local.to_string(),
            (None, false) => format!("{path}/{local}"),
        };
        for element in elements {
            let last = element.words.last().expect("an element has words");
            if let Some((ports, _)) = circuits.get(last) {
                let inner = ports.iter().zip(&element.words[1..]).map(|(port, outer)| (port.clone(), net(outer))).collect();
                open.push((last.clone(), format!("{path}/{}", element.words[0]), inner));
                continue;
            }
            if last != NFET && last != PFET {
                continue;
            }
            let words = &element.words;
            let length = |name: &str| um(element.parameters[name].parse::<f64>().expect("a length in um"));
            let (d, g, s, b) = (net(&words[1]), net(&words[2]), net(&words[3]), net(&words[4]));
            let mut channel = [d, s];
            channel.sort();
            let row = rows.entry(path.clone()).or_insert((
                last.clone(),
                length("W"),
                length("L"),
                0,
                g.clone(),
                channel.clone(),
                b.clone(),
            ));
            assert_eq!((&row.0, &row.4, &row.5, &row.6), (last, &g, &channel, &b), "the fingers of {path} differ");
            row.3 += 1;
        }
    }
    rows.into_values().collect()
}

fn netlist(bank: &Kbank) -> String {
    spice::write(&bank.cell().unwrap(), "a test").unwrap()
}

fn transistor(model: &str, row: Row, gate: &str, channel: [&str; 2], body: &str) -> Transistor {
    let mut channel = channel.map(str::to_string);
    channel.sort();
    (model.to_string(), row.finger.width, row.finger.length, row.fingers, gate.to_string(), channel, body.to_string())
}

/// The switches of the bank as the circuit names them.
fn schematic(switches: &Switches) -> Vec<Transistor> {
    let mut rows = Vec::new();
    for (half, sum) in HALVES {
        let net = |part: &str| format!("{half}_{part}");
        let (b, a, f) = (net("B"), net("A"), net("F"));
        rows.push(transistor(NFET, switches.input_nfet, "PH1", [half, &b], "VSS"));
        rows.push(transistor(PFET, switches.input_pfet, "PH1B", [half, &b], "VDD"));
        rows.push(transistor(NFET, switches.plate_reset, "PH2", [&b, "VCM"], "VSS"));
        for bit in 0..4 {
            let (trim, bar, plate) = (format!("TRIM{bit}"), format!("TRIMB{bit}"), net(&format!("T{bit}")));
            rows.push(transistor(NFET, switches.select_nfet, &trim, [&b, &plate], "VSS"));
            rows.push(transistor(PFET, switches.select_pfet, &bar, [&b, &plate], "VDD"));
            rows.push(transistor(NFET, switches.idle, &bar, [&plate, "VCM"], "VSS"));
        }
        rows.push(transistor(NFET, switches.node_reset, "PH2E", [&a, "VSS"], "VSS"));
        rows.push(transistor(NFET, switches.far_nfet, "PH1", [&f, sum], "VSS"));
        rows.push(transistor(PFET, switches.far_pfet, "PH1B", [&f, sum], "VDD"));
        rows.push(transistor(NFET, switches.far_reset, "PH2", [&f, "VCM"], "VSS"));
    }
    for (input, plate) in [("XP", "CXP"), ("XN", "CXN")] {
        rows.push(transistor(NFET, switches.reference_nfet, "PH1", [input, plate], "VSS"));
        rows.push(transistor(PFET, switches.reference_pfet, "PH1B", [input, plate], "VDD"));
        rows.push(transistor(NFET, switches.reference_reset, "PH2", [plate, "VCM"], "VSS"));
    }
    rows.sort();
    rows
}

#[test]
fn the_ports_are_those_of_the_bank_each_with_a_pin_on_metal_in_the_top_cell() {
    let cell = KBANK.cell().unwrap();
    let ports: Vec<(&str, _)> = cell.ports.iter().map(|port| (port.name.as_str(), port.direction)).collect();
    assert_eq!(ports, PORTS.to_vec());
    for (port, _) in PORTS {
        let pins: Vec<_> = cell.pins.iter().filter(|pin| pin.port == port).collect();
        assert!(!pins.is_empty(), "{port} has no pin in kbank itself");
        for pin in pins {
            let drawn = cell.shapes.iter().any(|shape| shape.layer == pin.metal.drawing && shape.rect == pin.rect);
            assert!(drawn, "the pin of {port} is not drawn on {}", pin.metal.lef_name);
        }
    }
}

#[test]
fn the_bank_holds_the_transistors_of_its_switch_sizes() {
    let found = transistors(&netlist(&KBANK), "kbank");
    assert_eq!(found.len(), 82);

    // fingers by model, W and L
    let mut fingers: BTreeMap<(String, Nm, Nm), usize> = BTreeMap::new();
    for (model, width, length, count, ..) in &found {
        *fingers.entry((model.clone(), *width, *length)).or_default() += count;
    }
    let expected: BTreeMap<(String, Nm, Nm), usize> =
        BTreeMap::from([((NFET.to_string(), 2000, 150), 160), ((PFET.to_string(), 2000, 150), 120)]);
    assert_eq!(fingers, expected);

    // rows by model, W, L and finger count
    let rows = |list: &[Transistor]| {
        let mut counted: BTreeMap<(String, Nm, Nm, usize), usize> = BTreeMap::new();
        for (model, width, length, count, ..) in list {
            *counted.entry((model.clone(), *width, *length, *count)).or_default() += 1;
        }
        counted
    };
    assert_eq!(rows(&found), rows(&schematic(&SWITCHES)));
}

#[test]
fn each_switch_sits_between_its_nets() {
    let mut found = transistors(&netlist(&KBANK), "kbank");
    found.sort();
    assert_eq!(found, schematic(&SWITCHES));
}

#[test]
fn each_array_meets_its_switches_on_its_own_nets() {
    let circuits = subcircuits(&netlist(&KBANK));
    let (_, elements) = &circuits["kbank"];
    let instance = |name: &str| {
        let element = elements.iter().find(|element| element.words[0] == format!("X{name}")).expect("the instance");
        element.words[1..].to_vec()
    };
    for (half, sum) in HALVES {
        let net = |part: &str| format!("{half}_{part}");
        let array = [net("A"), net("F"), net("B"), net("T0"), net("T1"), net("T2"), net("T3"), "VCM".into(), "VSS".into()];
        assert_eq!(instance(half)[..9], array, "{half}");
        let switches = instance(&format!("{half}_SWITCHES"));
        assert_eq!(
            switches[..9],
            [half.to_string(), net("B"), net("T0"), net("T1"), net("T2"), net("T3"), net("A"), net("F"), sum.to_string()]
        );
    }
    assert_eq!(instance("REF")[..5], ["SUMP", "SUMN", "CXP", "CXN", "VSS"]);
}

#[test]
fn the_changed_size_of_one_switch_reaches_the_netlist() {
    let switches = Switches { idle: Row::new(2000, 150, 1), ..SWITCHES };
    let bank = Kbank { switches: switches.clone(), ..KBANK };
    let mut found = transistors(&netlist(&bank), "kbank");
    found.sort();
    assert_eq!(found, schematic(&switches));
    assert_ne!(found, schematic(&SWITCHES));
}

#[test]
fn the_nominal_map_rises_with_the_code_and_is_the_half_bank_s() {
    for p in [0.0, 8.07, 20.0] {
        let map = KBANK.nominal(p);
        assert_eq!(map.len(), CODES as usize);
        for (code, k) in map.iter().enumerate() {
            assert_eq!(*k, HALF_BANK.k(code as u32, p, &REFERENCE), "code {code} at p = {p}");
        }
        assert!(map.windows(2).all(|pair| pair[1] > pair[0]), "{map:?}");
    }

    // hand check at p = 8 units: C_B (m0 + c) / ((110 + p) C_X)
    let map = KBANK.nominal(8.0);
    assert!((map[0] - 4.0 * 20.0 / (118.0 * 37.0)).abs() < 1e-12);
    assert!((map[15] - 4.0 * 35.0 / (118.0 * 37.0)).abs() < 1e-12);
    assert!((map[1] - map[0] - 4.0 / (118.0 * 37.0)).abs() < 1e-12);
}

/// Builds a bank and writes its views into out, as `cells` does.
fn write(bank: &Kbank, out: &Path) -> Result<(), Error> {
    let cell: Cell = bank.cell()?;
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder");
    let kit = Kit::open(Path::new(&pdk_root), "sky130A")?;
    views::write_all(&cell.hierarchy()?, out, "a test", &kit)?;
    Ok(())
}

fn refused(name: &str, switches: Switches) -> String {
    let scratch = Scratch::new(name);
    let out = scratch.0.join("out");
    let message = write(&Kbank { switches, ..KBANK }, &out).unwrap_err().to_string();
    assert!(!out.exists(), "{name}: {message}");
    message
}

#[test]
fn a_row_of_no_fingers_is_an_error_that_writes_nothing() {
    let message = refused("no-fingers", Switches { select_nfet: Row::new(2000, 150, 0), ..SWITCHES });
    assert!(message.contains("kbank_select_nfet") && message.contains("at least one finger"), "{message}");
}

#[test]
fn rows_of_unequal_fingers_are_refused() {
    let message = refused("unequal", Switches { far_pfet: Row::new(2000, 200, 2), ..SWITCHES });
    assert!(message.contains("far_pfet") && message.contains("one finger size"), "{message}");
}

#[test]
fn fingers_under_the_kit_width_are_refused() {
    let narrow = Row::new(415, 150, 1);
    let switches = Switches {
        input_nfet: narrow,
        input_pfet: narrow,
        plate_reset: narrow,
        select_nfet: narrow,
        select_pfet: narrow,
        idle: narrow,
        node_reset: narrow,
        far_nfet: narrow,
        far_pfet: narrow,
        far_reset: narrow,
        reference_nfet: narrow,
        reference_pfet: narrow,
        reference_reset: narrow,
    };
    let message = refused("narrow", switches);
    assert!(message.contains("kbank_input_nfet") && message.contains("415 nm wide"), "{message}");
}

#[test]
fn a_first_line_wider_than_its_room_is_refused() {
    // The first line has room between the far switches and the node reset
    // for one more finger of the plate reset, and each finger takes 0.46 um.
    let scratch = Scratch::new("widest");
    write(&Kbank { switches: Switches { plate_reset: Row::new(2000, 150, 9), ..SWITCHES }, ..KBANK }, &scratch.0.join("out"))
        .unwrap();
    let message = refused("too-wide", Switches { plate_reset: Row::new(2000, 150, 10), ..SWITCHES });
    assert!(message.contains("first line") && message.contains("far switches"), "{message}");
}
