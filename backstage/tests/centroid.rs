mod common;

use binrez::cell::{Cell, Direction, Primitive, Usage};
use binrez::geom::{Nm, Placement, Point, Rect};
use binrez::mim::{Group, MimArray, TopRouting};
use binrez::tech::{self, rule};
use common::{write, Run, Scratch};
use std::path::Path;
use std::rc::Rc;

const SIDE: Nm = 2000;
const PITCH: Nm = 4480;
const WIRE: Nm = 500;

impl Run {
    /// Cell, top net, bottom net and offset of every group line.
    fn groups(&self) -> Vec<(String, String, String, f64)> {
        let lines = self.stdout.lines().skip(1).take_while(|line| !line.starts_with("worst: "));
        let columns = lines.map(|line| line.split_whitespace().map(str::to_string).collect::<Vec<String>>());
        columns.map(|words| (words[1].clone(), words[2].clone(), words[3].clone(), words[7].parse().unwrap())).collect()
    }

    fn worst(&self) -> &str {
        self.stdout.lines().find(|line| line.starts_with("worst: ")).unwrap_or("")
    }
}

fn check(files: &[&Path]) -> Run {
    common::check("centroid.py", files)
}

fn assert_passes(run: &Run) {
    assert_eq!(run.status, Some(0), "{}{}", run.stdout, run.stderr);
    assert!(run.last_line().starts_with("centroid: PASS"), "{}", run.stdout);
}

/// A refusal names its cause on stderr and never passes.
fn assert_refused(run: &Run, cause: &str) {
    assert!(run.status.is_some_and(|status| status != 0), "{:?}", run.status);
    assert!(!run.stdout.contains("PASS"), "{}", run.stdout);
    assert!(run.stderr.contains(cause), "{}", run.stderr);
}

/// Wires of the three nets of a row, where their pins go.
struct Wires {
    top: Rect,
    a: Rect,
    b: Vec<Rect>,
}

/// Adds a pin, and the port first if the cell lacks it.
fn label(cell: &mut Cell, port: &str, metal: tech::Metal, rect: Rect) {
    if !cell.has_port(port) {
        cell.add_port(port, Direction::Inout, Usage::Signal).unwrap();
    }
    cell.add_pin(port, metal, rect).unwrap();
}

/// Four units in a row, A B B A by bottom plate, all with their top plates
/// on one strap and no label on any net. The first B unit stands `shift`
/// right of its site, which moves group B by half of it and leaves group A
/// and the array's centre in place. The B plates lie on one wire, or with
/// `split` on none, so that each is a net of its own.
fn drawn(name: &str, shift: Nm, split: bool) -> (Cell, Wires) {
    let mut cell = Cell::new(name);
    let mut plates = Vec::new();
    for site in 0..4 {
        let x = site * PITCH + if site == 1 { shift } else { 0 };
        let cap = Rect::new(x, 0, x + SIDE, SIDE);
        let via = Rect::centred(x + SIDE / 2, SIDE / 2, rule::VIA3_SIZE, rule::VIA3_SIZE);
        let plate = cap.grow(rule::CAPM_M3_ENCLOSURE);
        cell.add(tech::CAPM, cap);
        cell.add(tech::MET3, plate);
        cell.add(tech::VIA3, via);
        cell.add(tech::MET4, via.grow(rule::M4_VIA3_ENCLOSURE));
        plates.push(plate);
    }

    // top plates on one met4 strap
    let middle = SIDE / 2;
    let top = Rect::new(0, middle - WIRE / 2, plates[3].x1, middle + WIRE / 2);
    cell.add(tech::MET4, top);

    // B plates side by side
    let mut b = vec![plates[1], plates[2]];
    if !split {
        let wire = Rect::new(plates[1].x0, middle - WIRE / 2, plates[2].x1, middle + WIRE / 2);
        cell.add(tech::MET3, wire);
        b = vec![wire];
    }

    // A plates on a bar below
    let a = Rect::new(plates[0].x0, -3 * WIRE, plates[3].x1, -2 * WIRE);
    cell.add(tech::MET3, a);
    for plate in [plates[0], plates[3]] {
        cell.add(tech::MET3, Rect::new(plate.x0, a.y0, plate.x0 + WIRE, plate.y0 + WIRE));
    }
    (cell, Wires { top, a, b })
}

