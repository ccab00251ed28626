use std::fs;

use bench::netlist::read_netlist;
use trim::reduce::{kit_mos, reduce, Reduced};

#[allow(dead_code)]
mod common;

const DRIVEN: [&str; 5] = ["A", "G", "H", "VDD", "VSS"];

fn hand() -> String {
    fs::read_to_string(common::case("fingers_hand.spice")).unwrap()
}

/// The cell bank of ports A, B, G and VSS around the given lines.
fn bank(lines: &[&str]) -> String {
    format!(".subckt bank A B G VSS\n{}\n.ends bank\n", lines.join("\n"))
}

fn reduced(lines: &[&str]) -> Reduced {
    reduce(&bank(lines), "bank", &["A", "G", "VSS"]).unwrap()
}

/// The instance lines of a reduced bank.
fn instances(reduced: &Reduced) -> Vec<String> {
    reduced.text.lines().filter(|line| line.starts_with('X')).map(str::to_string).collect()
}

fn parameter(line: &str, key: &str) -> f64 {
    let word = line.split_whitespace().find_map(|word| word.strip_prefix(&format!("{key}="))).unwrap();
    word.parse().unwrap()
}

#[test]
fn the_hand_written_cases_reduce_as_written() {
    let found = reduce(&hand(), "bank", &DRIVEN).unwrap();
    let expected = fs::read_to_string(common::case("fingers_hand.reduced.spice")).unwrap();
    assert_eq!(found.text, expected);
    assert_eq!((found.transistors, found.instances, found.left_out), (15, 10, 2));
    assert_eq!(found.summary("bank"), "bank: 15 transistors, 2 left out and the rest merged into 10 instances");
}

#[test]
fn turned_fingers_keep_their_junctions_on_their_own_nets() {
    let plain = "X1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15";
    let turned = "X2 A G N VSS sky130_fd_pr__nfet_01v8 ad=0.155 pd=1.155 as=0.93 ps=6.93 w=2 l=0.15";
    for (fingers, drain) in [([plain, turned], "N"), ([turned, plain], "A")] {
        let found = reduced(&fingers);
        let lines = instances(&found);
        assert_eq!(lines.len(), 1, "{lines:?}");
        let line = &lines[0];
        assert_eq!(line.split_whitespace().nth(1), Some(drain), "{line}");
        assert!(line.ends_with(" m=2 mult=2"), "{line}");

        // totals on N of 0.62 + 0.93 um2 and 4.62 + 6.93 um, and on A of 0.31 + 0.155 um2 and 2.31 + 1.155 um
        let (on_n, on_a) = if drain == "N" { (["ad", "pd"], ["as", "ps"]) } else { (["as", "ps"], ["ad", "pd"]) };
        let total = |key: &str| 2.0 * parameter(line, key);
        assert!((total(on_n[0]) - 1.55).abs() < 1e-12 && (total(on_n[1]) - 11.55).abs() < 1e-12, "{line}");
        assert!((total(on_a[0]) - 0.465).abs() < 1e-12 && (total(on_a[1]) - 3.465).abs() < 1e-12, "{line}");
    }
}

#[test]
fn a_finger_that_differs_in_more_than_its_junctions_stays_apart() {
    let base = "X1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15";
    let others = [
        "X2 N B A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15",
        "X2 N G A B sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15",
        "X2 N G B VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15",
        "X2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=4 l=0.15",
        "X2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.18",
        "X2 N G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15",
        "X2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15 nf=2",
        "X2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 w=2 l=0.15",
        "X2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15 mult=2",
    ];
    for other in others {
        for fingers in [[base, other], [other, base]] {
            let found = reduced(&fingers);
            assert_eq!(found.text, bank(&fingers), "{fingers:?}");
            assert_eq!((found.transistors, found.instances, found.left_out), (2, 2, 0), "{fingers:?}");
        }
    }

    // the same pair with only its junctions changed merges
    let changed = "X2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15";
    assert_eq!(reduced(&[base, changed]).instances, 1);
}

