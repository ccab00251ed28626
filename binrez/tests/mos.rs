mod common;

use binrez::cell::{Cell, Primitive};
use binrez::geom::Rect;
use binrez::mos::{Arrangement, Finger, Flavour, Mirror, Mos, Pair, MIN_LENGTH, MIN_WIDTH};
use binrez::{tech, views, Error};

fn finger() -> Finger {
    Finger::new(2000, 500)
}

/// Builds a description and writes its views, which must fail before any
/// folder is made, and returns the message.
fn refused(primitive: &dyn Primitive) -> String {
    let out = common::scratch(&primitive.name());
    let error = primitive.cell().and_then(|cell| views::write_all(&[&cell], &out, "a test", common::kit())).unwrap_err();
    assert!(!out.exists(), "{} was written", out.display());
    assert!(matches!(error, Error::Mos(_)), "{error}");
    error.to_string()
}

fn row(pattern: &binrez::pattern::Pattern) -> String {
    pattern.to_text().lines().next().unwrap().to_string()
}

fn shapes(cell: &Cell, layer: tech::Layer) -> Vec<Rect> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

/// Gates are poly over diffusion, one a finger, in order along the row.
fn gates(cell: &Cell) -> Vec<Rect> {
    let diffusion = shapes(cell, tech::DIFF);
    assert_eq!(diffusion.len(), 1);
    let mut found: Vec<Rect> = shapes(cell, tech::POLY)
        .into_iter()
        .filter(|poly| poly.overlaps(&diffusion[0]))
        .map(|poly| Rect::new(poly.x0, diffusion[0].y0, poly.x1, diffusion[0].y1))
        .collect();
    found.sort_by_key(|gate| gate.x0);
    found
}

#[test]
fn a_finger_under_the_least_width_writes_nothing() {
    let message = refused(&Mos::new("narrow", Flavour::Nfet, Finger::new(MIN_WIDTH - 5, 150), 1));
    assert!(message.contains("415 nm wide") && message.contains("420 nm"), "{message}");
    Mos::new("least", Flavour::Nfet, Finger::new(MIN_WIDTH, 150), 1).cell().unwrap();
}

#[test]
fn a_gate_under_the_least_length_writes_nothing() {
    let message = refused(&Pair::new("short", Flavour::Pfet, Finger::new(1000, MIN_LENGTH - 5), 4, Arrangement::Abba));
    assert!(message.contains("145 nm long") && message.contains("150 nm"), "{message}");
    Pair::new("least", Flavour::Pfet, Finger::new(1000, MIN_LENGTH), 4, Arrangement::Abba).cell().unwrap();
}

#[test]
fn zero_fingers_write_nothing() {
    let message = refused(&Mos::new("none", Flavour::Nfet, finger(), 0));
    assert!(message.contains("at least one finger"), "{message}");
    let message = refused(&Pair::new("none", Flavour::Nfet, finger(), 0, Arrangement::Interdigitated));
    assert!(message.contains("at least one finger"), "{message}");
    let message = refused(&Mirror::new("none", Flavour::Nfet, finger(), 0, 4, Arrangement::Abba));
    assert!(message.contains("at least one finger"), "{message}");
}

#[test]
fn an_odd_finger_count_writes_nothing_where_units_are_two_fingers() {
    for arrangement in [Arrangement::Abba, Arrangement::Interdigitated] {
        let message = refused(&Pair::new("odd", Flavour::Nfet, finger(), 3, arrangement));
        assert!(message.contains("and 3 is odd") && message.contains("even finger count"), "{message}");
    }
    let message = refused(&Mirror::new("odd", Flavour::Pfet, finger(), 1, 4, Arrangement::Abba));
    assert!(message.contains("and 1 is odd") && message.contains("even finger count"), "{message}");
}

#[test]
fn abba_needs_fingers_in_fours() {
    let message = refused(&Pair::new("six", Flavour::Nfet, finger(), 6, Arrangement::Abba));
    assert!(message.contains("fours, not 6"), "{message}");
    Pair::new("six", Flavour::Nfet, finger(), 6, Arrangement::Interdigitated).cell().unwrap();
}

#[test]
fn a_mirror_of_ratio_zero_writes_nothing() {
    let message = refused(&Mirror::new("zero", Flavour::Nfet, finger(), 2, 0, Arrangement::Abba));
    assert!(message.contains("ratio of at least 1"), "{message}");
}

#[test]
fn a_mirror_with_both_counts_odd_has_no_symmetric_row() {
    let message = refused(&Mirror::new("odd", Flavour::Nfet, finger(), 2, 3, Arrangement::Abba));
    assert!(message.contains("1 and 3 units are both odd"), "{message}");
}

