use std::collections::HashMap;
use std::fs;
use std::path::Path;

use bench::ngspice;

mod common;

const VDD: f64 = 1.8;
const REFERENCE_A: f64 = 20e-6;
const OUTPUT_V: f64 = 0.9;
const TAIL_A: f64 = 80e-6;

/// W over L of a mirror's finger, 2 um over 1 um.
const FINGER_ASPECT: f64 = 2.0;

/// A square-law transistor of tests/cases/primitives/header.spice.
struct Square {
    threshold: f64,
    transconductance: f64,
    lambda: f64,
}

const NFET: Square = Square { threshold: 0.5, transconductance: 200e-6, lambda: 0.05 };
const PFET: Square = Square { threshold: 0.9, transconductance: 50e-6, lambda: 0.08 };

impl Square {
    /// The gate voltage of a diode-connected mirror finger that carries this
    /// current, found by bisection.
    fn diode(&self, current: f64) -> f64 {
        let (mut low, mut high) = (self.threshold, self.threshold + 3.0);
        for _ in 0..200 {
            let middle = (low + high) / 2.0;
            let found =
                self.transconductance / 2.0 * FINGER_ASPECT * (middle - self.threshold).powi(2) * (1.0 + self.lambda * middle);
            if found < current {
                low = middle;
            } else {
                high = middle;
            }
        }
        low
    }

    /// The ratio error in percent of a mirror of such fingers, whose output
    /// has its drain 0.9 V from its source.
    fn mirror_error_pct(&self) -> f64 {
        let diode = self.diode(REFERENCE_A / 2.0);
        100.0 * ((1.0 + self.lambda * OUTPUT_V) / (1.0 + self.lambda * diode) - 1.0)
    }
}

/// What a test changes in the stand-in of a pair.
#[derive(Clone, Copy, Default)]
struct Pair {
    shift_a: f64,
    shift_b: f64,
    leak: f64,
}

fn cell(name: &str) -> String {
    fs::read_to_string(common::case("primitives", &format!("{name}.spice"))).unwrap()
}

/// A pair of four fingers of 4 um by 0.5 um a side, as npair_abba and
/// ppair_abba, whose gates sit behind a source of each side's shift, with
/// a leak from S to B beside the devices.
fn pair(name: &str, model: &str, changes: Pair) -> String {
    let mut lines = vec![format!(".subckt {name} DA DB GA GB S B")];
    lines.push(format!("vshift_a GA GA_inner {}", changes.shift_a));
    lines.push(format!("vshift_b GB GB_inner {}", changes.shift_b));
    lines.push(format!("ileak S B {}", changes.leak));
    for finger in 0..4 {
        lines.push(format!("XA{finger} DA GA_inner S B {model} W=4 L=0.5 m=1"));
        lines.push(format!("XB{finger} DB GB_inner S B {model} W=4 L=0.5 m=1"));
    }
    lines.push(format!(".ends {name}"));
    lines.join("\n")
}

fn pairs(npair: Pair, ppair: Pair) -> String {
    pair("npair_abba", "sky130_fd_pr__nfet_01v8", npair) + "\n" + &pair("ppair_abba", "sky130_fd_pr__pfet_01v8", ppair)
}

/// The stand-in of a mirror with its IN port a source of `drop` volts above
/// its diode.
fn mirror(name: &str, drop: f64) -> String {
    let stand_in = cell(name);
    stand_in
        .replace(&format!(".subckt {name} IN OUT S B"), &format!(".subckt {name} IN OUT S B\nvdrop IN DIODE {drop}"))
        .replace("IN IN S B", "DIODE DIODE S B")
        .replace("OUT IN S B", "OUT DIODE S B")
}

/// Runs a deck of bench/decks as signoff does: the models, the cells, then
/// the deck's own lines without its title and .end.
fn run(test: &str, name: &str, cells: &str) -> ngspice::Result<HashMap<String, f64>> {
    let folder = common::folder(&format!("decks-{test}"));
    let models = format!(".include \"{}\"", common::case("primitives", "header.spice").display());
    let path = common::deck_run(&folder, test, name, &models, cells);
    let output = ngspice::run(&path, &folder.join("run.log"))?;
    ngspice::printed(&output)
}

