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

/// Two rows of four units on three top nets, routed in channels. T1 and T2
/// share the gap above the bottom row in separate blocks of columns.
fn channel_array() -> (binrez::mim::MimArray, binrez::pattern::Pattern) {
    let array = binrez::mim::MimArray {
        name: "lanes".to_string(),
        unit_width: 3000,
        unit_length: 3000,
        rows: 2,
        cols: 4,
        groups: vec![Group::new("a", 2, "T1", "A"), Group::new("b", 2, "T2", "B"), Group::new("c", 4, "T3", "A")],
        pinned: Vec::new(),
        routing: TopRouting::Channels { inner: vec!["T1".to_string(), "T2".to_string()], outer: vec!["T3".to_string()] },
        ground: "VSS".to_string(),
        ports: ["T1", "T2", "T3", "A", "B", "VSS"].iter().map(|p| p.to_string()).collect(),
    };
    let pattern = binrez::pattern::Pattern::from_rows(&["a", "b", "c"], &["c c c c", "a a b b"]).unwrap();
    (array, pattern)
}

fn refused_with(array: &binrez::mim::MimArray, pattern: binrez::pattern::Pattern) -> Error {
    match array.draw_with(pattern) {
        Ok(drawing) => drawing.finish().expect_err("the array is refused"),
        Err(error) => error,
    }
}

#[test]
fn channels_reach_every_unit_and_leave_on_met3() {
    let (array, pattern) = channel_array();
    let cell = array.draw_with(pattern).unwrap().finish().unwrap();
    cell.validate().unwrap();
    assert_eq!(cell.devices.len(), 4 * 6);
    for net in ["T1", "T2", "T3"] {
        let pin = cell.pin(net).unwrap_or_else(|| panic!("{net} has a pin"));
        assert_eq!(pin.metal, binrez::tech::M3, "{net}");
    }
    for net in ["A", "B", "VSS"] {
        assert_eq!(cell.pin(net).unwrap().metal, binrez::tech::M2, "{net}");
    }
}

#[test]
fn two_nets_in_one_gap_must_not_share_columns() {
    let (array, _) = channel_array();
    let pattern = binrez::pattern::Pattern::from_rows(&["a", "b", "c"], &["c c c c", "a b a b"]).unwrap();
    let error = refused_with(&array, pattern);
    assert!(error.to_string().contains("row 0 sends T1 and T2 into one gap, but their columns overlap"), "{error}");
}

#[test]
fn a_spare_site_among_channels_is_refused() {
    let (mut array, _) = channel_array();
    array.groups[2].count = 3;
    let pattern = binrez::pattern::Pattern::from_rows(&["a", "b", "c"], &["c c . c", "a a b b"]).unwrap();
    let error = refused_with(&array, pattern);
    assert!(error.to_string().contains("spare site at row 1 column 2"), "{error}");
}

#[test]
fn every_top_net_needs_one_channel_side() {
    let cases: [(&[&str], &[&str], &str); 4] = [
        (&["T1"], &["T3"], "group b has top net T2, which is given no channel side"),
        (&["T1", "T2"], &["T3", "T2"], "T2 is given both channel sides"),
        (&["T1", "T2", "A"], &["T3"], "A is given a channel side but is the top net of no group"),
        (&["T1", "T2", "NOWHERE"], &["T3"], "NOWHERE is given a channel side"),
    ];
    for (inner, outer, says) in cases {
        let (mut array, pattern) = channel_array();
        let names = |nets: &[&str]| nets.iter().map(|net| net.to_string()).collect();
        array.routing = TopRouting::Channels { inner: names(inner), outer: names(outer) };
        let error = refused_with(&array, pattern);
        assert!(matches!(error, Error::Layout(_)), "{error}");
        assert!(error.to_string().contains(says), "{error}");
    }
}

#[test]
fn channels_need_an_even_number_of_rows() {
    let (mut array, _) = channel_array();
    array.rows = 3;
    array.groups[2].count = 8;
    let pattern = binrez::pattern::Pattern::from_rows(&["a", "b", "c"], &["c c c c", "c c c c", "a a b b"]).unwrap();
    let error = refused_with(&array, pattern);
    assert!(error.to_string().contains("even number of rows"), "{error}");
}

#[test]
fn a_given_pattern_must_fit_the_groups() {
    let (array, _) = channel_array();
    let cases: [(&[&str], &[&str], &str); 3] = [
        (&["a", "b", "c"], &["c c a a", "a c b b"], "holds 3 units of group a, which has 2"),
        (&["a", "b", "c"], &["c c c c c", "a a b b c"], "needs 2 by 4"),
        (&["a", "c", "b"], &["c c c c", "a a b b"], "of groups a, c, b"),
    ];
    for (groups, rows, says) in cases {
        let pattern = binrez::pattern::Pattern::from_rows(groups, rows).unwrap();
        let error = refused_with(&array, pattern);
        assert!(matches!(error, Error::Pattern(_)), "{error}");
        assert!(error.to_string().contains(says), "{error}");
    }
}

/// The sites of a pattern in the order that `Pattern::new` takes them.
fn sites(pattern: &binrez::pattern::Pattern) -> Vec<Option<usize>> {
    (0..pattern.rows())
        .flat_map(|row| (0..pattern.cols()).map(move |col| binrez::pattern::Site { row, col }))
        .map(|site| pattern.at(site))
        .collect()
}

#[test]
fn a_pattern_written_out_site_by_site_is_checked_before_drawing() {
    let array = common::small_array();
    let pattern = array.pattern().unwrap();
    let groups = ["a", "b", "c"];

    // units only, 21 sites for 25
    let units: Vec<Option<usize>> = sites(&pattern).into_iter().filter(Option::is_some).collect();
    let error = binrez::pattern::Pattern::new(5, 5, &groups, units).unwrap_err();
    assert!(matches!(error, Error::Pattern(_)), "{error}");
    assert!(error.to_string().contains("21 sites do not fill 5 rows of 5 columns"), "{error}");

    // a spare site given group 7 of 3
    let mut stray = sites(&pattern);
    let spare = stray.iter().position(Option::is_none).unwrap();
    stray[spare] = Some(7);
    let error = binrez::pattern::Pattern::new(5, 5, &groups, stray).unwrap_err();
    assert!(matches!(error, Error::Pattern(_)), "{error}");
    assert!(error.to_string().contains("holds group 7, but the pattern has only 3 groups"), "{error}");

    let copy = binrez::pattern::Pattern::new(5, 5, &groups, sites(&pattern)).unwrap();
    assert_eq!(copy, pattern);
    array.draw_with(copy).unwrap().finish().unwrap();
}
