use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use backstage::intcap::INTCAP;
use bench::coefficients::{self, Figures, CELL, PORTS};
use bench::netlist::read_netlist;
use bench::ngspice;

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
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/intcap").join(name)
}

fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&path);
    fs::create_dir_all(&path).unwrap();
    path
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
        _ => 0.0,
    }
}

#[test]
fn coefficients_of_the_stand_in_match_the_hand_calculation() {
    let work = folder("coefficients-stand-in");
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
    assert_eq!(figures.coefficient1.min, coefficient(&figures, "b1p"));
    assert_eq!(figures.coefficient1.max, coefficient(&figures, "b1n"));
    assert_eq!(figures.coefficient2.min, coefficient(&figures, "a2p"));
    assert_eq!(figures.coefficient2.max, coefficient(&figures, "a2n"));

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
}

#[test]
fn a_coefficient_just_past_and_just_inside_the_upper_limit() {
    let limit = bound("intcap_coefficient2_high", "max");
    for (name, target) in [("past", limit + 2e-5), ("inside", limit - 2e-5)] {
        let work = folder(&format!("coefficients-{name}"));
        let coupling_ff = (target - 1.0) * 8.0 * UNIT_FF;
        let netlist = stand_in(&work, adding(&format!("Climit L3P R2P {coupling_ff:.9}f")));
        let figures = bench(&work, &netlist).unwrap();
        assert!((coefficient(&figures, "a2p") - target).abs() < 1e-9, "{name}: a2p {}", coefficient(&figures, "a2p"));
        assert_eq!(figures.coefficient2.max, coefficient(&figures, "a2p"), "{name}");

        // signoff judges the printed figure
        let done = command(&work, &netlist, &case("header.spice"));
        assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
        let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap()["coefficient2_max"];
        assert!((printed - target).abs() < 1e-6, "{name}: printed {printed}");
        assert_eq!(printed > limit, name == "past", "{name}: printed {printed}");
    }
}

#[test]
fn a_coefficient_just_past_and_just_inside_the_lower_limit() {
    // b1p is the stand-in's least first-integrator coefficient, 8 units over
    // 8 units with 0.6 fF and 0.15 fF on its integrating side.
    let limit = bound("intcap_coefficient1_low", "min");
    for (name, target) in [("past", limit - 2e-5), ("inside", limit + 2e-5)] {
        let work = folder(&format!("coefficients-low-{name}"));
        let coupling_ff = 8.0 * UNIT_FF / target - 8.0 * UNIT_FF - 0.75;
        let netlist = stand_in(&work, adding(&format!("Climit X4P S1P {coupling_ff:.9}f")));
        let done = command(&work, &netlist, &case("header.spice"));
        assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
        let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap();
        assert!((printed["b1p"] - target).abs() < 1e-6, "{name}: b1p {}", printed["b1p"]);
        assert_eq!(printed["coefficient1_min"], printed["b1p"], "{name}");
        assert_eq!(printed["coefficient1_min"] < limit, name == "past", "{name}: printed {}", printed["coefficient1_min"]);
    }
}

#[test]
fn least_and_greatest_picked_in_both_orders() {
    // The stand-in has b1p least and b1n greatest of the first integrator,
    // a2p least and a2n greatest of the second. These couplings turn each
    // pick over to the other side.
    let work = folder("coefficients-orders");
    let netlist = stand_in(&work, adding("Corder1 L2P R1P 1.2f\nCorder2 X4N S1N 0.5f\nCorder3 L3P R2P 0.5f"));
    let figures = bench(&work, &netlist).unwrap();
    let expected = [
        ("a1p", (8.0 * UNIT_FF + 0.3) / (8.0 * UNIT_FF + 0.6 + 0.15)),
        ("a1n", 8.0 * UNIT_FF / (8.0 * UNIT_FF + 0.5)),
        ("b1p", (8.0 * UNIT_FF + 1.2) / (8.0 * UNIT_FF + 0.6 + 0.15)),
        ("b1n", (8.0 * UNIT_FF + 0.4) / (8.0 * UNIT_FF + 0.5)),
        ("a2p", (8.0 * UNIT_FF + 0.5) / (8.0 * UNIT_FF)),
        ("a2n", (8.0 * UNIT_FF + 0.25) / (8.0 * UNIT_FF)),
    ];
    for (name, value) in expected {
        assert!((coefficient(&figures, name) - value).abs() < 1e-9, "{name}: {} against {value}", coefficient(&figures, name));
    }
    assert_eq!(figures.coefficient1.min, coefficient(&figures, "a1n"));
    assert_eq!(figures.coefficient1.max, coefficient(&figures, "b1p"));
    assert_eq!(figures.coefficient2.min, coefficient(&figures, "a2n"));
    assert_eq!(figures.coefficient2.max, coefficient(&figures, "a2p"));
}

#[test]
fn a_reversed_input_reads_negative() {
    // Six units of cu2p see the inverse of L3P, as a plate on L3N would in a
    // differential drive, so C(L3P -> R2P) is 2 - 6 units.
    let work = folder("coefficients-reversed");
    let netlist = stand_in(&work, |text| adding("Einvert L3Q 0 L3P 0 -1")(replacing("Xcu2p_a R2P L3P", "Xcu2p_a R2P L3Q")(text)));
    let figures = bench(&work, &netlist).unwrap();
    assert!((coefficient(&figures, "a2p") + 0.5).abs() < 1e-9, "a2p {}", coefficient(&figures, "a2p"));
    assert_eq!(figures.coefficient2.min, coefficient(&figures, "a2p"));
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
    let work = folder("coefficients-missing");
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
    let work = folder("coefficients-garbled");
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
    let work = folder("coefficients-ports");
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
    let work = folder("coefficients-empty-group");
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
    let work = folder("coefficients-command");
    let done = command(&work, &case("intcap.spice"), &case("header.spice"));
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let printed = ngspice::printed(&String::from_utf8_lossy(&done.stdout)).unwrap();
    let mut names: Vec<String> =
        ["coefficient1_min", "coefficient1_max", "coefficient2_min", "coefficient2_max", "units_dummy", "units_other"]
            .map(String::from)
            .into();
    names.extend(["area_um2_dummy", "perimeter_um_dummy"].map(String::from));
    names.extend(coefficients::COEFFICIENTS.iter().map(|coefficient| coefficient.name.to_string()));
    names.extend(coefficients::measured().iter().map(|group| format!("c_ff_{}", group.name)));
    for group in coefficients::GROUPS {
        names.extend(["units", "area_um2", "perimeter_um"].map(|figure| format!("{figure}_{}", group.name)));
    }
    for name in &names {
        assert!(printed.get(name).is_some_and(|value| value.is_finite()), "{name} not printed");
    }
    assert_eq!(printed.len(), names.len());
    assert_eq!(printed["units_other"], 0.0);
    assert!(work.join("intcap_capacitances.csv").exists() && work.join("intcap_plates.csv").exists());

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
    let error = coefficients::figures(&values(garbled), plates).unwrap_err();
    assert!(error.to_string().contains("c_x4p_s1p"), "{error}");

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
    let work = folder("coefficients-variables");
    let done = Command::new(env!("CARGO_BIN_EXE_intcap"))
        .env("SIGNOFF_HEADER", case("header.spice"))
        .env("SIGNOFF_DIR", &work)
        .env_remove("SIGNOFF_NETLIST")
        .output()
        .unwrap();
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("SIGNOFF_NETLIST is not set"));
}
