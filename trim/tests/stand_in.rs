use std::fs;
use std::process::Command;

use backstage::kbank::{CODES, KBANK, PORTS};
use bench::netlist::{read_netlist, Subcircuit};
use bench::ngspice;
use trim::{deck, Fingers, CELL};

mod common;

fn stand_in(name: &str) -> Subcircuit {
    read_netlist(&fs::read_to_string(common::case(name)).unwrap(), CELL).unwrap()
}

fn capacitance(cell: &Subcircuit, first: &str, second: &str) -> f64 {
    let found: Vec<f64> = cell
        .capacitors
        .iter()
        .filter(|capacitor| {
            let [a, b] = &capacitor.nodes;
            (a == first && b == second) || (a == second && b == first)
        })
        .map(|capacitor| capacitor.farads)
        .collect();
    assert_eq!(found.len(), 1, "{first} to {second}");
    found[0]
}

/// Node A's parasitic in units, read from the stand-in, where the unit is
/// C_X over its count and every half carries the same parasitic.
fn parasitic_units() -> f64 {
    let cell = stand_in("kbank.spice");
    let unit = capacitance(&cell, "XP_B", "SUMP") / KBANK.reference().units as f64;
    let halves: Vec<f64> =
        KBANK.halves().iter().map(|(half, _)| capacitance(&cell, &format!("{half}_A"), "VSS") / unit).collect();
    assert!(halves.iter().all(|p| *p == halves[0]), "{halves:?}");
    halves[0]
}

fn closed_form(code: u32) -> f64 {
    KBANK.half_bank().k(code, parasitic_units(), KBANK.reference())
}

#[test]
fn command_gives_the_closed_form_k_of_the_stand_in() {
    let work = common::folder("trim-stand-in");
    let done = Command::new(env!("CARGO_BIN_EXE_trim"))
        .env("SIGNOFF_HEADER", common::case("header.spice"))
        .env("SIGNOFF_NETLIST", common::case("kbank.spice"))
        .env("SIGNOFF_DIR", &work)
        .output()
        .unwrap();
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap();
    assert_eq!(printed.len(), CODES as usize + 2, "{printed:?}");
    let counts = "trim: kbank: 0 transistors, 0 left out and the rest merged into 0 instances\n";
    assert_eq!(String::from_utf8_lossy(&done.stderr), counts);

    for code in 0..CODES {
        let found = printed[&format!("k_code{code}")];
        assert!((found - closed_form(code)).abs() <= 1e-6, "code {code}: K {found} against {}", closed_form(code));
    }
    let step = closed_form(1) - closed_form(0);
    for name in ["step_max", "step_min"] {
        assert!((printed[name] - step).abs() <= 1e-6, "{name} {} against {step}", printed[name]);
    }

    // the table in the run folder holds the printed K
    let table = fs::read_to_string(work.join("trim.csv")).unwrap();
    let mut rows = table.lines();
    assert_eq!(rows.next(), Some("code,k"));
    for (code, row) in rows.enumerate() {
        let (number, k) = row.split_once(',').unwrap();
        assert_eq!(number.parse::<usize>().unwrap(), code);
        assert_eq!(k.parse::<f64>().unwrap(), printed[&format!("k_code{code}")], "{row}");
    }
    assert_eq!(table.lines().count(), CODES as usize + 1);
}

#[test]
fn merged_fingers_give_the_k_of_the_fingers_apart() {
    let header = common::case("fingers_header.spice");
    let netlist = common::case("fingers.spice");
    let run = |fingers: Fingers| {
        let work = common::folder(&format!("trim-fingers-{fingers:?}"));
        let figures = trim::run(&header, &netlist, &work, CELL, fingers).unwrap();
        (work, figures)
    };
    let (apart_folder, apart) = run(Fingers::AsGiven);
    let (merged_folder, merged) = run(Fingers::Merged);
    for code in 0..CODES as usize {
        let (apart, merged) = (apart.k[code], merged.k[code]);
        assert!((apart - merged).abs() <= 1e-9, "code {code}: K {merged} merged against {apart} apart");
        assert!((merged - closed_form(code as u32)).abs() <= 1e-3 * merged, "code {code}: K {merged}");
    }

    // each deck includes its own netlist, and the merged one the reduction with its counts
    let included = |folder: &std::path::Path| {
        let deck = fs::read_to_string(folder.join("trim.sp")).unwrap();
        deck.lines().filter(|line| line.starts_with(".include ")).nth(1).unwrap().to_string()
    };
    assert!(included(&apart_folder).ends_with("/fingers.spice\""), "{}", included(&apart_folder));
    assert!(included(&merged_folder).ends_with("/reduced.spice\""), "{}", included(&merged_folder));
    assert!(!apart_folder.join("reduced.spice").exists());
    let reduced = fs::read_to_string(merged_folder.join("reduced.spice")).unwrap();
    assert!(reduced.starts_with("* kbank: 12 transistors, 3 left out and the rest merged into 5 instances\n"));
    let node = "xx4p_node0 X4P_A PH2E VSS VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15 m=3 mult=3";
    assert!(reduced.lines().any(|line| line == node), "{reduced}");
}

