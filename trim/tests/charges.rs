use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::Path;
use std::process::{Command, Output};

use bench::command::plain;
use bench::ngspice;
use trim::{read_output, report, schedule, Drive, Figures, VIN};

mod common;

const REFERENCE_FC: f64 = 1469.0;
const NOMINAL_STEP: f64 = 0.00098;

/// The measures of a run with the given K curve, as ngspice prints them:
/// two readings of the running integral, which reaches thousands of fC,
/// and the charge between them with twelve digits after the point. C_X delivers `reference` fC between its two
/// levels, every level's readings start from a baseline of their own, and
/// both summing nodes take the same injected charge, which the differential
/// charge drops.
fn output(k: &[f64], reference: f64) -> String {
    let mut lines = vec!["Circuit: trim: K of every trim code of kbank".to_string()];
    for (index, level) in schedule().iter().enumerate() {
        let half = level.volts / VIN / 2.0;
        let differential = match level.drive {
            Drive::Reference => reference * half,
            Drive::Code(code) => -2.0 * k[code as usize] * reference * half,
        };
        let baseline = 1800.0 - 7.5 * index as f64;
        for (summing, sign) in [("SUMP", 1.0), ("SUMN", -1.0)] {
            let name = level.measure(summing);
            let before = sign * baseline;
            let after = before + sign * differential / 2.0 + 0.37;
            lines.push(format!("{name}_a = {before:.6e}"));
            lines.push(format!("{name}_b = {after:.6e}"));
            lines.push(format!("{name} = {:.12e}", after - before));
        }
    }
    lines.join("\n") + "\n"
}

fn read(text: &str) -> Result<Figures, String> {
    read_output(text).map_err(|error| error.to_string())
}

fn curve(first: f64, steps: &[f64]) -> Vec<f64> {
    let mut k = vec![first];
    for step in steps {
        k.push(k[k.len() - 1] + step);
    }
    k
}

/// Steps all nominal but one, from code 7 to 8.
fn steps_with(middle: f64) -> Vec<f64> {
    let mut steps = vec![NOMINAL_STEP; 15];
    steps[7] = middle;
    steps
}

#[test]
fn figures_recover_the_curve_through_baselines_and_injection() {
    let k = curve(
        0.0196,
        &[
            0.00099, 0.00097, 0.00096, 0.00098, 0.00095, 0.00099, 0.00097, 0.00100, 0.00096, 0.00098, 0.00097, 0.00099, 0.00096,
            0.00098, 0.00097,
        ],
    );
    let found = read(&output(&k, REFERENCE_FC)).unwrap();
    assert_eq!(found.k.len(), k.len());
    for (code, (found, expected)) in found.k.iter().zip(&k).enumerate() {
        assert!((found - expected).abs() < 1e-12, "code {code}: {found} against {expected}");
    }
    assert!((found.step_max - 0.00100).abs() < 1e-12, "{found:?}");
    assert!((found.step_min - 0.00095).abs() < 1e-12, "{found:?}");

    let names: Vec<String> = report(&found).into_iter().map(|(name, _)| name).collect();
    let mut expected: Vec<String> = (0..16).map(|code| format!("k_code{code}")).collect();
    expected.extend(["step_max".to_string(), "step_min".to_string()]);
    assert_eq!(names, expected);
}

#[test]
fn figures_take_the_charges_and_not_the_readings() {
    let k = curve(0.0196, &[NOMINAL_STEP; 15]);
    let good = output(&k, REFERENCE_FC);
    let readings_zeroed: String = good
        .lines()
        .map(|line| match line.split_once(" = ") {
            Some((name, _)) if name.ends_with("_a") || name.ends_with("_b") => format!("{name} = 0\n"),
            _ => format!("{line}\n"),
        })
        .collect();
    assert_ne!(readings_zeroed, good);
    assert_eq!(read(&readings_zeroed).unwrap(), read(&good).unwrap());
}

#[test]
fn each_row_fails_just_past_its_limit_and_holds_just_inside() {
    let rows = ["k_low", "k_high", "k_step", "k_monotonic"].map(common::row);
    let near = 1e-5;
    let low = rows[0].max.unwrap();
    let high = rows[1].min.unwrap();
    let step = rows[2].max.unwrap();
    let monotonic = rows[3].min.unwrap();

    // each pair of curves is just past one row and just inside it
    let cases = [
        (0, curve(low * (1.0 + near), &[NOMINAL_STEP; 15]), curve(low * (1.0 - near), &[NOMINAL_STEP; 15])),
        (
            1,
            curve(high * (1.0 - near) - 15.0 * NOMINAL_STEP, &[NOMINAL_STEP; 15]),
            curve(high * (1.0 + near) - 15.0 * NOMINAL_STEP, &[NOMINAL_STEP; 15]),
        ),
        (2, curve(0.0196, &steps_with(step * (1.0 + near))), curve(0.0196, &steps_with(step * (1.0 - near)))),
        (3, curve(0.0199, &steps_with(monotonic * (1.0 - near))), curve(0.0199, &steps_with(monotonic * (1.0 + near)))),
    ];
    for (past_row, past, inside) in cases {
        for (k, failing) in [(past, Some(past_row)), (inside, None)] {
            let printed = report(&read(&output(&k, REFERENCE_FC)).unwrap());
            for (index, row) in rows.iter().enumerate() {
                let figure = row.figure.strip_prefix("trim.").unwrap();
                let (_, value) = printed.iter().find(|(name, _)| name == figure).unwrap();
                let shown: f64 = plain(*value).parse().unwrap();
                assert_eq!(row.holds(shown), failing != Some(index), "{}: {figure} = {}", row.name, plain(*value));
            }
        }
    }
}

