use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use backstage::kcap::{kcap_ports, HALF_BANK, HALVES, REFERENCE};
use bench::kwindow::{self, CELL, CODES};
use bench::netlist::{self, coupling, read_netlist};
use bench::ngspice;

mod common;

const PARASITICS_FF: [(&str, f64); 4] = [("x4p", 10.5), ("x4n", 25.0), ("i2p", 5.0), ("i2n", 40.0)];
const UNIT_FF: f64 = 19.845;
const SUMN_REFERENCE_FF: f64 = 2.0;

/// Coupling of each node A to the summing node that its half does not feed,
/// from the case folder's parasitics.
const OTHER_SUMMING_FF: [f64; 4] = [0.5, 0.0, 0.0, 0.0];

fn case(name: &str) -> PathBuf {
    common::case("kwindow", name)
}

fn read(name: &str) -> Result<netlist::Subcircuit, netlist::Error> {
    read_netlist(&fs::read_to_string(case(name)).unwrap(), CELL)
}

/// K by the hand calculation, with the larger reference into SUMN. A
/// coupling from node A to the other summing node counts against C_B, since
/// the front quantizer takes the difference of the two.
fn hand_k(half: usize, code: u32) -> f64 {
    let (_, parasitic_ff) = PARASITICS_FF[half];
    let cb = HALF_BANK.cb as f64;
    let k = HALF_BANK.k(code, parasitic_ff / UNIT_FF, &REFERENCE) * (cb - OTHER_SUMMING_FF[half] / UNIT_FF) / cb;
    let reference = REFERENCE.units as f64;
    match HALVES[half].1 {
        "SUMN" => k * reference / (reference + SUMN_REFERENCE_FF / UNIT_FF),
        _ => k,
    }
}

/// The stand-in of the extracted kcap: ideal units in the typed counts, with
/// the hand-written parasitics of the case folder.
fn stand_in(folder: &Path, ports: &[String], extra: &str) -> PathBuf {
    let unit = "sky130_fd_pr__cap_mim_m3_1 w=3 l=3";
    let mut lines = vec![format!(".subckt kcap {}", ports.join(" "))];
    lines.push(format!("Xref_p SUMP XP {unit} m={}", REFERENCE.units));
    lines.push(format!("Xref_n SUMN XN {unit} m={}", REFERENCE.units));
    for (half, summing) in HALVES {
        lines.push(format!("X{half}_cb {summing} {half}_A {unit} m={}", HALF_BANK.cb));
        lines.push(format!("X{half}_m0 {half}_A {half}_B {unit} m={}", HALF_BANK.m0));
        for (bit, units) in HALF_BANK.trim.iter().enumerate() {
            lines.push(format!("X{half}_t{bit} {half}_A {half}_T{bit} {unit} m={units}"));
        }
        lines.push(format!("X{half}_md {half}_A VCM {unit} m={}", HALF_BANK.md));
    }
    lines.push(fs::read_to_string(case("parasitics.spice")).unwrap());
    lines.push(extra.to_string());
    lines.push(".ends kcap".to_string());
    let path = folder.join("kcap.spice");
    fs::write(&path, lines.join("\n")).unwrap();
    path
}

fn close(found: f64, expected: f64, tolerance: f64) -> bool {
    (found - expected).abs() <= tolerance * expected.abs()
}

#[test]
fn reader_sums_every_piece_of_node_a() {
    let cell = read("pieces.spice").unwrap();
    assert_eq!(cell.ports, kcap_ports());
    let expected = [("X4P_A", 4.5), ("X4N_A", 21.5), ("I2P_A", 6.0), ("I2N_A", 4.5)];
    for (net, femtofarads) in expected {
        let found = coupling(&cell, net).unwrap() * 1e15;
        assert!((found - femtofarads).abs() < 1e-9, "{net}: {found} fF, not {femtofarads} fF");
    }
}

#[test]
fn couplings_gather_the_pieces_of_each_net() {
    let cell = read("pieces.spice").unwrap();
    let couplings = netlist::couplings(&cell, "X4N_A").unwrap();
    let total: f64 = couplings.iter().map(|(_, farads)| farads).sum();
    assert!((total * 1e15 - 21.5).abs() < 1e-9, "{couplings:?}");
    assert!(couplings.iter().all(|(net, _)| !net.contains("__") && net != "X4N_A"), "{couplings:?}");
    assert!(couplings.windows(2).all(|pair| pair[0].1 >= pair[1].1), "{couplings:?}");
}

