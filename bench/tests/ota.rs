use std::collections::HashMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use bench::ngspice;
use bench::ota::{self, CURRENT_RUN, GAIN_HZ, SUPPLY_HZ, SUPPLY_RUN, VOLTAGE_RUN};

mod common;

// the stand-in's defaults, and the deck's load
const GM: f64 = 3e-3;
const ROUT: f64 = 500e3;
const POLE_HZ: f64 = 200e6;
const SUPPLY_GM: f64 = 1e-6;
const C_I: f64 = 158e-15;
const C_SUMMING: f64 = 316e-15 + 60e-15;
const C_LOAD: f64 = 1.3e-12;

/// The behavioural stand-ins of tests/cases/ota with some parameters of
/// the OTA's .subckt line changed.
fn stand_in(changes: &[(&str, f64)]) -> String {
    let text = fs::read_to_string(common::case("ota", "behavioural.spice")).unwrap();
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if !line.starts_with(".subckt ota ") {
                return line.to_string();
            }
            let words: Vec<String> = line
                .split_whitespace()
                .map(|word| {
                    let key = word.split_once('=').map(|(key, _)| key);
                    match changes.iter().find(|(name, _)| Some(*name) == key) {
                        Some((name, value)) => {
                            found += 1;
                            format!("{name}={value:e}")
                        }
                        None => word.to_string(),
                    }
                })
                .collect();
            words.join(" ")
        })
        .collect();
    assert_eq!(found, changes.len(), "{changes:?}");
    lines.join("\n")
}

/// Runs bench/decks/ota.sp as signoff does, with `header` and `cells` in
/// place of the models and the extracted cells, in a folder of the test's
/// own.
fn run_in(test: &str, header: &str, cells: &str) -> (PathBuf, ngspice::Result<HashMap<String, f64>>) {
    let folder = common::folder(&format!("ota-{test}"));
    let path = common::deck_run(&folder, test, "ota.sp", header, cells);
    let values = ngspice::run(&path, &folder.join("run.log")).and_then(|output| ngspice::printed(&output));
    (folder, values)
}

fn run(test: &str, cells: &str) -> (PathBuf, HashMap<String, f64>) {
    let (folder, values) = run_in(test, "", cells);
    (folder, values.unwrap_or_else(|error| panic!("{test}: {error}")))
}

/// Runs the deck and requires it to end with `words` in its log, before
/// any AC run has written a file.
fn voided(test: &str, cells: &str, words: &str) {
    let (folder, values) = run_in(test, "", cells);
    assert!(values.is_err(), "{test}: the run gave {values:?}");
    let log = fs::read_to_string(folder.join("run.log")).unwrap();
    assert!(log.contains(words), "{test}: no '{words}' in\n{log}");
    assert!(!folder.join(VOLTAGE_RUN).exists(), "{test}: an AC run went on");
}

/// The stand-in's gain and loop gain in closed form. In the differential half
/// circuit the summing node divides the output by beta = C_I / (C_I + C_s),
/// and the output sees C_load and C_I in series with C_s, so
/// T = gm rout beta / ((1 + s / p2) (1 + s rout C_out)).
struct Hand {
    gain_db: f64,
    pm_deg: f64,
    psrr_db: f64,
}

fn hand() -> Hand {
    let beta = C_I / (C_I + C_SUMMING);
    let output = C_LOAD + C_I * C_SUMMING / (C_I + C_SUMMING);
    let dc = GM * ROUT;

    // |T| = 1 where (1 + a w^2)(1 + b w^2) = (dc beta)^2, a quadratic in w^2
    let a = (1.0 / (2.0 * PI * POLE_HZ)).powi(2);
    let b = (ROUT * output).powi(2);
    let k = dc * beta;
    let squared = (-(a + b) + ((a + b).powi(2) - 4.0 * a * b * (1.0 - k * k)).sqrt()) / (2.0 * a * b);
    let crossing = squared.sqrt();
    let pm_deg = 180.0 - (crossing * a.sqrt()).atan().to_degrees() - (crossing * b.sqrt()).atan().to_degrees();

    // the supply reaches OUTP through 1 F into 1 ohm
    let pole = |hz: f64| (1.0 + (hz / POLE_HZ).powi(2)).sqrt();
    let omega = 2.0 * PI * SUPPLY_HZ;
    let high_pass = omega / (1.0 + omega * omega).sqrt();
    Hand {
        gain_db: 20.0 * (dc / pole(GAIN_HZ)).log10(),
        pm_deg,
        psrr_db: 20.0 * (GM / (pole(SUPPLY_HZ) * SUPPLY_GM * high_pass)).log10(),
    }
}

