mod common;

use binrez::cell::{Cell, Device, Direction, Primitive, Usage, Value};
use binrez::geom::{Orientation, Placement, Point, Rect};
use binrez::{gds, lef, spice, tech, views, Error};
use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};
use std::collections::BTreeSet;
use std::rc::Rc;

#[test]
fn gds_reads_back_with_the_same_shapes_and_labels() {
    let cell = common::small_array().cell().unwrap();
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
    let cell = common::small_array().cell().unwrap();
    let library = GdsLibrary::from_bytes(&gds::bytes(&cell).unwrap()).unwrap();
    let epoch = gds21::GdsDateTime::from(&[1970, 1, 1, 0, 0, 0]);
    assert_eq!(library.dates.modified, epoch);
    assert!(library.structs.iter().all(|s| s.dates.modified == epoch && s.dates.accessed == epoch));
}

#[test]
fn lef_parses_and_has_every_port() {
    let cell = common::small_array().cell().unwrap();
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
    let (width, height) = block.size.unwrap();
    assert_eq!(width.to_string(), format!("{}", bbox.width() as f64 / 1000.0));
    assert_eq!(height.to_string(), format!("{}", bbox.height() as f64 / 1000.0));
}

#[test]
fn spice_lists_ports_in_order_with_the_top_plate_first() {
    let array = common::small_array();
    let cell = array.cell().unwrap();
    let text = spice::write(&cell, "a test").unwrap();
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
    let error = views::write_all(&[&cell], &out, "a test", common::kit()).unwrap_err();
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

fn block(name: &str, ports: &[&str]) -> Cell {
    let mut cell = Cell::new(name);
    for (index, port) in ports.iter().enumerate() {
        let x = index as i64 * 1000;
        cell.add_port(port, Direction::Inout, Usage::Signal).unwrap();
        cell.add_pin(port, tech::M1, Rect::new(x, 0, x + 500, 500)).unwrap();
    }
    cell.add(tech::MET2, Rect::new(0, 0, 3000, 1000));
    cell
}

#[test]
fn spice_writes_any_device_record_in_its_terminal_order() {
    let mut cell = block("records", &["D", "G", "S", "B", "TOP"]);
    cell.devices.push(
        Device::new("C0", "sky130_fd_pr__cap_mim_m3_1")
            .terminal("c0", "TOP")
            .terminal("c1", "B")
            .parameter("W", Value::Length(3000))
            .parameter("L", Value::Length(2505))
            .parameter("m", Value::Count(1)),
    );
    cell.devices.push(
        Device::new("M0", "sky130_fd_pr__nfet_01v8")
            .terminal("d", "D")
            .terminal("g", "G")
            .terminal("s", "S")
            .terminal("b", "B")
            .parameter("W", Value::Length(420))
            .parameter("L", Value::Length(150))
            .parameter("nf", Value::Count(2))
            .parameter("mult", Value::Number(0.5)),
    );
    common::kit().check(&cell).unwrap();
    let text = spice::write(&cell, "a test").unwrap();
    let lines: Vec<&str> = text.lines().filter(|line| !line.is_empty()).collect();
    assert_eq!(
        lines,
        vec![
            "* records netlist written by a test",
            ".subckt records D G S B TOP",
            "XC0 TOP B sky130_fd_pr__cap_mim_m3_1 W=3 L=2.505 m=1",
            "XM0 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=2 mult=0.5",
            ".ends records",
        ]
    );
}

#[test]
fn an_unknown_model_or_wrong_terminals_write_nothing() {
    let cases = [
        (Device::new("C0", "nokit_cap").terminal("c0", "A").terminal("c1", "B"), "no model nokit_cap"),
        (Device::new("C0", "sky130_fd_pr__cap_mim_m3_1").terminal("c1", "A").terminal("c0", "B"), "terminals c1 c0"),
        (
            Device::new("M0", "sky130_fd_pr__nfet_01v8").terminal("d", "A").terminal("g", "B").terminal("s", "A"),
            "where the kit has d g s b",
        ),
    ];
    for (device, says) in cases {
        let mut cell = block("refused", &["A", "B"]);
        cell.devices.push(device);
        let out = common::scratch("model");
        let error = views::write_all(&[&cell], &out, "a test", common::kit()).unwrap_err();
        assert!(error.to_string().contains(says), "{error}");
        assert!(!out.exists());
    }
}

#[test]
fn gds_reads_back_a_mirrored_and_a_rotated_instance() {
    let child = Rc::new(block("child", &["P", "Q"]));
    let mut parent = block("parent", &["P"]);
    let placements = [
        ("MIRRORED", Placement::new(Point::new(10_000, 0), Orientation::MirrorX), (true, None)),
        ("ROTATED", Placement::new(Point::new(20_000, 5_000), Orientation::R90), (false, Some(90.0))),
        ("BOTH", Placement::new(Point::new(30_000, 5_000), Orientation::MirrorYR90), (true, Some(270.0))),
        ("PLAIN", Placement::at(Point::new(40_000, 0)), (false, None)),
    ];
    for (name, placement, _) in &placements {
        parent.add_instance(name, child.clone(), *placement, &[("P", "P"), ("Q", "P")]).unwrap();
    }
    let library = GdsLibrary::from_bytes(&gds::bytes(&parent).unwrap()).unwrap();
    let structure = library.structs.iter().find(|s| s.name == "parent").unwrap();
    let references: Vec<_> = structure
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsStructRef(reference) => Some(reference),
            _ => None,
        })
        .collect();
    assert_eq!(references.len(), placements.len());
    for (reference, (_, placement, (reflected, angle))) in references.iter().zip(&placements) {
        assert_eq!(reference.name, "child");
        assert_eq!((reference.xy.x as i64, reference.xy.y as i64), (placement.at.x, placement.at.y));
        match &reference.strans {
            Some(strans) => {
                assert_eq!((strans.reflected, strans.angle), (*reflected, *angle));
                let degrees = strans.angle.unwrap_or(0.0) as i64;
                assert_eq!(Orientation::from_strans(strans.reflected, degrees), Some(placement.orientation));
            }
            None => assert_eq!(placement.orientation, Orientation::R0),
        }
    }

    // the child's met2 of 0..3000 by 0..1000 seen from the parent
    let met2: Vec<Rect> = parent.flat_shapes().iter().filter(|s| s.layer == tech::MET2).map(|s| s.rect).collect();
    assert!(met2.contains(&Rect::new(10_000, -1000, 13_000, 0)));
    assert!(met2.contains(&Rect::new(19_000, 5_000, 20_000, 8_000)));
    assert!(met2.contains(&Rect::new(29_000, 2_000, 30_000, 5_000)));
    assert_eq!(parent.bbox().unwrap(), Rect::new(0, -1000, 43_000, 8_000));
}