#[test]
fn reader_rejects_what_it_cannot_read() {
    let cases = [
        ("garbled.spice", "line 3"),
        ("included.spice", ".include"),
        ("stray.spice", "line 3"),
        ("unended.spice", "no .ends"),
        ("other.spice", "no subcircuit kcap"),
    ];
    for (name, words) in cases {
        let error = read(name).unwrap_err();
        assert!(error.to_string().contains(words), "{name}: {error}");
    }
}

#[test]
fn missing_files_are_errors() {
    let work = common::folder("kwindow-missing");
    let absent = case("absent.spice");
    let error = kwindow::run(&case("header.spice"), &absent, &work).unwrap_err();
    assert!(error.to_string().contains("absent.spice"), "{error}");
    let error = kwindow::run(&absent, &case("pieces.spice"), &work).unwrap_err();
    assert!(error.to_string().contains("absent.spice"), "{error}");
}

#[test]
fn bench_recovers_k_and_p_of_the_stand_in() {
    let work = common::folder("kwindow-stand-in");
    let netlist = stand_in(&work, &kcap_ports(), "");
    let figures = kwindow::run(&case("header.spice"), &netlist, &work).unwrap();
    assert!(close(figures.c_unit_ff, UNIT_FF, 1e-6), "unit {} fF", figures.c_unit_ff);

    // every code of every half against the hand calculation
    let mut curves = Vec::new();
    for (index, (half, (name, parasitic_ff))) in figures.halves.iter().zip(PARASITICS_FF).enumerate() {
        assert_eq!(half.name, name);
        assert!((half.p_netlist_ff - parasitic_ff).abs() < 1e-9, "{name}: netlist {} fF", half.p_netlist_ff);
        assert!((half.p_ff - parasitic_ff).abs() < 0.01, "{name}: simulated {} fF", half.p_ff);
        assert!((half.p_units - parasitic_ff / UNIT_FF).abs() < 0.001, "{name}: {} units", half.p_units);
        let k: Vec<f64> = (0..CODES).map(|code| hand_k(index, code)).collect();
        for (code, (found, expected)) in half.k.iter().zip(&k).enumerate() {
            assert!(close(*found, *expected, 1e-5), "{name} code {code}: K {found} against {expected}");
        }
        assert_eq!(half.k.len(), k.len());
        curves.push(k);
    }

    // the window, against the same calculation
    let expected = kwindow::window(&curves).unwrap();
    let found = &figures.window;
    assert!(close(found.k_code0, expected.k_code0, 1e-5), "{found:?} against {expected:?}");
    assert!(close(found.k_code15, expected.k_code15, 1e-5), "{found:?} against {expected:?}");
    assert!(close(found.step_max, expected.step_max, 1e-3), "{found:?} against {expected:?}");
    assert!(close(found.step_min, expected.step_min, 1e-3), "{found:?} against {expected:?}");
    assert!(kwindow::agreement(&figures).is_ok());

    // a measure that ngspice did not print, or printed as nan
    let log = fs::read_to_string(work.join("kwindow.log")).unwrap();
    let cell = read_netlist(&fs::read_to_string(&netlist).unwrap(), CELL).unwrap();
    let missing: String =
        log.lines().filter(|line| !line.starts_with("x4n_t1_down_sump_b ")).map(|line| format!("{line}\n")).collect();
    let error = kwindow::figures(&ngspice::printed(&missing).unwrap(), &cell).unwrap_err();
    assert!(error.to_string().contains("x4n_t1_down_sump_b"), "{error}");
    let garbled: String = log
        .lines()
        .map(|line| if line.starts_with("c_unit_ff ") { "c_unit_ff = nan\n".to_string() } else { format!("{line}\n") })
        .collect();
    let error = kwindow::figures(&ngspice::printed(&garbled).unwrap(), &cell).unwrap_err();
    assert!(error.to_string().contains("c_unit_ff"), "{error}");
}

