use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use backstage::intcap::INTCAP;
use bench::coefficients::{self, Figures, CELL, PORTS};
use bench::netlist::read_netlist;
use bench::ngspice;

mod common;

/// The stand-in header's unit, 2 fF/um2 over 3.15 um by 3.15 um.
const UNIT_FF: f64 = 19.845;

/// A bound of a row of the configuration, read from it so that the number
/// stands in one place.
fn bound(row: &str, key: &str) -> f64 {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../signoff/backstage.toml");
    let text = fs::read_to_string(&path).unwrap();
    let name = format!("name = \"{row}\"");
    let block = text.split("[[").find(|block| block.lines().any(|line| line == name)).expect("the row is configured");
    let prefix = format!("{key} = ");
    let line = block.lines().find(|line| line.starts_with(&prefix)).expect("the row has the bound");
    line[prefix.len()..].trim().parse().unwrap()
}

fn case(name: &str) -> PathBuf {
    common::case("intcap", name)
}

/// The stand-in of the case folder, edited and written into the work folder.
fn stand_in(work: &Path, edit: impl Fn(String) -> String) -> PathBuf {
    let text = edit(fs::read_to_string(case("intcap.spice")).unwrap());
    let path = work.join("intcap.spice");
    fs::write(&path, text).unwrap();
    path
}

/// Lines added to the stand-in before its end.
fn adding(lines: &str) -> impl Fn(String) -> String + '_ {
    move |text: String| text.replace(".ends intcap", &format!("{lines}\n.ends intcap"))
}

fn replacing<'a>(from: &'a str, to: &'a str) -> impl Fn(String) -> String + 'a {
    move |text: String| {
        assert!(text.contains(from), "the stand-in has no '{from}'");
        text.replace(from, to)
    }
}

fn bench(work: &Path, netlist: &Path) -> coefficients::Result<Figures> {
    coefficients::run(&case("header.spice"), netlist, work)
}

fn coefficient(figures: &Figures, name: &str) -> f64 {
    figures.coefficients.iter().find(|(found, _)| *found == name).map(|(_, value)| *value).unwrap()
}

fn differential(figures: &Figures, name: &str) -> f64 {
    figures.differential.iter().find(|(found, _)| *found == name).map(|(_, value)| *value).unwrap()
}

fn branch_ff(figures: &Figures, name: &str) -> f64 {
    figures.branches.iter().find(|(found, _)| *found == name).map(|(_, farads)| farads * 1e15).unwrap()
}

/// The branches of the stand-in from its capacitor values: 8 units each,
/// with the couplings that join a branch's own two nets.
fn hand_ff(name: &str) -> f64 {
    let coupling = match name {
        "ci1p" => 0.6,
        "cu1p" => 0.3,
        "cd1n" => 0.4,
        "cu2n" => 0.25,
        _ => 0.0,
    };
    8.0 * UNIT_FF + coupling
}

/// The output's coupling to the input's top net, which joins the summing
/// node in PH2 and counts with the integrating capacitor.
fn joined_ff(coefficient: &str) -> f64 {
    match coefficient {
        "a1p" | "b1p" => 0.15,
        "a1n" | "b1n" => 0.11,
        _ => 0.0,
    }
}

/// The pairs of the stand-in in antiphase, from its capacitor values: half
/// of the P drive's charge into the P summing set less the N set, less the
/// same of the N drive.
fn pair_ff(name: &str) -> f64 {
    let units = 8.0 * UNIT_FF;
    let [positive, negative] = match name {
        // X4P to S1P and R1P less S1N and R1N, and X4N the same
        "ci1" => [units + 0.6 + 0.15 - 0.16, 0.12 - units - 0.11],
        // L1P to R1P less R1N, and L1N the same
        "cu1" => [units + 0.3 - 0.2, 0.06 - units],
        "cd1" => [units - 0.07, -units - 0.4],
        "ci2" => [units - 0.14, -units],
        "cu2" => [units, -units - 0.25],
        _ => panic!("no pair {name}"),
    };
    (positive - negative) / 2.0
}

fn differential_hand(name: &str) -> f64 {
    match name {
        "a1" => pair_ff("cu1") / pair_ff("ci1"),
        "b1" => pair_ff("cd1") / pair_ff("ci1"),
        "a2" => pair_ff("cu2") / pair_ff("ci2"),
        _ => panic!("no coefficient {name}"),
    }
}