#[test]
fn fingers_without_w_or_l_or_that_cannot_be_read_stay_as_they_are() {
    let pairs = [
        "X1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 as=0.31 l=0.15",
        "X1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 as=0.31 w=2",
        "X1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 as=0.31 w={2} l=0.15",
        "X1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 as=0.31 w=2 w=2 l=0.15",
        "X1 N G A sky130_fd_pr__nfet_01v8 ad=0.31 as=0.31 w=2 l=0.15",
    ];
    for line in pairs {
        let fingers = [line, &line.replacen("X1", "X2", 1)];
        let found = reduced(&fingers);
        assert_eq!(found.text, bank(&fingers), "{line}");
        assert_eq!(found.left_out, 0, "{line}");
    }
}

#[test]
fn a_transistor_wholly_on_driven_ports_is_left_out_and_one_internal_terminal_keeps_it() {
    let dummy = ["A", "G", "A", "VSS"];
    let line = |nodes: &[&str]| format!("XD {} sky130_fd_pr__pfet_01v8 ad=0.31 as=0.31 w=2 l=0.15", nodes.join(" "));
    let found = reduced(&[&line(&dummy)]);
    assert!(instances(&found).is_empty(), "{}", found.text);
    assert_eq!((found.transistors, found.instances, found.left_out), (1, 0, 1));

    for terminal in 0..4 {
        for other in ["N", "B"] {
            let mut nodes = dummy;
            nodes[terminal] = other;
            let kept = line(&nodes);
            let found = reduced(&[&kept]);
            assert_eq!(found.text, bank(&[&kept]), "{kept}");
            assert_eq!((found.instances, found.left_out), (1, 0), "{kept}");
        }
    }

    // with no driven port nothing is left out
    let found = reduce(&hand(), "bank", &[]).unwrap();
    assert_eq!((found.transistors, found.instances, found.left_out), (15, 12, 0));
    assert!(found.text.contains("\nXD1 A A A VSS ") && found.text.contains("\nXD4 H G VDD VDD "));
}

#[test]
fn only_the_named_cell_is_reduced() {
    let found = reduce(&hand(), "other", &["A", "VSS"]).unwrap();
    assert_eq!((found.transistors, found.instances, found.left_out), (3, 1, 1));
    assert!(found
        .text
        .contains("\nXO2 N A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15 m=2 mult=2\n"));
    assert!(!found.text.contains("XO1") && !found.text.contains("XO3"));
    assert!(found.text.starts_with(&hand()[..hand().find(".ends bank").unwrap()]));
}

#[test]
fn a_missing_cell_or_a_driven_net_that_is_not_a_port_is_an_error() {
    let cases = [
        (hand(), "nocell", vec!["A"], "no subcircuit nocell"),
        (hand() + &bank(&[]), "bank", vec!["A"], "defines bank twice"),
        (hand(), "bank", vec!["A", "N"], "N is not a port of bank"),
        (".subckt bank A VSS\nXD A A A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n".to_string(), "bank", vec!["A"], "no .ends"),
        (String::new(), "bank", vec![], "no subcircuit bank"),
    ];
    for (text, cell, driven, words) in cases {
        let error = reduce(&text, cell, &driven).unwrap_err().to_string();
        assert!(error.contains(words), "{cell} {driven:?}: {error}");
    }
}

#[test]
fn the_reduced_stand_in_reads_back_with_its_ports() {
    let text = fs::read_to_string(common::case("fingers.spice")).unwrap();
    let ports: Vec<String> = read_netlist(&text, "kbank").unwrap().ports;
    let held: Vec<String> = trim::held_ports();
    let found = reduce(&text, "kbank", &held.iter().map(String::as_str).collect::<Vec<_>>()).unwrap();
    assert_eq!(read_netlist(&found.text, "kbank").unwrap().ports, ports);
    assert_eq!((found.transistors, found.instances, found.left_out), (12, 5, 3));
}

#[test]
fn kit_transistors_are_known_by_name() {
    for model in
        ["sky130_fd_pr__nfet_01v8", "SKY130_FD_PR__PFET_01V8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__esd_nfet_g5v0d10v5"]
    {
        assert!(kit_mos(model), "{model}");
    }
    for model in
        ["sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po_0p35", "nokit_nfet", "nfet_01v8", "sky130_fd_pr__nfetx"]
    {
        assert!(!kit_mos(model), "{model}");
    }
}