/// Runs a deck as `run` does and requires it to fail, with `words` in the
/// error or in ngspice's log.
fn voided(test: &str, name: &str, cells: &str, words: &str) {
    match run(test, name, cells) {
        Err(error) => {
            let log = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("decks-{test}")).join("run.log");
            let text = fs::read_to_string(log).unwrap_or_default();
            assert!(error.to_string().contains(words) || text.contains(words), "{test}: {error}");
        }
        Ok(values) => panic!("{test}: the run gave {values:?}, not an error with '{words}'"),
    }
}

fn mirrors() -> String {
    cell("nmirror_1to4") + &cell("pmirror_1to4")
}

#[test]
fn mirror_errors_follow_the_square_law() {
    let values = run("mirror", "mirror.sp", &mirrors()).unwrap();
    let n = ngspice::value(&values, "nmirror_error_pct").unwrap();
    let p = ngspice::value(&values, "pmirror_error_pct").unwrap();

    // the nfet output sits above its diode and the pfet output below
    assert!((n - NFET.mirror_error_pct()).abs() < 1e-4 && n > 0.5, "nfet {n} % against {} %", NFET.mirror_error_pct());
    assert!((p - PFET.mirror_error_pct()).abs() < 1e-4 && p < -2.0, "pfet {p} % against {} %", PFET.mirror_error_pct());
}

