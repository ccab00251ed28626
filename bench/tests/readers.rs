use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use backstage::kcap::kcap_ports;
use bench::coefficients::{self, PORTS};
use bench::command::read_cell;
use bench::kwindow;
use bench::ngspice;

mod common;

fn case(name: &str) -> PathBuf {
    common::case("intcap", name)
}

fn folder(name: &str) -> PathBuf {
    common::folder(&format!("readers-{name}"))
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).to_string()
}

/// The intcap bench under signoff's variables, with the folders of `path`
/// searched first for ngspice.
fn intcap(work: &Path, path: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_intcap"));
    command
        .env("SIGNOFF_HEADER", case("header.spice"))
        .env("SIGNOFF_NETLIST", case("intcap.spice"))
        .env("SIGNOFF_DIR", work)
        .env("SIGNOFF_CORNER", "tt");
    if let Some(folder) = path {
        let searched = format!("{}:{}", folder.display(), std::env::var("PATH").unwrap_or_default());
        command.env("PATH", searched);
    }
    command.output().unwrap()
}

/// The log of a good run of the intcap bench on its stand-in, in a folder
/// of the test's own.
fn good_log(name: &str) -> String {
    let work = folder(&format!("{name}-good"));
    let done = intcap(&work, None);
    assert!(done.status.success(), "{}", text(&done.stderr));
    fs::read_to_string(work.join("intcap.log")).unwrap()
}

/// Runs the intcap bench with an ngspice that prints `log` and exits 0.
fn with_log(name: &str, log: &str) -> Output {
    let work = folder(name);
    let fake = work.join("bin");
    fs::create_dir(&fake).unwrap();
    let stub = work.join("stub.log");
    fs::write(&stub, log).unwrap();
    let program = fake.join("ngspice");
    fs::write(&program, format!("#!/bin/sh\ncat '{}'\n", stub.display())).unwrap();
    fs::set_permissions(&program, fs::Permissions::from_mode(0o755)).unwrap();
    intcap(&work, Some(&fake))
}

/// The cause of a run on `log`, which must fail and print no figure.
fn refused(name: &str, log: &str) -> String {
    let done = with_log(name, log);
    assert!(!done.status.success(), "{name}: the bench passed");
    assert!(text(&done.stdout).is_empty(), "{name}: printed {}", text(&done.stdout));
    text(&done.stderr)
}

/// The log with the value of one measure replaced.
fn with_value(log: &str, measure: &str, value: &str) -> String {
    let prefix = format!("{measure} ");
    let mut found = false;
    let edited: String = log
        .lines()
        .map(|line| match line.starts_with(&prefix) {
            true => {
                found = true;
                format!("{measure} = {value}\n")
            }
            false => format!("{line}\n"),
        })
        .collect();
    assert!(found, "the log has no {measure}");
    edited
}

#[test]
fn the_stub_ngspice_passes_a_good_log() {
    let done = with_log("stub", &good_log("stub"));
    assert!(done.status.success(), "{}", text(&done.stderr));
    assert!(text(&done.stdout).contains("coefficient1_min = "));
}

#[test]
fn a_measure_printed_twice_fails() {
    let log = good_log("twice") + "c_x4p_s1p = 1.0e-13\n";
    let error = refused("twice", &log);
    assert!(error.contains("c_x4p_s1p") && error.contains("2 times") && error.contains("1.0e-13"), "{error}");
}

#[test]
fn an_infinite_coefficient_fails() {
    let edited = with_value(&with_value(&good_log("infinite"), "c_x4p_s1p", "5e-324"), "c_x4p_r1p", "0");

    // Hold the antiphase reading of C_I to the edited single drives, so that
    // the superposition check passes and only the infinite a1p is left.
    let cell = read_cell(&case("intcap.spice"), coefficients::CELL).unwrap();
    let values = ngspice::printed(&edited).unwrap();
    let figures = coefficients::figures(&values, coefficients::plates(&cell).unwrap()).unwrap();
    let ci1 = figures.pairs.iter().find(|pair| pair.name == "ci1").unwrap().superposed;
    let log = with_value(&edited, &coefficients::antiphase_measure("ci1"), &format!("{ci1:e}"));

    let error = refused("infinite", &log);
    assert!(error.contains("a1p is inf"), "{error}");
}