#[test]
fn an_odd_finger_count_is_fine_for_a_single_device() {
    let cell = Mos::new("three", Flavour::Nfet, finger(), 3).cell().unwrap();
    assert_eq!(gates(&cell).len(), 3 + 2);
}

#[test]
fn unit_orders() {
    let pair = |fingers, arrangement| Pair::new("pair", Flavour::Nfet, finger(), fingers, arrangement).pattern().unwrap();
    let mirror = |fingers, ratio, arrangement| {
        Mirror::new("mirror", Flavour::Nfet, finger(), fingers, ratio, arrangement).pattern().unwrap()
    };
    assert_eq!(row(&pair(4, Arrangement::Abba)), "A B B A");
    assert_eq!(row(&pair(8, Arrangement::Abba)), "A B B A A B B A");
    assert_eq!(row(&pair(4, Arrangement::Interdigitated)), "A B A B");
    assert_eq!(row(&pair(2, Arrangement::Interdigitated)), "A B");
    assert_eq!(row(&mirror(2, 4, Arrangement::Abba)), "B B A B B");
    assert_eq!(row(&mirror(4, 4, Arrangement::Abba)), "B B A B B B B A B B");
    assert_eq!(row(&mirror(4, 1, Arrangement::Abba)), "A B B A");
    assert_eq!(row(&mirror(2, 2, Arrangement::Abba)), "B A B");
    assert_eq!(row(&mirror(2, 3, Arrangement::Interdigitated)), "B B A B");
    assert!(pair(8, Arrangement::Abba).is_common_centroid());
    assert!(mirror(4, 4, Arrangement::Abba).is_common_centroid());
    assert!(mirror(6, 2, Arrangement::Abba).is_common_centroid());
    assert!(!pair(4, Arrangement::Interdigitated).is_common_centroid());
}

#[test]
fn the_netlist_holds_every_finger_but_the_dummies() {
    let cell = Mirror::new("mirror", Flavour::Nfet, finger(), 2, 4, Arrangement::Abba).cell().unwrap();
    let devices: Vec<(String, Vec<String>)> = cell
        .devices
        .iter()
        .map(|device| (device.name.clone(), device.terminals.iter().map(|(_, net)| net.clone()).collect()))
        .collect();
    let mut expected = Vec::new();
    for index in 0..2 {
        expected.push((format!("MREF{index}"), vec!["IN", "IN", "S", "B"]));
    }
    for index in 0..8 {
        expected.push((format!("MOUT{index}"), vec!["OUT", "IN", "S", "B"]));
    }
    let expected: Vec<(String, Vec<String>)> =
        expected.into_iter().map(|(name, nets)| (name, nets.iter().map(|net| net.to_string()).collect())).collect();
    assert_eq!(devices, expected);
    assert!(cell.devices.iter().all(|device| device.parameters.iter().all(|(name, _)| name == "W" || name == "L")));
    assert_eq!(gates(&cell).len(), 10 + 2);
    common::kit().check(&cell).unwrap();
}

#[test]
fn fingers_are_evenly_pitched_with_a_dummy_at_each_end() {
    for flavour in [Flavour::Nfet, Flavour::Pfet] {
        let cell = Pair::new("pair", flavour, Finger::new(420, 150), 4, Arrangement::Abba).cell().unwrap();
        let found = gates(&cell);
        assert_eq!(found.len(), 8 + 2);
        let pitches: Vec<i64> = found.windows(2).map(|pair| pair[1].x0 - pair[0].x0).collect();
        assert!(pitches.iter().all(|pitch| *pitch == pitches[0]), "{pitches:?}");
        assert!(found.iter().all(|gate| gate.width() == 150 && gate.height() == 420));
    }
}

#[test]
fn every_row_sits_in_a_ring_of_its_own_type() {
    for (flavour, implant, well) in [(Flavour::Nfet, tech::PSDM, false), (Flavour::Pfet, tech::NSDM, true)] {
        let cell = Mos::new("device", flavour, finger(), 2).cell().unwrap();
        let taps = shapes(&cell, tech::TAP);
        assert_eq!(taps.len(), 4);
        let ring = taps.iter().fold(taps[0], |all, tap| all.union(tap));
        for gate in gates(&cell) {
            assert!(ring.grow(-410).contains(&gate));
        }
        assert!(taps.iter().all(|tap| shapes(&cell, implant).iter().any(|area| area.contains(tap))));
        assert_eq!(shapes(&cell, tech::NWELL).iter().any(|area| area.contains(&ring)), well);
        assert_eq!(cell.pin("B").unwrap().metal, tech::M1);
    }
}