#[test]
fn coefficients_of_the_stand_in_match_the_hand_calculation() {
    let work = common::folder("coefficients-stand-in");
    let figures = bench(&work, &case("intcap.spice")).unwrap();

    // A doubled branch, or a drive of L2P in place of L1P, would move a1p by
    // far more than 1e-9.
    let a1p = (8.0 * UNIT_FF + 0.3) / (8.0 * UNIT_FF + 0.6 + 0.15);
    assert!((coefficient(&figures, "a1p") - a1p).abs() < 1e-9, "a1p {} against {a1p}", coefficient(&figures, "a1p"));

    // every branch and coefficient
    for (name, _) in &figures.branches {
        let found = branch_ff(&figures, name);
        assert!((found - hand_ff(name)).abs() < 1e-6, "{name}: {found} fF against {} fF", hand_ff(name));
    }
    for spec in coefficients::COEFFICIENTS {
        let expected = hand_ff(spec.input) / (hand_ff(spec.integrating) + joined_ff(spec.name));
        let found = coefficient(&figures, spec.name);
        assert!((found - expected).abs() < 1e-9, "{}: {found} against {expected}", spec.name);
    }

    // Both halves in antiphase. Cross terms of the wrong sign would give
    // a1 = (U + 0.28) / (U + 0.57), and none (U + 0.15) / (U + 0.43).
    let a1 = (8.0 * UNIT_FF + 0.02) / (8.0 * UNIT_FF + 0.29);
    assert!((differential(&figures, "a1") - a1).abs() < 1e-9, "a1 {} against {a1}", differential(&figures, "a1"));
    for pair in &figures.pairs {
        assert!((pair.antiphase * 1e15 - pair_ff(pair.name)).abs() < 1e-6, "{}: {:?}", pair.name, pair);
        assert!(pair.difference() < coefficients::SUPERPOSITION_TOLERANCE, "{pair:?}");
    }
    for spec in coefficients::DIFFERENTIALS {
        let (found, expected) = (differential(&figures, spec.name), differential_hand(spec.name));
        assert!((found - expected).abs() < 1e-9, "{}: {found} against {expected}", spec.name);
    }
    assert_eq!(figures.coefficient1.min, differential(&figures, "a1"));
    assert_eq!(figures.coefficient1.max, differential(&figures, "b1"));
    assert_eq!(figures.coefficient2.min, differential(&figures, "a2"));
    assert_eq!(figures.coefficient2.max, differential(&figures, "a2"));

    // the readings off the branches hold the couplings alone
    let reading = |drive: &str, sense: &str| {
        figures.readings.iter().find(|reading| reading.drive == drive && reading.sense == sense).unwrap().farads * 1e15
    };
    for (drive, sense, expected) in
        [("L1P", "R1N", 0.2), ("X4P", "CM1", 2.0 * UNIT_FF + 0.1), ("L1P", "S1P", 0.0), ("X4P", "R1P", 0.15)]
    {
        let found = reading(drive, sense);
        assert!((found - expected).abs() < 1e-6, "{drive} to {sense}: {found} fF against {expected} fF");
    }
    assert_eq!(figures.readings.len(), 10 * (PORTS.len() - 1));

    // plates, with the pieces of each net gathered
    let plates = |group: &str| figures.plates.iter().find(|plates| plates.group == group).unwrap();
    for (group, units) in [("ci1p", 8), ("cd1n", 8), ("cs1n", 2), ("dummy", 20)] {
        let found = plates(group);
        assert_eq!(found.units, units, "{group}");
        assert!((found.area_um2 - 9.0 * units as f64).abs() < 1e-9, "{group}: {} um2", found.area_um2);
        assert!((found.perimeter_um - 12.0 * units as f64).abs() < 1e-9, "{group}: {} um", found.perimeter_um);
    }
    assert!(figures.plates.iter().all(|plates| plates.group != "other"), "{:?}", figures.plates);
    let table = fs::read_to_string(work.join("intcap_plates.csv")).unwrap();
    assert!(table.lines().any(|line| line.starts_with("ci1p,S1P,X4P,8,72.")), "{table}");
    let table = fs::read_to_string(work.join("intcap_pairs.csv")).unwrap();
    assert!(table.lines().any(|line| line.starts_with("ci1,X4P,X4N,S1P R1P,S1N R1N,159.0500")), "{table}");
}

