mod common;

use binrez::cell::{Cell, Primitive, Shape};
use binrez::geom::{Nm, Rect};
use binrez::guard::{GuardRing, Kind, DEFAULT_WIDTH};
use binrez::tech::{self, rule};
use common::{write, Run, Scratch};
use std::fs;
use std::path::Path;

/// The ring's own contact pitch is 340 nm, so a gap of 345 nm is one
/// contact missing and a little more.
const GAP: Nm = 345;
const _: () = assert!(GAP == rule::LICON_SIZE + rule::LICON_SPACE + 5);

const WIDE: Nm = 3000;
const HIGH: Nm = 2000;

impl Run {
    /// The verdict line of the device at a position in µm, such as "(0.000, 5.000)".
    fn device(&self, at: &str) -> &str {
        let lines: Vec<&str> = self.stdout.lines().filter(|line| line.contains(&format!(" at {at} um: "))).collect();
        assert_eq!(lines.len(), 1, "{}", self.stdout);
        lines[0]
    }
}

fn check(files: &[&Path]) -> Run {
    common::check("guard_ring.py", files)
}

fn assert_passes(run: &Run, devices: usize, cells: usize) {
    assert_eq!(run.status, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(run.last_line(), format!("guard: PASS {devices} devices in {cells} cells"), "{}", run.stdout);
}

/// A failure names the first device without a ring on its last line.
fn assert_fails(run: &Run, first: &str) {
    assert_eq!(run.status, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.last_line().starts_with("guard: FAIL "), "{}", run.stdout);
    assert!(run.last_line().ends_with(&format!(", first device without a ring: {first}")), "{}", run.stdout);
}

/// A refusal names its cause on stderr, exits 2 and never passes.
fn assert_refused(run: &Run, cause: &str) {
    assert_eq!(run.status, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(!run.stdout.contains("PASS"), "{}", run.stdout);
    assert!(run.stderr.starts_with("guard: ERROR "), "{}", run.stderr);
    assert!(run.stderr.contains(cause), "{}", run.stderr);
}

#[derive(Clone, Copy, PartialEq)]
enum Mos {
    N,
    P,
}

/// One gate of 150 nm × 420 nm centred on (x, y), with its implant, and for
/// a pfet its own n-well.
fn device(cell: &mut Cell, mos: Mos, x: Nm, y: Nm) {
    let diff = Rect::new(x - 500, y - 210, x + 500, y + 210);
    cell.add(tech::DIFF, diff);
    cell.add(tech::POLY, Rect::new(x - 75, y - 340, x + 75, y + 340));
    match mos {
        Mos::N => cell.add(tech::NSDM, diff.grow(rule::IMPLANT_TAP_ENCLOSURE)),
        Mos::P => {
            cell.add(tech::PSDM, diff.grow(rule::IMPLANT_TAP_ENCLOSURE));
            cell.add(tech::NWELL, diff.grow(rule::NWELL_TAP_ENCLOSURE));
        }
    }
}

/// The box that a ring round the device at (x, y) encloses.
fn inner(x: Nm, y: Nm) -> Rect {
    Rect::new(x - WIDE / 2, y - HIGH / 2, x + WIDE / 2, y + HIGH / 2)
}

fn ring(cell: &mut Cell, kind: Kind, x: Nm, y: Nm) {
    cell.draw_flat(&GuardRing::new("ring", kind, inner(x, y), "TAP").cell().unwrap()).unwrap();
}

/// A device and its ring of the kind that it needs.
fn ringed(cell: &mut Cell, mos: Mos, x: Nm, y: Nm) {
    device(cell, mos, x, y);
    ring(cell, if mos == Mos::N { Kind::PTap } else { Kind::NTap }, x, y);
}

#[derive(Clone, Copy, Debug)]
enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

const SIDES: [Side; 4] = [Side::Bottom, Side::Top, Side::Left, Side::Right];

/// Cuts a gap `wide` across the middle of one side of the ring round (x, y),
/// through every layer of the ring but the n-well, and drops the contacts
/// that the gap reaches.
fn cut(cell: &mut Cell, x: Nm, y: Nm, side: Side, wide: Nm) {
    let Rect { x0, y0, x1, y1 } = inner(x, y);
    let out = DEFAULT_WIDTH + 200;
    let gap = match side {
        Side::Bottom => Rect::new(x - 170, y0 - out, x - 170 + wide, y0 + 200),
        Side::Top => Rect::new(x - 170, y1 - 200, x - 170 + wide, y1 + out),
        Side::Left => Rect::new(x0 - out, y - 170, x0 + 200, y - 170 + wide),
        Side::Right => Rect::new(x1 - 200, y - 170, x1 + out, y - 170 + wide),
    };
    let mut kept = Vec::new();
    for shape in cell.shapes.drain(..) {
        if [tech::LICON, tech::MCON].contains(&shape.layer) && shape.rect.overlaps(&gap) {
            continue;
        }
        if [tech::TAP, tech::LI, tech::MET1, tech::PSDM, tech::NSDM].contains(&shape.layer) {
            kept.extend(shape.rect.minus(&gap).into_iter().map(|rect| Shape { layer: shape.layer, rect }));
        } else {
            kept.push(shape);
        }
    }
    cell.shapes = kept;
}

/// Replaces the n-well of the ring round (x, y) with a band that holds only
/// the ring, so that the box inside it is outside that well.
fn band_well(cell: &mut Cell, x: Nm, y: Nm) {
    let box_ = inner(x, y);
    let outer = GuardRing::new("ring", Kind::NTap, box_, "TAP").outer();
    cell.shapes.retain(|shape| !(shape.layer == tech::NWELL && shape.rect == outer));
    let hole = box_.grow(-rule::NWELL_TAP_ENCLOSURE);
    for part in outer.minus(&hole) {
        cell.add(tech::NWELL, part);
    }
}

#[test]
fn a_ringed_nfet_passes() {
    let scratch = Scratch::new("guard-nfet");
    let mut cell = Cell::new("nrow");
    ringed(&mut cell, Mos::N, 0, 0);
    let run = check(&[&write(&scratch, "nrow.gds", &cell)]);
    assert_passes(&run, 1, 1);
    assert_eq!(run.device("(0.000, 0.000)"), "nrow nfet at (0.000, 0.000) um: ringed, a closed p-tap ring holds it");
}

#[test]
fn a_ringed_pfet_passes() {
    let scratch = Scratch::new("guard-pfet");
    let mut cell = Cell::new("prow");
    ringed(&mut cell, Mos::P, 1000, -2005);
    let run = check(&[&write(&scratch, "prow.gds", &cell)]);
    assert_passes(&run, 1, 1);
    let line = "prow pfet at (1.000, -2.005) um: ringed, a closed n-tap ring in its n-well holds it";
    assert_eq!(run.device("(1.000, -2.005)"), line);
}

/// A gap one contact pitch wide and a little more, on each side in turn.
#[test]
fn a_p_tap_ring_with_a_gap_fails() {
    let scratch = Scratch::new("guard-p-gap");
    for side in SIDES {
        let mut cell = Cell::new("nrow");
        ringed(&mut cell, Mos::N, 0, 0);
        cut(&mut cell, 0, 0, side, GAP);
        let run = check(&[&write(&scratch, "gap.gds", &cell)]);
        assert_fails(&run, "nrow nfet at (0.000, 0.000)");
        let line = "nrow nfet at (0.000, 0.000) um: not ringed, the p-tap round it closes no ring";
        assert_eq!(run.device("(0.000, 0.000)"), line, "{side:?}");
    }
}

#[test]
fn an_n_tap_ring_with_a_gap_fails() {
    let scratch = Scratch::new("guard-n-gap");
    for side in SIDES {
        let mut cell = Cell::new("prow");
        ringed(&mut cell, Mos::P, 0, 0);
        cut(&mut cell, 0, 0, side, GAP);
        let run = check(&[&write(&scratch, "gap.gds", &cell)]);
        assert_fails(&run, "prow pfet at (0.000, 0.000)");
        let line = "prow pfet at (0.000, 0.000) um: not ringed, the n-tap round it closes no ring in its n-well";
        assert_eq!(run.device("(0.000, 0.000)"), line, "{side:?}");
    }
}

/// The check takes no tolerance, so a gap of one grid step fails as well.
#[test]
fn a_gap_of_one_grid_step_fails() {
    let scratch = Scratch::new("guard-step");
    for (mos, side) in [(Mos::N, Side::Left), (Mos::P, Side::Top)] {
        let mut cell = Cell::new("row");
        ringed(&mut cell, mos, 0, 0);
        cut(&mut cell, 0, 0, side, binrez::geom::GRID);
        let run = check(&[&write(&scratch, "step.gds", &cell)]);
        assert_eq!(run.status, Some(1), "{side:?} {}{}", run.stdout, run.stderr);
        assert!(run.device("(0.000, 0.000)").contains(" um: not ringed, "), "{}", run.stdout);
    }
}

#[test]
fn an_nfet_in_an_n_tap_ring_fails() {
    let scratch = Scratch::new("guard-n-in-n");

    // the ring's n-well held to a band round the tap, so the nfet stays an nfet
    let mut cell = Cell::new("nrow");
    device(&mut cell, Mos::N, 0, 0);
    ring(&mut cell, Kind::NTap, 0, 0);
    band_well(&mut cell, 0, 0);
    let run = check(&[&write(&scratch, "band.gds", &cell)]);
    assert_fails(&run, "nrow nfet at (0.000, 0.000)");
    let line = "nrow nfet at (0.000, 0.000) um: not ringed, only an n-tap ring holds it, and an nfet needs a p-tap ring";
    assert_eq!(run.device("(0.000, 0.000)"), line);

    // the ring as the library draws it puts the nfet in its n-well
    let mut cell = Cell::new("nrow");
    device(&mut cell, Mos::N, 0, 0);
    ring(&mut cell, Kind::NTap, 0, 0);
    let run = check(&[&write(&scratch, "well.gds", &cell)]);
    assert_fails(&run, "nrow unknown at (0.000, 0.000)");
    let line = "nrow unknown at (0.000, 0.000) um: unclassified, neither an nfet nor a pfet, \
                the gate lies under nsdm but reaches into an n-well";
    assert_eq!(run.device("(0.000, 0.000)"), line);
}

#[test]
fn a_pfet_in_a_p_tap_ring_fails() {
    let scratch = Scratch::new("guard-p-in-p");
    let mut cell = Cell::new("prow");
    device(&mut cell, Mos::P, 0, 0);
    ring(&mut cell, Kind::PTap, 0, 0);
    let run = check(&[&write(&scratch, "prow.gds", &cell)]);
    assert_fails(&run, "prow pfet at (0.000, 0.000)");
    let line = "prow pfet at (0.000, 0.000) um: not ringed, only a p-tap ring holds it, and a pfet needs an n-tap ring";
    assert_eq!(run.device("(0.000, 0.000)"), line);
}

/// The ring's well is a band round the tap, apart from the pfet's own well.
#[test]
fn a_pfet_with_its_ring_in_another_n_well_fails() {
    let scratch = Scratch::new("guard-other-well");
    let mut cell = Cell::new("prow");
    ringed(&mut cell, Mos::P, 0, 0);
    band_well(&mut cell, 0, 0);
    let run = check(&[&write(&scratch, "prow.gds", &cell)]);
    assert_fails(&run, "prow pfet at (0.000, 0.000)");
    let line = "prow pfet at (0.000, 0.000) um: not ringed, the n-tap ring round it does not lie in its n-well";
    assert_eq!(run.device("(0.000, 0.000)"), line);
}

/// The bad device of the second file lies lower and its cell comes first by
/// name, so only the order of the files can pick the first file's device.
#[test]
fn the_first_device_without_a_ring_comes_from_the_first_file() {
    let scratch = Scratch::new("guard-files");
    let mut beta = Cell::new("beta");
    ringed(&mut beta, Mos::N, 0, 0);
    device(&mut beta, Mos::N, 0, 5000);
    let beta = write(&scratch, "beta.gds", &beta);
    let mut alpha = Cell::new("alpha");
    device(&mut alpha, Mos::P, 0, 0);
    ringed(&mut alpha, Mos::P, 0, 5000);
    let alpha = write(&scratch, "alpha.gds", &alpha);

    let run = check(&[&beta, &alpha]);
    assert_fails(&run, "beta nfet at (0.000, 5.000)");
    assert!(run.last_line().starts_with("guard: FAIL 2 of 4 devices in 2 cells without a ring, "), "{}", run.stdout);
    let run = check(&[&alpha, &beta]);
    assert_fails(&run, "alpha pfet at (0.000, 0.000)");
}

/// A ringed nfet and a bare one in one cell, placed in both orders by y and
/// in both orders by x on one row.
#[test]
fn the_bad_device_of_a_cell_is_named_in_either_position() {
    let scratch = Scratch::new("guard-positions");
    let places = [((0, 0), (0, 5000)), ((0, 5000), (0, 0)), ((0, 0), (6000, 0)), ((6000, 0), (0, 0))];
    for ((good_x, good_y), (bad_x, bad_y)) in places {
        let mut cell = Cell::new("pair");
        ringed(&mut cell, Mos::N, good_x, good_y);
        device(&mut cell, Mos::N, bad_x, bad_y);
        let run = check(&[&write(&scratch, "pair.gds", &cell)]);
        let bad = format!("({}.000, {}.000)", bad_x / 1000, bad_y / 1000);
        assert_fails(&run, &format!("pair nfet at {bad}"));
        assert!(run.device(&bad).ends_with(" um: not ringed, no p-tap ring round it"), "{}", run.stdout);
    }
}

/// Devices go by y, then x, whatever the order in which they are drawn.
#[test]
fn of_two_bad_devices_the_lower_and_then_the_left_one_comes_first() {
    let scratch = Scratch::new("guard-order");
    let pairs = [((6000, 0), (0, 5000), "(6.000, 0.000)"), ((0, 0), (6000, 0), "(0.000, 0.000)")];
    for (first, second, at) in pairs {
        for drawn in [[first, second], [second, first]] {
            let mut cell = Cell::new("bare");
            for (x, y) in drawn {
                device(&mut cell, Mos::N, x, y);
            }
            let run = check(&[&write(&scratch, "bare.gds", &cell)]);
            assert_fails(&run, &format!("bare nfet at {at}"));
            assert!(run.last_line().starts_with("guard: FAIL 2 of 2 devices in 1 cells without a ring, "), "{}", run.stdout);
        }
    }
}

type Draw = fn(&mut Cell);

#[test]
fn a_gate_of_neither_type_fails() {
    let scratch = Scratch::new("guard-neither");
    let cases: [(&str, Draw); 3] = [
        ("the gate lies under neither nsdm nor psdm as a whole", |cell| {
            cell.add(tech::DIFF, Rect::new(-500, -210, 500, 210));
            cell.add(tech::POLY, Rect::new(-75, -340, 75, 340));
        }),
        ("the gate lies under psdm outside every n-well", |cell| {
            device(cell, Mos::P, 0, 0);
            cell.shapes.retain(|shape| shape.layer != tech::NWELL);
        }),
        ("the gate lies under both nsdm and psdm", |cell| {
            device(cell, Mos::N, 0, 0);
            cell.add(tech::PSDM, Rect::new(0, 0, 100, 100));
        }),
    ];
    for (reason, draw) in cases {
        let mut cell = Cell::new("odd");
        draw(&mut cell);
        ring(&mut cell, Kind::PTap, 0, 0);
        let run = check(&[&write(&scratch, "odd.gds", &cell)]);
        assert_fails(&run, "odd unknown at (0.000, 0.000)");
        let line = format!("odd unknown at (0.000, 0.000) um: unclassified, neither an nfet nor a pfet, {reason}");
        assert_eq!(run.device("(0.000, 0.000)"), line);
    }
}

/// The make target passes every built cell, most of which hold no MOS gate.
#[test]
fn a_file_without_gates_is_listed_beside_one_with_gates() {
    let scratch = Scratch::new("guard-listed");
    let mut wire = Cell::new("wire");
    wire.add(tech::MET1, Rect::new(0, 0, 5000, 500));
    let wire = write(&scratch, "wire.gds", &wire);
    let mut row = Cell::new("nrow");
    ringed(&mut row, Mos::N, 0, 0);
    let row = write(&scratch, "nrow.gds", &row);
    let run = check(&[&wire, &row]);
    assert_passes(&run, 1, 2);
    assert!(run.stdout.starts_with(&format!("wire in {}: no MOS gate\n", wire.display())), "{}", run.stdout);
}

#[test]
fn a_missing_file_fails() {
    let scratch = Scratch::new("guard-missing");
    let mut cell = Cell::new("nrow");
    ringed(&mut cell, Mos::N, 0, 0);
    let present = write(&scratch, "nrow.gds", &cell);
    let missing = scratch.0.join("absent.gds");
    let run = check(&[&present, &missing]);
    assert_refused(&run, "absent.gds does not exist");
    assert!(run.stdout.is_empty(), "{}", run.stdout);
}

#[test]
fn a_garbled_file_fails() {
    let scratch = Scratch::new("guard-garbled");

    let (garbled, headed) = common::garbled_files(&scratch);
    assert_refused(&check(&[&garbled]), "garbled.gds is not a GDS file");
    assert_refused(&check(&[&headed]), "cannot read");
}

#[test]
fn files_without_any_gate_fail() {
    let scratch = Scratch::new("guard-no-gate");
    let mut wire = Cell::new("wire");
    wire.add(tech::MET1, Rect::new(0, 0, 5000, 500));
    let wire = write(&scratch, "wire.gds", &wire);

    // a ring alone, and poly beside diffusion that it does not cross
    let mut apart = Cell::new("apart");
    ring(&mut apart, Kind::PTap, 0, 0);
    apart.add(tech::DIFF, Rect::new(-500, -210, 500, 210));
    apart.add(tech::POLY, Rect::new(600, -340, 750, 340));
    let apart = write(&scratch, "apart.gds", &apart);
    assert_refused(&check(&[&wire, &apart]), "no MOS gate, poly 66/20 over diff 65/20, in any of the 2 files");
}

#[test]
fn a_file_with_two_top_cells_fails() {
    let scratch = Scratch::new("guard-tops");
    let mut cell = Cell::new("nrow");
    ringed(&mut cell, Mos::N, 0, 0);
    let mut library = binrez::gds::library(&cell).unwrap();
    let mut other = library.structs[0].clone();
    other.name = "copy".to_string();
    library.structs.push(other);
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    let path = scratch.0.join("tops.gds");
    fs::write(&path, bytes).unwrap();
    assert_refused(&check(&[&path]), "tops.gds holds 2 top cells (copy, nrow), and the check takes one");
}