#[test]
fn error_lines_without_an_exclamation_mark_fail() {
    let lines = [
        ("fatal", "ERROR: fatal error in ngspice, exit(1)"),
        ("subckt", "Error: unknown subckt: xarray s1p intcap"),
        ("parsed", "Circuit not parsed."),
        ("gmin", "Warning: Dynamic gmin stepping failed"),
    ];
    let log = good_log("lines");
    for (name, line) in lines {
        let error = refused(name, &format!("{line}\n{log}"));
        assert!(error.contains(line), "{name}: {error}");
    }
}

#[test]
fn an_unreadable_value_names_its_line() {
    let log = with_value(&good_log("unreadable"), "c_l1p_r1p", "1.6e-13x");
    let error = refused("unreadable", &log);
    assert!(error.contains("could not be read") && error.contains("c_l1p_r1p = 1.6e-13x"), "{error}");
    assert!(!error.contains("printed no value"), "{error}");
}

/// A stand-in of a cell with one coupling capacitor from each port to VSS,
/// less the net `absent`.
fn coupled(work: &Path, cell: &str, ports: &[String], absent: &str) -> PathBuf {
    let kept: Vec<&String> = ports.iter().filter(|port| !port.eq_ignore_ascii_case(absent)).collect();
    let mut lines = vec![format!(".subckt {cell} {}", kept.iter().map(|port| port.as_str()).collect::<Vec<_>>().join(" "))];
    for (index, port) in kept.iter().enumerate().filter(|(_, port)| !port.eq_ignore_ascii_case("VSS")) {
        lines.push(format!("C{index} {port} VSS 0.5f"));
    }
    lines.push(format!(".ends {cell}"));
    let path = work.join(format!("{cell}.spice"));
    fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

fn couplings(program: &str, netlist: &Path) -> Output {
    Command::new(program).arg("--couplings").arg(netlist).output().unwrap()
}

#[test]
fn the_couplings_of_every_expected_net_are_listed() {
    let work = folder("couplings-whole");
    let ports: Vec<String> = PORTS.iter().map(|port| port.to_string()).collect();
    let done = couplings(env!("CARGO_BIN_EXE_intcap"), &coupled(&work, coefficients::CELL, &ports, ""));
    assert!(done.status.success(), "{}", text(&done.stderr));
    assert_eq!(text(&done.stdout).lines().count(), coefficients::measured().len());

    let done = couplings(env!("CARGO_BIN_EXE_kwindow"), &coupled(&work, kwindow::CELL, &kcap_ports(), ""));
    assert!(done.status.success(), "{}", text(&done.stderr));
    assert_eq!(text(&done.stdout).lines().count(), 6);
}

#[test]
fn a_net_that_a_bench_expects_and_cannot_find_fails() {
    let work = folder("couplings-absent");
    let ports: Vec<String> = PORTS.iter().map(|port| port.to_string()).collect();
    let cases = [
        (env!("CARGO_BIN_EXE_intcap"), coupled(&work, coefficients::CELL, &ports, "L1P"), "L1P"),
        (env!("CARGO_BIN_EXE_kwindow"), coupled(&work, kwindow::CELL, &kcap_ports(), "X4P_A"), "X4P_A"),
    ];
    for (program, netlist, absent) in cases {
        let done = couplings(program, &netlist);
        assert!(!done.status.success(), "{absent}");
        assert!(text(&done.stdout).is_empty(), "{}", text(&done.stdout));
        assert!(text(&done.stderr).contains(&format!("no net {absent}")), "{}", text(&done.stderr));
    }
}

#[test]
fn a_net_without_couplings_fails() {
    let work = folder("couplings-bare");
    let netlist = coupled(&work, kwindow::CELL, &kcap_ports(), "");
    let text_of = fs::read_to_string(&netlist).unwrap();
    let bare: String = text_of.lines().filter(|line| !line.contains(" SUMN VSS ")).map(|line| format!("{line}\n")).collect();
    fs::write(&netlist, bare).unwrap();
    let done = couplings(env!("CARGO_BIN_EXE_kwindow"), &netlist);
    assert!(!done.status.success());
    assert!(text(&done.stderr).contains("no capacitor on the net SUMN"), "{}", text(&done.stderr));
}