/// The row of `drawn` with its B plates on one wire and the pins TOP, A and B.
fn row(name: &str, shift: Nm) -> Cell {
    let (mut cell, wires) = drawn(name, shift, false);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "A", tech::M3, wires.a);
    label(&mut cell, "B", tech::M3, wires.b[0]);
    cell
}

#[test]
fn a_symmetric_array_passes() {
    let array = MimArray {
        name: "tracks".to_string(),
        unit_width: 3000,
        unit_length: 3000,
        rows: 2,
        cols: 4,
        groups: vec![Group::new("p", 4, "UP", "P"), Group::new("n", 4, "DOWN", "N")],
        pinned: Vec::new(),
        routing: TopRouting::Tracks { up: "UP".to_string(), down: "DOWN".to_string() },
        ground: "VSS".to_string(),
        ports: ["UP", "DOWN", "P", "N", "VSS"].iter().map(|port| port.to_string()).collect(),
    };
    let scratch = Scratch::new("symmetric");
    let run = check(&[&write(&scratch, "tracks.gds", &array.cell().unwrap())]);
    assert_passes(&run);
    let mut pairs: Vec<(String, String)> = run.groups().iter().map(|(_, top, bottom, _)| (top.clone(), bottom.clone())).collect();
    pairs.sort();
    let expected = [("DOWN", "N"), ("UP", "P"), ("VSS", "VSS")];
    assert_eq!(pairs, expected.map(|(top, bottom)| (top.to_string(), bottom.to_string())), "{}", run.stdout);
    assert!(run.groups().iter().all(|group| group.3 == 0.0), "{}", run.stdout);
}

#[test]
fn a_group_past_the_tolerance_fails() {
    let scratch = Scratch::new("past");
    let run = check(&[&write(&scratch, "row.gds", &row("row", 50))]);
    assert_eq!(run.status, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.last_line().starts_with("centroid: FAIL, row top TOP bottom B in "), "{}", run.stdout);
    assert!(run.last_line().contains(" lies 25.0 nm "), "{}", run.stdout);
    let mut groups = run.groups();
    groups.sort_by(|a, b| a.2.cmp(&b.2));
    assert_eq!((groups[0].2.as_str(), groups[0].3), ("A", 0.0), "{}", run.stdout);
    assert_eq!((groups[1].2.as_str(), groups[1].3), ("B", 25.0), "{}", run.stdout);
}

#[test]
fn a_group_inside_the_tolerance_passes() {
    let scratch = Scratch::new("inside");
    let run = check(&[&write(&scratch, "row.gds", &row("row", 30))]);
    assert_passes(&run);
    assert!(run.worst().starts_with("worst: row top TOP bottom B in "), "{}", run.stdout);
    assert!(run.worst().ends_with("offset 15.0 nm"), "{}", run.stdout);
}

#[test]
fn the_worst_group_does_not_depend_on_the_order() {
    let scratch = Scratch::new("order");
    let near = write(&scratch, "near.gds", &row("near", 10));
    let far = write(&scratch, "far.gds", &row("far", 30));
    let worst = check(&[&near, &far]).worst().to_string();
    assert!(worst.starts_with("worst: far top TOP bottom B in "), "{worst}");
    assert_eq!(check(&[&far, &near]).worst(), worst);

    // a tie goes to the first cell by name
    let beta = write(&scratch, "one.gds", &row("beta", 30));
    let alpha = write(&scratch, "two.gds", &row("alpha", 30));
    let worst = check(&[&beta, &alpha]).worst().to_string();
    assert!(worst.starts_with("worst: alpha top TOP bottom B in "), "{worst}");
    assert_eq!(check(&[&alpha, &beta]).worst(), worst);
}