#[test]
fn bench_reads_ports_by_name() {
    let work = common::folder("kwindow-reversed");
    let mut ports = kcap_ports();
    ports.reverse();
    let netlist = stand_in(&work, &ports, "");
    let figures = kwindow::run(&case("header.spice"), &netlist, &work).unwrap();
    let k = (0..HALVES.len()).map(|half| hand_k(half, 0)).fold(0.0, f64::max);
    assert!(close(figures.window.k_code0, k, 1e-5), "{} against {k}", figures.window.k_code0);

    ports.pop();
    let error = kwindow::deck(&case("header.spice"), &netlist, &ports).unwrap_err();
    assert!(error.to_string().contains("the bench needs"), "{error}");
}

#[test]
fn k_of_a_half_wired_to_the_wrong_summing_node_reads_negative() {
    let work = common::folder("kwindow-uncrossed");
    let netlist = stand_in(&work, &kcap_ports(), "");
    let text = fs::read_to_string(&netlist).unwrap().replace("XX4P_cb SUMN X4P_A", "XX4P_cb SUMP X4P_A");
    fs::write(&netlist, text).unwrap();
    let figures = kwindow::run(&case("header.spice"), &netlist, &work).unwrap();

    // Into SUMP the half's charge has the sign of XP's, and X4P's node A
    // couples 0.5 fF to SUMP already, so C_B and that coupling now add.
    let half = &figures.halves[0];
    let expected = -hand_k(0, 15) * (HALF_BANK.cb as f64 + 0.5 / UNIT_FF) / (HALF_BANK.cb as f64 - 0.5 / UNIT_FF);
    assert!(close(half.k[15], expected, 1e-5), "K(15) of x4p is {}, not {expected}", half.k[15]);
    assert!(half.k.windows(2).all(|pair| pair[1] < pair[0]), "{:?}", half.k);
    assert!(figures.window.k_code15 < 0.0 && figures.window.step_min < 0.0, "{:?}", figures.window);
    for other in &figures.halves[1..] {
        assert!(other.k.iter().all(|k| *k > 0.0), "{}: {:?}", other.name, other.k);
    }
}

#[test]
fn command_prints_figures_and_fails_on_disagreement() {
    let work = common::folder("kwindow-command");
    let netlist = stand_in(&work, &kcap_ports(), "");
    let run = |netlist: &Path, header: &Path| {
        Command::new(env!("CARGO_BIN_EXE_kwindow"))
            .env("SIGNOFF_HEADER", header)
            .env("SIGNOFF_NETLIST", netlist)
            .env("SIGNOFF_DIR", &work)
            .output()
            .unwrap()
    };
    let done = run(&netlist, &case("header.spice"));
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap();
    let mut names =
        vec!["k_code0", "k_code15", "step_max", "step_min", "c_unit_ff"].into_iter().map(String::from).collect::<Vec<_>>();
    for (half, _) in PARASITICS_FF {
        names.extend([format!("p_units_{half}"), format!("p_ff_{half}"), format!("p_netlist_ff_{half}")]);
    }
    for name in &names {
        assert!(printed.get(name).is_some_and(|value| value.is_finite()), "{name} not printed");
    }
    assert_eq!(printed.len(), names.len());

    // A unit more on node A is no parasitic of the netlist, so the two
    // figures part by 20 fF.
    let netlist = stand_in(&work, &kcap_ports(), "Xextra X4N_A VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3");
    let done = run(&netlist, &case("header.spice"));
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("x4n simulated"));

    // without the unit's model ngspice stops
    let empty = work.join("empty.spice");
    fs::write(&empty, "").unwrap();
    let done = run(&netlist, &empty);
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("ngspice"), "{}", String::from_utf8_lossy(&done.stderr));
}

#[test]
fn command_refuses_unknown_arguments_and_names_a_missing_netlist() {
    let run = |arguments: &[&str]| Command::new(env!("CARGO_BIN_EXE_kwindow")).args(arguments).output().unwrap();
    for arguments in [vec!["frobnicate"], vec!["--couplings"], vec!["--couplings", "a.spice", "b.spice"]] {
        let done = run(&arguments);
        assert!(!done.status.success(), "{arguments:?}");
        assert!(String::from_utf8_lossy(&done.stderr).contains("usage:"), "{arguments:?}");
    }
    let absent = case("absent.spice");
    let done = run(&["--couplings", absent.to_str().unwrap()]);
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("absent.spice"), "{}", String::from_utf8_lossy(&done.stderr));

    let done = run(&["--couplings", case("pieces.spice").to_str().unwrap()]);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    assert!(String::from_utf8_lossy(&done.stdout).lines().any(|line| line.starts_with("X4N_A VSS ")));
}