fn defaults() -> String {
    stand_in(&[("gm", GM), ("rout", ROUT), ("pole", POLE_HZ), ("supply_gm", SUPPLY_GM)])
}

#[test]
fn figures_of_the_stand_in_agree_with_the_hand_calculation() {
    let (folder, values) = run("hand", &defaults());
    let figures = ota::run(&folder).unwrap();
    let hand = hand();
    assert!((figures.dc_gain_db - hand.gain_db).abs() < 0.1, "{figures:?} against {}", hand.gain_db);
    assert!((figures.pm_deg - hand.pm_deg).abs() < 1.0, "{figures:?} against {}", hand.pm_deg);
    assert!((figures.psrr_db - hand.psrr_db).abs() < 0.1, "{figures:?} against {}", hand.psrr_db);
    assert!(ngspice::value(&values, "offset_mv").unwrap().abs() < 1e-6, "{values:?}");
}

#[test]
fn offset_has_the_sign_of_the_input_it_stands_for() {
    // OUTP - OUTN = A (INP - INN + offset), with the offset on either input
    for (test, side, expected) in [("offset-p", "offset_p", 3.0), ("offset-n", "offset_n", -3.0)] {
        let (_, values) = run(test, &stand_in(&[(side, 3e-3)]));
        let found = ngspice::value(&values, "offset_mv").unwrap();
        assert!((found - expected).abs() < 1e-4, "{side}: {found} mV");
    }
}

#[test]
fn an_output_just_past_0_3_v_from_vcm_ends_the_run() {
    for (index, stuck) in [0.61, 1.19].into_iter().enumerate() {
        run(&format!("stuck-inside-{index}"), &stand_in(&[("follow", 0.0), ("stuck", stuck)]));
    }
    for (index, stuck) in [0.59, 1.21].into_iter().enumerate() {
        let cells = stand_in(&[("follow", 0.0), ("stuck", stuck)]);
        voided(&format!("stuck-outside-{index}"), &cells, "more than 0.3 V from VCM");
    }
}

#[test]
fn a_tail_just_outside_0_052_ma_to_0_78_ma_ends_the_run() {
    for (index, tail) in [0.053e-3, 0.779e-3].into_iter().enumerate() {
        run(&format!("tail-inside-{index}"), &stand_in(&[("tail", tail)]));
    }
    for (index, tail) in [0.051e-3, 0.781e-3].into_iter().enumerate() {
        voided(&format!("tail-outside-{index}"), &stand_in(&[("tail", tail)]), "tail current is outside");
    }
}

#[test]
fn outputs_that_the_servo_leaves_over_1_mv_apart_end_the_run() {
    // without gm the servo cannot move the outputs, which sit rout times a current apart
    let apart = |volts: f64| stand_in(&[("gm", 0.0), ("output_current", volts / ROUT)]);
    run("apart-inside", &apart(0.99e-3));
    voided("apart-outside", &apart(1.01e-3), "more than 1 mV apart");
}

#[test]
fn deck_fails_on_a_missing_or_garbled_cell() {
    let bias = defaults().find(".subckt ota_bias").unwrap();
    voided("missing", &defaults()[..bias], "unknown subckt");

    let garbled = defaults().replace("rout_p OUTP common {rout}", "rout_p OUTP");
    voided("garbled", &garbled, "too few nodes");
}

/// Runs the figure program as signoff does, in a copy of a good run's files
/// with `change` made to one of them.
fn program(test: &str, change: impl FnOnce(&Path)) -> (bool, String, String) {
    let (good, _) = run(&format!("{test}-run"), &defaults());
    let folder = common::folder(&format!("ota-{test}"));
    for name in [VOLTAGE_RUN, CURRENT_RUN, SUPPLY_RUN] {
        fs::copy(good.join(name), folder.join(name)).unwrap();
    }
    change(&folder);
    let done = Command::new(env!("CARGO_BIN_EXE_ota")).env("SIGNOFF_DIR", &folder).output().unwrap();
    let text = |bytes: &[u8]| String::from_utf8_lossy(bytes).to_string();
    (done.status.success(), text(&done.stdout), text(&done.stderr))
}

fn edit(folder: &Path, name: &str, change: impl FnOnce(String) -> String) {
    let path = folder.join(name);
    fs::write(&path, change(fs::read_to_string(&path).unwrap())).unwrap();
}