#[test]
fn a_cell_placed_twice_is_checked_once() {
    let scratch = Scratch::new("placed");
    let near = Rc::new(row("near", 10));
    let far = Rc::new(row("far", 30));
    let mut parent = Cell::new("parent");
    let nets = [("TOP", "TOP"), ("A", "A"), ("B", "B")];
    for (index, child) in [&near, &near, &far].into_iter().enumerate() {
        let at = Point::new(0, index as Nm * 4 * PITCH);
        parent.add_instance(&format!("X{index}"), child.clone(), Placement::at(at), &nets).unwrap();
    }
    let run = check(&[&write(&scratch, "parent.gds", &parent)]);
    assert_passes(&run);
    let cells: Vec<String> = run.groups().into_iter().map(|group| group.0).collect();
    assert_eq!(cells, ["far", "far", "near", "near"], "{}", run.stdout);
}

#[test]
fn a_missing_file_fails() {
    let scratch = Scratch::new("missing");
    let present = write(&scratch, "row.gds", &row("row", 0));
    let missing = scratch.0.join("absent.gds");
    assert_refused(&check(&[&present, &missing]), "absent.gds does not exist");
}

#[test]
fn a_file_without_mim_units_fails() {
    let scratch = Scratch::new("empty");
    let mut cell = Cell::new("wire");
    cell.add(tech::MET3, Rect::new(0, 0, 5000, 500));
    let run = check(&[&write(&scratch, "wire.gds", &cell)]);
    assert_refused(&run, "wire.gds holds no sky130_fd_pr__cap_mim_m3_1 unit");
}

#[test]
fn a_garbled_file_fails() {
    let scratch = Scratch::new("garbled");

    let (garbled, headed) = common::garbled_files(&scratch);
    assert_refused(&check(&[&garbled]), "garbled.gds is not a GDS file");
    assert_refused(&check(&[&headed]), "cannot read");
}

/// A refusal of a unit that cannot be grouped, with exit status 2.
fn assert_ungrouped(run: &Run, cause: &str) {
    assert_eq!(run.status, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.is_empty(), "{}", run.stdout);
    assert!(run.stderr.starts_with("centroid: ERROR, "), "{}", run.stderr);
    assert!(run.stderr.contains(cause), "{}", run.stderr);
}

#[test]
fn a_unit_net_without_a_label_fails() {
    let scratch = Scratch::new("unlabelled");

    // no label on the A bar, whose first unit stands at site 0
    let (mut cell, wires) = drawn("row", 0, false);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "B", tech::M3, wires.b[0]);
    let run = check(&[&write(&scratch, "bar.gds", &cell)]);
    assert_ungrouped(&run, "the met3 under the unit at (1.000, 1.000) µm of row in ");
    assert!(run.stderr.contains("bar.gds is on a net with no label"), "{}", run.stderr);

    // no label on the top strap
    let (mut cell, wires) = drawn("row", 0, false);
    label(&mut cell, "A", tech::M3, wires.a);
    label(&mut cell, "B", tech::M3, wires.b[0]);
    let run = check(&[&write(&scratch, "strap.gds", &cell)]);
    assert_ungrouped(&run, "the top plate of the unit at (1.000, 1.000) µm of row in ");
    assert!(run.stderr.contains("strap.gds is on a net with no label"), "{}", run.stderr);
}

/// The two B plates are separate nets, each labelled B and a pitch from the
/// centre on either side, so that together they would lie on it. Their
/// labels are drawn in both orders.
#[test]
fn two_separate_nets_with_one_label_fail() {
    let scratch = Scratch::new("split");
    for reversed in [false, true] {
        let (mut cell, mut wires) = drawn("row", 0, true);
        if reversed {
            wires.b.reverse();
        }
        label(&mut cell, "TOP", tech::M4, wires.top);
        label(&mut cell, "A", tech::M3, wires.a);
        for plate in &wires.b {
            label(&mut cell, "B", tech::M3, *plate);
        }
        let run = check(&[&write(&scratch, "split.gds", &cell)]);
        assert_ungrouped(&run, "label B of row in ");
        let places = " names 2 separate nets, at (5.480, 1.000) µm and at (9.960, 1.000) µm";
        assert!(run.stderr.contains(places), "{}", run.stderr);
    }
}