/// A row of the configuration with the differential coefficient that it
/// judges in the stand-in, the input and integrating pairs of that
/// coefficient, and the P-side coupling that moves it outwards.
struct Limit {
    row: &'static str,
    key: &'static str,
    figure: &'static str,
    coefficient: &'static str,
    half: &'static str,
    pairs: [&'static str; 2],
    nets: &'static str,
    on_input: bool,
}

const LIMITS: [Limit; 4] = [
    Limit {
        row: "intcap_coefficient1_low",
        key: "min",
        figure: "coefficient1_min",
        coefficient: "a1",
        half: "a1p",
        pairs: ["cu1", "ci1"],
        nets: "X4P S1P",
        on_input: false,
    },
    Limit {
        row: "intcap_coefficient1_high",
        key: "max",
        figure: "coefficient1_max",
        coefficient: "b1",
        half: "b1p",
        pairs: ["cd1", "ci1"],
        nets: "L2P R1P",
        on_input: true,
    },
    Limit {
        row: "intcap_coefficient2_low",
        key: "min",
        figure: "coefficient2_min",
        coefficient: "a2",
        half: "a2p",
        pairs: ["cu2", "ci2"],
        nets: "I2P S2P",
        on_input: false,
    },
    Limit {
        row: "intcap_coefficient2_high",
        key: "max",
        figure: "coefficient2_max",
        coefficient: "a2",
        half: "a2p",
        pairs: ["cu2", "ci2"],
        nets: "L3P R2P",
        on_input: true,
    },
];

#[test]
fn differential_coefficients_just_past_and_just_inside_each_limit() {
    for limit in LIMITS {
        let bound = bound(limit.row, limit.key);
        let outward = if limit.key == "max" { 1.0 } else { -1.0 };
        let [input, integrating] = limit.pairs.map(pair_ff);
        for (name, target) in [("past", bound + outward * 2e-5), ("inside", bound - outward * 2e-5)] {
            // a coupling on the P side adds half its value to the pair
            let coupling_ff =
                if limit.on_input { 2.0 * (target * integrating - input) } else { 2.0 * (input / target - integrating) };
            let work = common::folder(&format!("coefficients-{}-{name}", limit.row));
            let netlist = stand_in(&work, adding(&format!("Climit {} {coupling_ff:.9}f", limit.nets)));
            let done = command(&work, &netlist, &case("header.spice"));
            assert!(done.status.success(), "{} {name}: {}", limit.row, String::from_utf8_lossy(&done.stderr));

            // signoff judges the printed figure, and the half lies further out
            let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap();
            let (figure, half) = (printed[limit.figure], printed[limit.half]);
            assert!((figure - target).abs() < 1e-6, "{} {name}: printed {figure}", limit.row);
            assert_eq!(figure, printed[limit.coefficient], "{} {name}", limit.row);
            assert_eq!(outward * (figure - bound) > 0.0, name == "past", "{} {name}: printed {figure}", limit.row);
            assert!(outward * (half - bound) > 0.0, "{} {name}: {} {half}", limit.row, limit.half);
        }
    }
}

#[test]
fn least_and_greatest_picked_in_both_orders() {
    // The stand-in has a1 least and b1 greatest of the first integrator. A
    // coupling that adds 0.2 fF to the pair cu1 turns both picks over.
    let work = common::folder("coefficients-orders");
    let netlist = stand_in(&work, adding("Corder1 L1P R1P 0.4f"));
    let figures = bench(&work, &netlist).unwrap();
    let a1 = (pair_ff("cu1") + 0.2) / pair_ff("ci1");
    assert!((differential(&figures, "a1") - a1).abs() < 1e-9, "a1 {} against {a1}", differential(&figures, "a1"));
    assert!(differential(&figures, "b1") < a1);
    assert_eq!(figures.coefficient1.min, differential(&figures, "b1"));
    assert_eq!(figures.coefficient1.max, differential(&figures, "a1"));
    assert_eq!(figures.coefficient2.min, figures.coefficient2.max);

    let figures = bench(&work, &stand_in(&work, |text| text)).unwrap();
    assert_eq!(figures.coefficient1.min, differential(&figures, "a1"));
    assert_eq!(figures.coefficient1.max, differential(&figures, "b1"));
}

/// The deck of the stand-in, edited, run in the work folder and judged.
fn edited_deck(work: &Path, edit: impl Fn(String) -> String) -> coefficients::Result<Figures> {
    let netlist = case("intcap.spice");
    let cell = bench::command::read_cell(&netlist, CELL).unwrap();
    let text = edit(coefficients::deck(&case("header.spice"), &netlist, &cell.ports).unwrap());
    let path = work.join("intcap.sp");
    ngspice::write(&path, &text).unwrap();
    let output = ngspice::run(&path, &work.join("intcap.log"))?;
    let figures = coefficients::figures(&ngspice::printed(&output)?, coefficients::plates(&cell).unwrap())?;
    coefficients::agreement(&figures)?;
    Ok(figures)
}

#[test]
fn a_wrong_drive_or_summing_set_fails_the_superposition() {
    let work = common::folder("coefficients-superposition");
    assert!(edited_deck(&work, |text| text).is_ok());

    let cases = [
        ("alter @vx4n[acphase]=180", "alter @vx4n[acphase]=0", "divide"),
        ("(v(l1p)-v(l1n))", "(v(l1n)-v(l1p))", "cu1 reads -158.7"),
        ("i(vs1p)+i(vr1p)-i(vs1n)-i(vr1n)", "i(vs1p)-i(vs1n)-i(vr1n)", "ci1 reads 159.0350"),
        ("i(vs1p)+i(vr1p)-i(vs1n)-i(vr1n)", "i(vs1p)+i(vr1p)-i(vs1n)", "ci1 reads 158.9950"),
        ("(i(vr2p)-i(vr2n))", "(i(vr2p)+i(vr2n))", "cu2 reads -0.1"),
    ];
    for (from, to, words) in cases {
        let error = edited_deck(&work, replacing(from, to)).unwrap_err().to_string();
        assert!(error.contains(words), "{to}: {error}");
    }
}

#[test]
fn a_reversed_input_reads_negative() {
    // Six units of cu2p see the inverse of L3P, as a plate on L3N would in a
    // differential drive, so C(L3P -> R2P) is 2 - 6 units.
    let work = common::folder("coefficients-reversed");
    let netlist = stand_in(&work, |text| adding("Einvert L3Q 0 L3P 0 -1")(replacing("Xcu2p_a R2P L3P", "Xcu2p_a R2P L3Q")(text)));
    let figures = bench(&work, &netlist).unwrap();
    assert!((coefficient(&figures, "a2p") + 0.5).abs() < 1e-9, "a2p {}", coefficient(&figures, "a2p"));
    // L3P reaches R2P through 2 units less 6, and L3N through 8 and 0.25 fF
    let a2 = ((2.0 - 6.0) * UNIT_FF + 8.0 * UNIT_FF + 0.25) / 2.0 / pair_ff("ci2");
    assert!((differential(&figures, "a2") - a2).abs() < 1e-9, "a2 {} against {a2}", differential(&figures, "a2"));
    assert_eq!(figures.coefficient2.min, differential(&figures, "a2"));
    let other: Vec<_> = figures.plates.iter().filter(|plates| plates.group == "other").collect();
    assert_eq!(other.len(), 1, "{other:?}");
    assert_eq!((other[0].top.as_str(), other[0].bottom.as_str(), other[0].units), ("R2P", "L3Q", 6));
}

#[test]
fn groups_agree_with_the_drawn_array() {
    let drawn = INTCAP.groups();
    assert_eq!(drawn.len(), coefficients::GROUPS.len());
    for group in coefficients::GROUPS {
        let found = drawn.iter().find(|drawn| drawn.name == group.name).unwrap();
        assert_eq!((found.top.as_str(), found.bottom.as_str()), (group.top, group.bottom), "{}", group.name);
    }
    assert_eq!(backstage::intcap::PORTS, PORTS);
}

#[test]
fn missing_files_are_errors() {
    let work = common::folder("coefficients-missing");
    let absent = case("absent.spice");
    let error = coefficients::run(&case("header.spice"), &absent, &work).unwrap_err();
    assert!(error.to_string().contains("absent.spice"), "{error}");
    let error = coefficients::run(&absent, &case("intcap.spice"), &work).unwrap_err();
    assert!(error.to_string().contains("absent.spice"), "{error}");
    let error = coefficients::run(&case("header.spice"), &case("intcap.spice"), &work.join("absent")).unwrap_err();
    assert!(error.to_string().contains("absent"), "{error}");
}

#[test]
fn garbled_netlists_are_errors() {
    let work = common::folder("coefficients-garbled");
    let error = bench(&work, &case("garbled.spice")).unwrap_err();
    assert!(error.to_string().contains("line 4") && error.to_string().contains("'0.6q'"), "{error}");

    let cases = [
        ("Xci2n S2N I2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8", "Xci2n S2N I2N sky130_fd_pr__cap_mim_m3_1 w=3 m=8", "no l"),
        (
            "Xci2n S2N I2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8",
            "Xci2n S2N I2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=7.5",
            "m=7.5",
        ),
        ("Xci2n S2N I2N", "Xci2n S2N I2N VSS", "has 3 terminals"),
        (".subckt intcap", ".subckt intcap_other", "no subcircuit intcap"),
        (".ends intcap", "", "no .ends"),
    ];
    for (from, to, words) in cases {
        let netlist = stand_in(&work, replacing(from, to));
        let error = bench(&work, &netlist).unwrap_err();
        assert!(error.to_string().contains(words), "{to}: {error}");
    }
}

#[test]
fn ports_are_read_by_name_and_a_missing_port_is_an_error() {
    let work = common::folder("coefficients-ports");
    let header = format!(".subckt intcap {}\n+ CM1 CM2 RT1 RT2 RB1P RB1N RB2P RB2N VSS", PORTS[..18].join(" "));
    let reversed: Vec<&str> = PORTS.iter().rev().copied().collect();
    let netlist = stand_in(&work, replacing(&header, &format!(".subckt intcap {}", reversed.join(" "))));
    let figures = bench(&work, &netlist).unwrap();
    let a1p = (8.0 * UNIT_FF + 0.3) / (8.0 * UNIT_FF + 0.6 + 0.15);
    assert!((coefficient(&figures, "a1p") - a1p).abs() < 1e-9);

    let netlist = stand_in(&work, replacing("RB2P RB2N VSS", "RB2P VSS"));
    let error = bench(&work, &netlist).unwrap_err();
    assert!(error.to_string().contains("lacks the ports RB2N"), "{error}");
    let cell = read_netlist(&fs::read_to_string(&netlist).unwrap(), CELL).unwrap();
    let error = coefficients::deck(&case("header.spice"), &netlist, &cell.ports).unwrap_err();
    assert!(error.to_string().contains("RB2N"), "{error}");
}

#[test]
fn a_group_without_units_is_an_error() {
    let work = common::folder("coefficients-empty-group");
    let netlist = stand_in(&work, replacing("Xcr2n RB2N RT2", "Xcr2n RB2P RT2"));
    let error = bench(&work, &netlist).unwrap_err();
    assert!(error.to_string().contains("group cr2n has no units"), "{error}");
    assert!(!work.join("intcap.sp").exists(), "ngspice ran on a netlist without cr2n");
}

fn command(work: &Path, netlist: &Path, header: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_intcap"))
        .env("SIGNOFF_HEADER", header)
        .env("SIGNOFF_NETLIST", netlist)
        .env("SIGNOFF_DIR", work)
        .env("SIGNOFF_CORNER", "tt")
        .output()
        .unwrap()
}

#[test]
fn command_prints_figures_and_fails_clearly() {
    let work = common::folder("coefficients-command");
    let done = command(&work, &case("intcap.spice"), &case("header.spice"));
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap();
    let mut names: Vec<String> =
        ["coefficient1_min", "coefficient1_max", "coefficient2_min", "coefficient2_max", "units_dummy", "units_other"]
            .map(String::from)
            .into();
    names.extend(["area_um2_dummy", "perimeter_um_dummy"].map(String::from));
    names.extend(coefficients::COEFFICIENTS.iter().map(|coefficient| coefficient.name.to_string()));
    names.extend(coefficients::DIFFERENTIALS.iter().map(|differential| differential.name.to_string()));
    names.extend(coefficients::pairs().iter().map(|pair| format!("c_ff_{}", pair.name)));
    names.push("superposition_ppm".to_string());
    names.extend(coefficients::measured().iter().map(|group| format!("c_ff_{}", group.name)));
    for group in coefficients::GROUPS {
        names.extend(["units", "area_um2", "perimeter_um"].map(|figure| format!("{figure}_{}", group.name)));
    }
    for name in &names {
        assert!(printed.get(name).is_some_and(|value| value.is_finite()), "{name} not printed");
    }
    assert_eq!(printed.len(), names.len());
    assert_eq!(printed["units_other"], 0.0);
    assert!(printed["superposition_ppm"] < 1e-2, "{}", printed["superposition_ppm"]);
    assert_eq!(printed["coefficient1_min"], printed["a1"]);
    for table in ["intcap_capacitances.csv", "intcap_plates.csv", "intcap_pairs.csv"] {
        assert!(work.join(table).exists(), "{table}");
    }

    // a measure that ngspice did not print, or printed as nan
    let log = fs::read_to_string(work.join("intcap.log")).unwrap();
    let cell = bench::command::read_cell(&case("intcap.spice"), CELL).unwrap();
    let plates = coefficients::plates(&cell).unwrap();
    let values = |log: String| -> HashMap<String, f64> { ngspice::printed(&log).unwrap() };
    let missing: String = log.lines().filter(|line| !line.starts_with("c_l2n_r1n ")).map(|line| format!("{line}\n")).collect();
    let error = coefficients::figures(&values(missing), plates.clone()).unwrap_err();
    assert!(error.to_string().contains("c_l2n_r1n"), "{error}");
    let garbled: String = log
        .lines()
        .map(|line| if line.starts_with("c_x4p_s1p ") { "c_x4p_s1p = nan\n".to_string() } else { format!("{line}\n") })
        .collect();
    let error = coefficients::figures(&values(garbled), plates.clone()).unwrap_err();
    assert!(error.to_string().contains("c_x4p_s1p"), "{error}");

    // the same of an antiphase reading
    let missing: String = log.lines().filter(|line| !line.starts_with("c_diff_ci1 ")).map(|line| format!("{line}\n")).collect();
    let error = coefficients::figures(&values(missing), plates.clone()).unwrap_err();
    assert!(error.to_string().contains("c_diff_ci1"), "{error}");
    let garbled: String = log
        .lines()
        .map(|line| if line.starts_with("c_diff_cu2 ") { "c_diff_cu2 = 1.2.3e-13\n".to_string() } else { format!("{line}\n") })
        .collect();
    let error = ngspice::printed(&garbled).unwrap_err();
    assert!(error.to_string().contains("c_diff_cu2 = 1.2.3e-13"), "{error}");
    let nan = garbled.replace("c_diff_cu2 = 1.2.3e-13", "c_diff_cu2 = nan");
    let error = coefficients::figures(&values(nan), plates).unwrap_err();
    assert!(error.to_string().contains("c_diff_cu2"), "{error}");

    // without the unit's model ngspice stops
    let empty = work.join("empty.spice");
    fs::write(&empty, "").unwrap();
    let done = command(&work, &case("intcap.spice"), &empty);
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("ngspice"), "{}", String::from_utf8_lossy(&done.stderr));