/// The drops that put the IN port of each mirror `margin` volts inside
/// ground and the supply, or outside them where `margin` is negative.
fn edges(margin: f64) -> [(&'static str, f64); 4] {
    let nfet = NFET.diode(REFERENCE_A / 2.0);
    let pfet = VDD - PFET.diode(REFERENCE_A / 2.0);
    [
        ("nmirror_1to4", margin - nfet),
        ("nmirror_1to4", VDD - margin - nfet),
        ("pmirror_1to4", margin - pfet),
        ("pmirror_1to4", VDD - margin - pfet),
    ]
}

fn with_drop(name: &str, drop: f64) -> String {
    match name {
        "nmirror_1to4" => mirror(name, drop) + &cell("pmirror_1to4"),
        _ => cell("nmirror_1to4") + &mirror(name, drop),
    }
}

#[test]
fn mirror_reference_just_inside_the_supply_is_measured() {
    for (edge, (name, drop)) in edges(0.01).into_iter().enumerate() {
        let values = run(&format!("mirror-inside-{edge}"), "mirror.sp", &with_drop(name, drop)).unwrap();
        let n = ngspice::value(&values, "nmirror_error_pct").unwrap();
        let p = ngspice::value(&values, "pmirror_error_pct").unwrap();
        assert!((n - NFET.mirror_error_pct()).abs() < 1e-4 && (p - PFET.mirror_error_pct()).abs() < 1e-4, "{name}: {values:?}");
    }
}

#[test]
fn mirror_reference_just_outside_the_supply_voids_the_run() {
    for (edge, (name, drop)) in edges(-0.01).into_iter().enumerate() {
        voided(&format!("mirror-outside-{edge}"), "mirror.sp", &with_drop(name, drop), "reference is outside the supply");
    }
}

#[test]
fn mirror_deck_fails_on_a_missing_or_garbled_cell() {
    voided("mirror-missing", "mirror.sp", &cell("nmirror_1to4"), "pmirror_1to4");

    let garbled = mirrors().replace("XOUT0 OUT IN S B", "XOUT0 OUT IN");
    voided("mirror-garbled", "mirror.sp", &garbled, "too few nodes");
}

#[test]
fn pair_offset_is_the_shift_between_the_gates() {
    let n_on_a = Pair { shift_a: 0.003, ..Pair::default() };
    let p_on_b = Pair { shift_b: 0.005, ..Pair::default() };
    let values = run("pair-a", "pair.sp", &pairs(n_on_a, p_on_b)).unwrap();
    let n = ngspice::value(&values, "npair_offset_mv").unwrap();
    let p = ngspice::value(&values, "ppair_offset_mv").unwrap();
    assert!((n - 3.0).abs() < 1e-4 && (p + 5.0).abs() < 1e-4, "{values:?}");

    // the other order
    let n_on_b = Pair { shift_b: 0.003, ..Pair::default() };
    let p_on_a = Pair { shift_a: 0.005, ..Pair::default() };
    let values = run("pair-b", "pair.sp", &pairs(n_on_b, p_on_a)).unwrap();
    let n = ngspice::value(&values, "npair_offset_mv").unwrap();
    let p = ngspice::value(&values, "ppair_offset_mv").unwrap();
    assert!((n + 3.0).abs() < 1e-4 && (p - 5.0).abs() < 1e-4, "{values:?}");
}

#[test]
fn pair_short_of_its_tail_voids_the_run() {
    let leak = |share: f64| Pair { leak: share * TAIL_A, ..Pair::default() };
    let values = run("pair-leak-inside", "pair.sp", &pairs(leak(0.99e-3), leak(0.99e-3))).unwrap();
    assert!(ngspice::value(&values, "npair_offset_mv").unwrap().abs() < 1e-4, "{values:?}");

    voided("pair-leak-n", "pair.sp", &pairs(leak(1.01e-3), leak(0.0)), "does not carry its tail");
    voided("pair-leak-p", "pair.sp", &pairs(leak(0.0), leak(1.01e-3)), "does not carry its tail");
}

#[test]
fn pair_offset_beyond_the_sweep_voids_the_run() {
    let inside = |shift: f64| Pair { shift_a: shift, ..Pair::default() };
    let values = run("pair-sweep-inside", "pair.sp", &pairs(inside(0.199), inside(-0.199))).unwrap();
    let n = ngspice::value(&values, "npair_offset_mv").unwrap();
    let p = ngspice::value(&values, "ppair_offset_mv").unwrap();
    assert!((n - 199.0).abs() < 1e-3 && (p + 199.0).abs() < 1e-3, "{values:?}");

    let outside = Pair { shift_b: 0.201, ..Pair::default() };
    voided("pair-sweep-n", "pair.sp", &pairs(outside, Pair::default()), "npair_crossing_v");
    voided("pair-sweep-p", "pair.sp", &pairs(Pair::default(), outside), "ppair_crossing_v");
}

#[test]
fn pair_deck_fails_on_a_missing_or_garbled_cell() {
    let missing = pair("npair_abba", "sky130_fd_pr__nfet_01v8", Pair::default());
    voided("pair-missing", "pair.sp", &missing, "ppair_abba");

    let garbled = pairs(Pair::default(), Pair::default()).replace("XB0 DB GB_inner S B", "XB0 DB GB_inner");
    voided("pair-garbled", "pair.sp", &garbled, "too few nodes");
}

#[test]
fn param_measures_print_the_digits_asked_for() {
    let folder = common::folder("decks-param-digits");
    let deck = "param digits\nv1 a 0 pwl(0 1469.123456789 1u 1469.126543219)\nr1 a 0 1k\n\
                .meas tran x_a find v(a) at=0.1u\n.meas tran x_b find v(a) at=0.9u\n.meas tran x param='x_b-x_a'\n\
                .tran 1n 1u\n.end\n";
    let path = folder.join("digits.sp");
    fs::write(&path, deck).unwrap();

    // 0.8 of the ramp's 0.00308643 V, which the readings alone give as 0.002
    let exact = 0.8 * (1469.126543219 - 1469.123456789);
    let output = ngspice::run_with_param_digits(&path, &folder.join("digits.log"), 12).unwrap();
    let values = ngspice::printed(&output).unwrap();
    let found = ngspice::value(&values, "x").unwrap();
    assert!((found - exact).abs() < 1e-12, "{found} against {exact}");
    let readings = ngspice::value(&values, "x_b").unwrap() - ngspice::value(&values, "x_a").unwrap();
    assert!((readings - exact).abs() > 1e-4, "{readings}");

    let output = ngspice::run(&path, &folder.join("digits.log")).unwrap();
    let found = ngspice::value(&ngspice::printed(&output).unwrap(), "x").unwrap();
    assert!((found - exact).abs() > 1e-9 && (found - exact).abs() < 1e-8, "{found} against {exact}");
}