#[test]
fn program_prints_the_three_figures_of_a_good_run() {
    let (success, stdout, stderr) = program("program-good", |_| {});
    assert!(success, "{stderr}");
    let names: Vec<&str> = stdout.lines().filter_map(|line| line.split_once(" = ").map(|(name, _)| name)).collect();
    assert_eq!(names, ["dc_gain_db", "pm_deg", "psrr_db"], "{stdout}");
}

#[test]
fn program_reads_a_folder_argument_and_needs_one_or_signoff_dir() {
    let (folder, _) = run("program-argument", &defaults());
    let done = Command::new(env!("CARGO_BIN_EXE_ota")).env_remove("SIGNOFF_DIR").arg(&folder).output().unwrap();
    assert!(done.status.success() && String::from_utf8_lossy(&done.stdout).contains("pm_deg = "));

    let done = Command::new(env!("CARGO_BIN_EXE_ota")).env_remove("SIGNOFF_DIR").output().unwrap();
    assert!(!done.status.success() && done.stdout.is_empty());
    assert!(String::from_utf8_lossy(&done.stderr).contains("SIGNOFF_DIR is not set"));
}

fn refused(test: &str, change: impl FnOnce(&Path), words: &str) {
    let (success, stdout, stderr) = program(&format!("program-{test}"), change);
    assert!(!success && stdout.is_empty(), "{test}: {stdout}");
    assert!(stderr.contains(words), "{test}: {stderr}");
}

/// A file of a good run, what to change in its text, and words of the error.
type Edit = (&'static str, &'static str, fn(String) -> String, &'static str);

fn swap_two_rows(text: String) -> String {
    let mut lines: Vec<&str> = text.lines().collect();
    lines.swap(5, 6);
    lines.join("\n")
}

#[test]
fn program_fails_without_a_figure_on_a_missing_or_broken_file() {
    refused("missing", |folder| fs::remove_file(folder.join(CURRENT_RUN)).unwrap(), "ota_current.data");

    let edits: [Edit; 6] = [
        ("empty", SUPPLY_RUN, |_| String::new(), "is empty"),
        ("truncated", VOLTAGE_RUN, |text| text[..text.len() - 30].to_string(), "values where the header names"),
        ("garbled", CURRENT_RUN, |text| text.replacen("e-0", "x-0", 1), "not a finite number"),
        ("not-finite", VOLTAGE_RUN, |text| text.replacen("e-0", "e+999", 1), "not a finite number"),
        (
            "short",
            SUPPLY_RUN,
            |text| text.lines().take(100).map(|line| format!("{line}\n")).collect(),
            "does not hold the frequencies",
        ),
        ("order", VOLTAGE_RUN, swap_two_rows, "does not follow"),
    ];
    for (test, name, change, words) in edits {
        refused(test, |folder| edit(folder, name, change), words);
    }
}

#[test]
fn program_fails_where_the_loop_gain_never_falls_through_1() {
    // a loop gain well over 1 at 1 GHz
    let (folder, _) = run("no-crossing", &stand_in(&[("gm", 3e3), ("rout", 0.5), ("pole", 1e12)]));
    let error = ota::run(&folder).unwrap_err().to_string();
    assert!(error.contains("does not fall through 1"), "{error}");
}

/// The header that signoff writes for the kit at tt.
fn kit_header() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder");
    let models = format!("{root}/sky130A/libs.tech/combined");
    let mut lines: Vec<String> =
        ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
            .map(|param| format!(".param {param}"))
            .to_vec();
    for file in [
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
    ] {
        lines.push(format!(".include {models}/{file}"));
    }
    lines.push(".temp 27".to_string());
    lines.join("\n")
}

#[test]
fn transistor_stand_in_at_tt_is_on_and_measured() {
    let cells = fs::read_to_string(common::case("ota", "transistors.spice")).unwrap();
    let (folder, values) = run_in("transistors", &kit_header(), &cells);
    let values = values.unwrap();
    let figures = ota::run(&folder).unwrap();
    assert!(ngspice::value(&values, "offset_mv").unwrap().abs() < 0.01, "{values:?}");
    assert!((60.0..66.0).contains(&figures.dc_gain_db), "{figures:?}");
    assert!((60.0..100.0).contains(&figures.pm_deg), "{figures:?}");
    assert!(figures.psrr_db > 100.0, "{figures:?}");
}
