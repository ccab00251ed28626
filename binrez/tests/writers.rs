mod common;

use binrez::cell::{Cell, Direction, Usage};
use binrez::geom::Rect;
use binrez::{gds, lef, spice, tech, views, Error};
use gds21::{GdsElement, GdsLibrary};
use lef21::LefLibrary;
use std::collections::BTreeSet;

#[test]
fn gds_reads_back_with_the_same_shapes_and_labels() {
    let cell = common::small_array().build().unwrap();
    let bytes = gds::bytes(&cell).unwrap();
    let library = GdsLibrary::from_bytes(&bytes).unwrap();
    let structure = library.structs.iter().find(|s| s.name == cell.name).unwrap();

    let mut read = BTreeSet::new();
    let mut labels = BTreeSet::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let rect = Rect::new(
                    *xs.iter().min().unwrap(),
                    *ys.iter().min().unwrap(),
                    *xs.iter().max().unwrap(),
                    *ys.iter().max().unwrap(),
                );
                read.insert((b.layer, b.datatype, rect));
            }
            GdsElement::GdsTextElem(t) => {
                labels.insert((t.string.clone(), t.layer, t.texttype));
            }
            _ => {}
        }
    }
    let mut drawn = BTreeSet::new();
    for shape in &cell.shapes {
        drawn.insert((shape.layer.number, shape.layer.datatype, shape.rect));
    }
    for pin in &cell.pins {
        drawn.insert((pin.metal.pin.number, pin.metal.pin.datatype, pin.rect));
    }
    assert_eq!(read, drawn);
    let expected: BTreeSet<_> =
        cell.pins.iter().map(|p| (p.port.clone(), p.metal.label.number, p.metal.label.datatype)).collect();
    assert_eq!(labels, expected);
    assert_eq!(library.units.db_unit(), 1e-9);
}

#[test]
fn gds_carries_a_fixed_date() {
    let cell = common::small_array().build().unwrap();
    let library = GdsLibrary::from_bytes(&gds::bytes(&cell).unwrap()).unwrap();
    let epoch = gds21::GdsDateTime::from(&[1970, 1, 1, 0, 0, 0]);
    assert_eq!(library.dates.modified, epoch);
    assert!(library.structs.iter().all(|s| s.dates.modified == epoch && s.dates.accessed == epoch));
}

#[test]
fn lef_parses_and_has_every_port() {
    let cell = common::small_array().build().unwrap();
    let text = lef::text(&cell).unwrap();
    let path = common::scratch("lef").with_extension("lef");
    std::fs::write(&path, &text).unwrap();
    let library = LefLibrary::open(&path).unwrap();
    let block = &library.macros[0];
    assert_eq!(block.name, cell.name);
    let pins: Vec<&str> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(pins, ports);
    let bbox = cell.bbox().unwrap();
    let (width, height) = block.size.clone().unwrap();
    assert_eq!(width.to_string(), format!("{}", bbox.width() as f64 / 1000.0));
    assert_eq!(height.to_string(), format!("{}", bbox.height() as f64 / 1000.0));
}

#[test]
fn spice_lists_ports_in_order_with_the_top_plate_first() {
    let array = common::small_array();
    let cell = array.build().unwrap();
    let text = spice::write(&cell, "a test");
    let header = text.lines().find(|line| line.starts_with(".subckt")).unwrap();
    assert_eq!(header, ".subckt probe TOP A B C VSS");
    let units: Vec<Vec<&str>> = text
        .lines()
        .filter(|line| line.contains("sky130_fd_pr__cap_mim_m3_1"))
        .map(|line| line.split_whitespace().collect())
        .collect();
    assert_eq!(units.len(), 7 * 7);
    for group in &array.groups {
        let found = units.iter().filter(|unit| unit[1] == group.top && unit[2] == group.bottom).count();
        assert_eq!(found as i64, group.count, "group {}", group.name);
    }
    let dummies = units.iter().filter(|unit| unit[1] == "VSS" && unit[2] == "VSS").count();
    assert_eq!(dummies, 7 * 7 - 21);
    assert!(units.iter().all(|unit| unit[4] == "W=3" && unit[5] == "L=3"));
}

#[test]
fn an_off_grid_shape_fails_and_writes_nothing() {
    let mut cell = Cell::new("offgrid");
    cell.add_port("P", Direction::Inout, Usage::Signal).unwrap();
    cell.add_pin("P", tech::M1, Rect::new(0, 0, 1000, 1000)).unwrap();
    cell.add(tech::MET1, Rect::new(0, 0, 1002, 500));
    let out = common::scratch("offgrid");
    let error = views::write_all(&[&cell], &out, "a test").unwrap_err();
    assert!(matches!(error, Error::OffGrid { .. }), "{error}");
    assert!(error.to_string().contains("5 nm grid"));
    assert!(!out.exists());
}

#[test]
fn a_port_without_a_pin_fails() {
    let mut cell = Cell::new("lonely");
    cell.add_port("P", Direction::Inout, Usage::Signal).unwrap();
    cell.add(tech::MET1, Rect::new(0, 0, 1000, 500));
    assert!(matches!(cell.validate(), Err(Error::Layout(_))));
    assert!(matches!(cell.add_port("P", Direction::Inout, Usage::Signal), Err(Error::DuplicatePort(_))));
}