/// Group A carries the label B as well, so that both groups, each on the
/// centre, would join into one.
#[test]
fn two_groups_with_one_label_fail() {
    let scratch = Scratch::new("relabelled");
    let (mut cell, wires) = drawn("row", 0, false);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "B", tech::M3, wires.a);
    label(&mut cell, "B", tech::M3, wires.b[0]);
    let run = check(&[&write(&scratch, "relabelled.gds", &cell)]);
    assert_ungrouped(&run, "label B of row in ");
    assert!(run.stderr.contains(" names 2 separate nets, at (7.720, -1.250) µm and at (7.720, 1.000) µm"), "{}", run.stderr);
}

#[test]
fn a_net_with_two_labels_fails() {
    let scratch = Scratch::new("two-labels");
    let (mut cell, wires) = drawn("row", 0, false);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "A", tech::M3, wires.a);
    label(&mut cell, "B", tech::M3, wires.b[0]);
    label(&mut cell, "C", tech::M3, wires.a);
    let run = check(&[&write(&scratch, "two.gds", &cell)]);
    assert_ungrouped(&run, "a net of row in ");
    assert!(run.stderr.contains(" carries 2 labels, A at (7.720, -1.250) µm and C at (7.720, -1.250) µm"), "{}", run.stderr);
}

#[test]
fn a_net_with_one_label_twice_passes() {
    let scratch = Scratch::new("label-twice");
    let (mut cell, wires) = drawn("row", 0, false);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "A", tech::M3, wires.a);
    label(&mut cell, "B", tech::M3, wires.b[0]);
    label(&mut cell, "B", tech::M3, Rect::new(wires.b[0].x0, wires.b[0].y0, wires.b[0].x0 + WIRE, wires.b[0].y1));
    let run = check(&[&write(&scratch, "twice.gds", &cell)]);
    assert_passes(&run);
    let groups: Vec<(String, f64)> = run.groups().into_iter().map(|group| (group.2, group.3)).collect();
    assert_eq!(groups, [("A".to_string(), 0.0), ("B".to_string(), 0.0)], "{}", run.stdout);
}

/// A child with one B pin, placed on the row at each of `at`.
fn tagged(cell: &mut Cell, at: &[Point]) {
    let mut tag = Cell::new("tag");
    label(&mut tag, "B", tech::M3, Rect::new(0, 0, WIRE, WIRE));
    let tag = Rc::new(tag);
    for (index, point) in at.iter().enumerate() {
        cell.add_instance(&format!("T{index}"), tag.clone(), Placement::at(*point), &[("B", "B")]).unwrap();
    }
}

/// An array cell is extracted flat with its children, so the labels of a
/// child placed twice name the one net that the array joins them on.
#[test]
fn a_child_label_placed_twice_on_one_net_passes() {
    let scratch = Scratch::new("child-joined");
    let (mut cell, wires) = drawn("row", 0, false);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "A", tech::M3, wires.a);
    let wire = wires.b[0];
    tagged(&mut cell, &[Point::new(wire.x0, wire.y0), Point::new(wire.x1 - WIRE, wire.y0)]);
    let run = check(&[&write(&scratch, "joined.gds", &cell)]);
    assert_passes(&run);
    let groups: Vec<(String, f64)> = run.groups().into_iter().map(|group| (group.2, group.3)).collect();
    assert_eq!(groups, [("A".to_string(), 0.0), ("B".to_string(), 0.0)], "{}", run.stdout);
}

#[test]
fn a_child_label_placed_on_two_nets_fails() {
    let scratch = Scratch::new("child-split");
    let (mut cell, wires) = drawn("row", 0, true);
    label(&mut cell, "TOP", tech::M4, wires.top);
    label(&mut cell, "A", tech::M3, wires.a);
    let at: Vec<Point> = wires.b.iter().map(|plate| Point::new(plate.x0, plate.y0)).collect();
    tagged(&mut cell, &at);
    let run = check(&[&write(&scratch, "split.gds", &cell)]);
    assert_ungrouped(&run, "label B of row in ");
    assert!(run.stderr.contains(" names 2 separate nets, at (4.590, 0.110) µm and at (9.070, 0.110) µm"), "{}", run.stderr);
}