    // a missing or garbled netlist
    for netlist in [case("absent.spice"), case("garbled.spice")] {
        let done = command(&work, &netlist, &case("header.spice"));
        assert!(!done.status.success(), "{}", netlist.display());
        let stderr = String::from_utf8_lossy(&done.stderr);
        let name = netlist.file_name().unwrap().to_str().unwrap();
        assert!(stderr.starts_with("intcap: ") && stderr.contains(name), "{stderr}");
    }
}

#[test]
fn command_lists_the_couplings_of_the_driven_nets() {
    let run = |arguments: &[&str]| Command::new(env!("CARGO_BIN_EXE_intcap")).args(arguments).output().unwrap();
    let done = run(&["--couplings", case("intcap.spice").to_str().unwrap()]);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let listed = String::from_utf8_lossy(&done.stdout);
    for line in ["X4P S1P 0.6000", "X4P CM1 0.1000", "L1P R1P 0.3000", "L1P R1N 0.2000", "L3N R2N 0.2500"] {
        assert!(listed.lines().any(|listed| listed == line), "{line} not in\n{listed}");
    }
    assert!(listed.lines().all(|line| !line.contains("__")), "{listed}");

    let done = run(&["--couplings", case("garbled.spice").to_str().unwrap()]);
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("garbled.spice"));
}

#[test]
fn command_refuses_arguments_and_a_missing_variable() {
    for arguments in [vec!["frobnicate"], vec!["--couplings"], vec!["--couplings", "a.spice", "b.spice"]] {
        let done = Command::new(env!("CARGO_BIN_EXE_intcap")).args(&arguments).output().unwrap();
        assert!(!done.status.success(), "{arguments:?}");
        assert!(String::from_utf8_lossy(&done.stderr).contains("usage:"), "{arguments:?}");
    }
    let work = common::folder("coefficients-variables");
    let done = Command::new(env!("CARGO_BIN_EXE_intcap"))
        .env("SIGNOFF_HEADER", case("header.spice"))
        .env("SIGNOFF_DIR", &work)
        .env_remove("SIGNOFF_NETLIST")
        .output()
        .unwrap();
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("SIGNOFF_NETLIST is not set"));
}
