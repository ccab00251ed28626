mod common;

use binrez::{views, Error};

fn refused(array: binrez::mim::MimArray) -> Error {
    let out = common::scratch(&array.name);
    let error = array.build().map(|cell| views::write_all(&[&cell], &out, "a test")).unwrap_err();
    assert!(!out.exists());
    error
}

#[test]
fn the_small_array_builds() {
    let cell = common::small_array().build().unwrap();
    let bbox = cell.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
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
    array.build().unwrap();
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
