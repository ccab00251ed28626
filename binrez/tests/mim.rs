mod common;

use binrez::cell::Primitive;
use binrez::geom::{Point, Rect};
use binrez::mim::{Group, TopRouting};
use binrez::{views, Error};

fn refused(array: binrez::mim::MimArray) -> Error {
    let out = common::scratch(&array.name);
    let error = array.cell().and_then(|cell| views::write_all(&[&cell], &out, "a test", common::kit())).unwrap_err();
    assert!(!out.exists());
    error
}

#[test]
fn the_small_array_builds() {
    let cell = common::small_array().cell().unwrap();
    let bbox = cell.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    assert_eq!(cell.devices.len(), 7 * 7);
    assert_eq!(cell.keepouts.len(), 1);
    assert!(bbox.contains(&cell.keepouts[0]));
    for pin in &cell.pins {
        assert!(!pin.rect.overlaps(&cell.keepouts[0]), "pin {} lies in the keep-out", pin.port);
    }
}

#[test]
fn a_zero_or_negative_count_is_refused() {
    for count in [0, -3] {
        let mut array = common::small_array();
        array.groups[1].count = count;
        assert!(matches!(refused(array), Error::BadCount { .. }));
    }
}

#[test]
fn a_unit_below_the_minimum_is_refused() {
    let mut array = common::small_array();
    array.unit_width = 995;
    let error = refused(array);
    assert!(matches!(error, Error::UnitTooSmall { .. }), "{error}");
    assert!(error.to_string().contains("capm.1"));

    let mut array = common::small_array();
    array.unit_width = 1000;
    array.unit_length = 1000;
    array.groups = vec![binrez::mim::Group::new("a", 21, "TOP", "A")];
    array.ports = ["TOP", "A", "VSS"].iter().map(|p| p.to_string()).collect();
    array.cell().unwrap();
}

#[test]
fn a_group_name_used_twice_is_refused() {
    let mut array = common::small_array();
    array.groups[2].name = "a".to_string();
    assert!(matches!(refused(array), Error::DuplicateGroup(_)));
}

#[test]
fn an_off_grid_unit_is_refused() {
    let mut array = common::small_array();
    array.unit_width = 3002;
    assert!(matches!(refused(array), Error::OffGrid { .. }));
}

#[test]
fn a_net_that_is_no_port_is_refused() {
    let mut array = common::small_array();
    array.groups[0].bottom = "NOWHERE".to_string();
    assert!(matches!(refused(array), Error::UnknownPort { .. }));
}

/// The small array with a group on SUM at its corners, whose top plates are
/// left to the caller.
fn corner_array() -> binrez::mim::MimArray {
    let mut array = common::small_array();
    array.groups.push(Group::new("s", 4, "SUM", "TOP"));
    array.ports.push("SUM".to_string());
    array.pinned = [(0, 0), (0, 4), (4, 0), (4, 4)]
        .iter()
        .map(|&(row, col)| binrez::pattern::Pin { group: Some("s".to_string()), site: binrez::pattern::Site { row, col } })
        .collect();
    array.routing = TopRouting::Grid { net: "TOP".to_string(), left_to_caller: vec!["SUM".to_string()] };
    array
}

fn left_to_caller(array: &mut binrez::mim::MimArray, nets: &[&str]) {
    let TopRouting::Grid { left_to_caller, .. } = &mut array.routing else {
        panic!("the corner array is grid-routed");
    };
    *left_to_caller = nets.iter().map(|net| net.to_string()).collect();
}

#[test]
fn a_top_net_left_to_nobody_is_refused_at_the_description() {
    let mut array = corner_array();
    left_to_caller(&mut array, &[]);
    let error = array.draw().err().expect("the description is refused");
    let message = error.to_string();
    assert!(matches!(error, Error::Layout(_)), "{message}");
    assert!(message.contains("group s has top net SUM"), "{message}");
    assert!(message.contains("grid net TOP"), "{message}");
    assert!(matches!(refused(array), Error::Layout(_)));

    corner_array().draw().unwrap();
}

#[test]
fn only_top_nets_of_groups_other_than_the_grid_are_left_to_the_caller() {
    let cases: [(&[&str], &str); 4] = [
        (&["SUM", "TOP"], "TOP is the grid net"),
        (&["SUM", "A"], "A is left to the caller but is the top net of no group"),
        (&["SUM", "NOWHERE"], "NOWHERE is left to the caller"),
        (&["sum"], "sum is left to the caller but is the top net of no group"),
    ];
    for (nets, says) in cases {
        let mut array = corner_array();
        left_to_caller(&mut array, nets);
        let error = refused(array);
        assert!(error.to_string().contains(says), "{nets:?}: {error}");
    }
}

#[test]
fn a_top_plate_left_to_the_caller_but_not_routed_is_refused_at_finish() {
    let array = corner_array();
    let drawing = array.draw().unwrap();
    let error = drawing.finish().expect_err("finish refuses an unrouted top plate");
    assert!(error.to_string().contains("is not routed"), "{error}");
    assert!(error.to_string().contains("(SUM)"), "{error}");
}

#[test]
fn a_caller_routes_the_top_plates_that_the_grid_leaves() {
    let array = corner_array();
    let mut drawing = array.draw().unwrap();
    let corners = [(1, 1), (1, 5), (5, 1), (5, 5)];
    let riser = drawing.riser();
    let top_bus = drawing.top_bus();
    let mut wires = Vec::new();
    for &(row, col) in &corners {
        let pad = drawing.site(row, col).pad;
        wires.push(Rect::new(pad.x0, pad.y0, pad.x1, pad.y1));
    }
    wires.push(Rect::new(riser, top_bus, riser + 500, top_bus + 500));
    drawing.route_top("SUM", &corners, &wires, Point::new(riser, top_bus)).unwrap();
    let cell = drawing.finish().unwrap();
    assert!(cell.pin("SUM").is_some());

    let mut drawing = array.draw().unwrap();
    let error = drawing.route_top("SUM", &[(2, 2)], &[], Point::new(riser, top_bus)).unwrap_err();
    assert!(error.to_string().contains("holds no unit"), "{error}");
}

#[test]
fn a_track_array_refuses_a_third_top_net() {
    let mut array = common::small_array();
    array.routing = TopRouting::Tracks { up: "TOP".to_string(), down: "A".to_string() };
    array.groups[2].top = "B".to_string();
    let error = refused(array);
    assert!(error.to_string().contains("neither"), "{error}");
}