#[test]
fn the_largest_and_smallest_steps_are_found_in_both_orders() {
    let mut steps = vec![0.00097; 15];
    steps[0] = 0.00099;
    steps[14] = 0.00052;
    let mut reversed = steps.clone();
    reversed.reverse();
    for order in [steps, reversed] {
        let found = read(&output(&curve(0.0196, &order), REFERENCE_FC)).unwrap();
        assert!((found.step_max - 0.00099).abs() < 1e-12, "{order:?}: {found:?}");
        assert!((found.step_min - 0.00052).abs() < 1e-12, "{order:?}: {found:?}");
    }

    // a falling step is the least, with its sign
    let found = read(&output(&curve(0.0196, &steps_with(-0.0003)), REFERENCE_FC)).unwrap();
    assert!((found.step_min + 0.0003).abs() < 1e-12, "{found:?}");
}

#[test]
fn a_reference_charge_that_is_not_positive_gives_no_figures() {
    let k = curve(0.0196, &[NOMINAL_STEP; 15]);
    for reference in [0.0, -REFERENCE_FC] {
        let error = read(&output(&k, reference)).unwrap_err();
        assert!(error.contains("C_X delivers"), "{reference}: {error}");
    }
}

/// The good output with each line passed through `change`.
fn changed(change: impl Fn(&str) -> Option<String>) -> String {
    let text = output(&curve(0.0196, &[NOMINAL_STEP; 15]), REFERENCE_FC);
    text.lines().filter_map(change).map(|line| line + "\n").collect()
}

/// Outputs that must give no figures, each with words that its error names.
fn broken() -> Vec<(&'static str, String, &'static str)> {
    let good = output(&curve(0.0196, &[NOMINAL_STEP; 15]), REFERENCE_FC);
    let replace = |prefix: &'static str, value: &'static str| {
        move |line: &str| {
            Some(if line.starts_with(&format!("{prefix} ")) { format!("{prefix} = {value}") } else { line.to_string() })
        }
    };
    vec![
        ("missing", changed(|line| (!line.starts_with("code9_down_sumn ")).then(|| line.to_string())), "code9_down_sumn"),
        ("garbled", changed(replace("code3_up_sump", "1.2x5e2")), "code3_up_sump"),
        ("failed", changed(replace("ref_up_sump", "failed")), "ref_up_sump"),
        ("nan", changed(replace("code15_up_sumn", "nan")), "code15_up_sumn"),
        ("reading", changed(replace("code4_down_sumn_b", "failed")), "code4_down_sumn_b"),
        (
            "repeated",
            changed(|line| Some(if line.starts_with("code0_up_sump ") { format!("{line}\n{line}") } else { line.to_string() })),
            "code0_up_sump",
        ),
        (
            "rounded",
            changed(|line| {
                let (name, value) = line.split_once(" = ")?;
                let rounded = match value.parse::<f64>() {
                    Ok(charge) if !name.ends_with("_a") && !name.ends_with("_b") => format!("{charge:.6e}"),
                    _ => value.to_string(),
                };
                Some(format!("{name} = {rounded}"))
            }),
            "6 digits after the point",
        ),
        ("truncated", good[..good.len() / 2].to_string(), "printed no value"),
        ("empty", String::new(), "printed no value"),
    ]
}

#[test]
fn a_missing_garbled_or_truncated_output_gives_no_figures() {
    for (what, text, words) in broken() {
        let error = read(&text).unwrap_err();
        assert!(error.contains(words), "{what}: {error}");
    }
}

/// Runs the command with a stand-in for ngspice that prints `text` and exits
/// with `status`, in a folder of the test's own.
fn run_with_output(test: &str, text: &str, status: i32) -> Output {
    let work = common::folder(test);
    let printed = work.join("printed.txt");
    fs::write(&printed, text).unwrap();
    let program = work.join("ngspice");
    fs::write(&program, format!("#!/bin/sh\ncat '{}'\nexit {status}\n", printed.display())).unwrap();
    fs::set_permissions(&program, fs::Permissions::from_mode(0o755)).unwrap();

    let path = format!("{}:{}", work.display(), std::env::var("PATH").unwrap());
    Command::new(env!("CARGO_BIN_EXE_trim"))
        .env("PATH", path)
        .env("SIGNOFF_HEADER", common::case("header.spice"))
        .env("SIGNOFF_NETLIST", common::case("kbank.spice"))
        .env("SIGNOFF_DIR", &work)
        .output()
        .unwrap()
}

#[test]
fn command_prints_no_figure_unless_the_output_is_whole() {
    let good = output(&curve(0.0196, &[NOMINAL_STEP; 15]), REFERENCE_FC);
    let done = run_with_output("trim-output-good", &good, 0);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    assert_eq!(ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap().len(), 18);

    let mut cases: Vec<(&str, String, i32)> = broken().into_iter().map(|(what, text, _)| (what, text, 0)).collect();
    cases.push(("exit", good, 1));
    for (what, text, status) in cases {
        let done = run_with_output(&format!("trim-output-{what}"), &text, status);
        assert!(!done.status.success(), "{what}");
        assert!(done.stdout.is_empty(), "{what}: {}", String::from_utf8_lossy(&done.stdout));
        assert!(String::from_utf8_lossy(&done.stderr).starts_with("trim: "), "{what}");
        assert!(!Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("trim-output-{what}/trim.csv")).exists(), "{what}");
    }
}