#[test]
fn every_planted_bank_reads_as_broken() {
    let high = common::row("k_high");
    assert_eq!(high.figure, "trim.k_code15");
    for name in ["late", "floating", "swapped"] {
        let work = common::folder(&format!("trim-{name}"));
        let netlist = common::case(&format!("{name}.spice"));
        let first = fs::read_to_string(&netlist).unwrap().lines().next().unwrap().to_string();
        assert!(first.starts_with("* Planted: "), "{name}: {first}");

        let figures = trim::run(&common::case("header.spice"), &netlist, &work, CELL, Fingers::Merged).unwrap();
        assert!(!high.holds(figures.k[15]), "{name} holds {}: K(15) = {}", high.name, figures.k[15]);
        for (code, k) in figures.k.iter().enumerate() {
            let good = closed_form(code as u32);
            assert!(*k < 0.1 * good, "{name} code {code}: K {k} against {good} when whole");
        }
    }
}

#[test]
fn deck_follows_the_netlists_port_order_and_refuses_other_ports() {
    let header = common::case("header.spice");
    let netlist = common::case("kbank.spice");
    let mut ports: Vec<String> = PORTS.iter().rev().map(|(port, _)| port.to_string()).collect();
    let text = deck(&header, &netlist, "kbank_core", &ports).unwrap();
    let instance = text.lines().find(|line| line.starts_with("xbank ")).unwrap();
    assert_eq!(instance, format!("xbank {} kbank_core", ports.join(" ").to_ascii_lowercase()));
    assert!(!text.to_ascii_lowercase().contains("seed"));
    assert_eq!(text.lines().filter(|line| line.starts_with(".tran ")).count(), 1);
    assert!(text.contains(".options klu\n.options method=gear\n.control\nset num_threads=1\n.endc\n"));

    ports[3] = "TRIMX".to_string();
    let error = deck(&header, &netlist, "kbank_core", &ports).unwrap_err().to_string();
    assert!(error.contains("the ports of kbank_core are") && error.contains("the bench needs"), "{error}");
    ports.truncate(22);
    assert!(deck(&header, &netlist, "kbank_core", &ports).is_err());
}

#[test]
fn run_names_a_missing_cell_or_file() {
    let work = common::folder("trim-missing");
    for fingers in [Fingers::AsGiven, Fingers::Merged] {
        let run = |header: &str, netlist: &str, cell: &str| {
            trim::run(&common::case(header), &common::case(netlist), &work, cell, fingers).unwrap_err().to_string()
        };
        let error = run("header.spice", "kbank.spice", "kcap");
        assert!(error.contains("kcap"), "{error}");
        let error = run("header.spice", "absent.spice", CELL);
        assert!(error.contains("absent.spice"), "{error}");
        let error = run("absent.spice", "kbank.spice", CELL);
        assert!(error.contains("absent.spice"), "{error}");
        assert!(!work.join("trim.sp").exists() && !work.join("reduced.spice").exists());
    }
}

#[test]
fn command_lists_the_couplings_of_the_summing_nodes_and_each_node_a_and_refuses_unknown_arguments() {
    let run = |arguments: &[&str]| Command::new(env!("CARGO_BIN_EXE_trim")).args(arguments).output().unwrap();
    let done = run(&["--couplings", common::case("kbank.spice").to_str().unwrap()]);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let listed = String::from_utf8_lossy(&done.stdout).to_string();
    assert!(listed.lines().any(|line| line == "SUMP XP_B 734.4500"), "{listed}");
    assert!(listed.lines().any(|line| line == "SUMN XN_B 734.4500"), "{listed}");
    for half in ["X4P", "X4N", "I2P", "I2N"] {
        assert!(listed.lines().any(|line| line.starts_with(&format!("{half}_A "))), "{half}: {listed}");
        assert!(listed.lines().any(|line| line.starts_with(&format!("{half}_F "))), "{half}: {listed}");
    }

    for arguments in [vec!["frobnicate"], vec!["--couplings"]] {
        let done = run(&arguments);
        assert!(!done.status.success() && String::from_utf8_lossy(&done.stderr).contains("usage:"), "{arguments:?}");
    }
    let done = Command::new(env!("CARGO_BIN_EXE_trim")).env_remove("SIGNOFF_HEADER").output().unwrap();
    assert!(!done.status.success() && done.stdout.is_empty());
    assert!(String::from_utf8_lossy(&done.stderr).contains("SIGNOFF_HEADER"));
}