#[test]
fn lef_blocks_each_keepout_on_every_metal_and_keeps_the_pins_clear() {
    let cell = common::small_array().cell().unwrap();
    let area = cell.keepouts[0];
    let text = lef::text(&cell).unwrap();
    let path = common::scratch("keepout").with_extension("lef");
    std::fs::write(&path, &text).unwrap();
    let library = LefLibrary::open(&path).unwrap();
    let block = &library.macros[0];
    let microns = |value: i64| lef21::LefDecimal::new(value, 3).normalize();
    let blocked = LefGeometry::Shape(LefShape::Rect(
        lef21::LefPoint::new(microns(area.x0), microns(area.y0)),
        lef21::LefPoint::new(microns(area.x1), microns(area.y1)),
    ));
    let layers: Vec<&str> = block.obs.iter().map(|layer| layer.layer_name.as_str()).collect();
    assert_eq!(layers, vec!["li1", "met1", "met2", "met3", "met4", "met5"]);
    for layer in &block.obs {
        assert!(layer.geometries.contains(&blocked), "{} lacks the keep-out", layer.layer_name);
        assert!(layer.geometries.len() < 20, "{} has {} rectangles", layer.layer_name, layer.geometries.len());
    }
    assert_eq!(block.pins.len(), cell.ports.len());
}
