mod common;

use binrez::cell::{Cell, Direction, Port, Primitive, Usage};
use binrez::geom::{Orientation, Placement, Point, Rect};
use binrez::{tech, views, Error};
use std::rc::Rc;

fn leaf(name: &str, width: i64) -> Cell {
    let mut cell = Cell::new(name);
    for (index, port) in ["IN", "OUT", "VSS"].iter().enumerate() {
        let x = index as i64 * 1000;
        cell.add_port(port, Direction::Inout, Usage::Signal).unwrap();
        cell.add_pin(port, tech::M1, Rect::new(x, 0, x + 500, 500)).unwrap();
    }
    cell.add(tech::MET2, Rect::new(0, 0, width, 1000));
    cell
}

fn parent() -> Cell {
    let mut cell = Cell::new("parent");
    cell.add_port("A", Direction::Inout, Usage::Signal).unwrap();
    cell.add_pin("A", tech::M1, Rect::new(0, 0, 500, 500)).unwrap();
    cell
}

fn refused_connection(connections: &[(&str, &str)]) -> Error {
    let mut cell = parent();
    let error = cell.add_instance("X0", Rc::new(leaf("child", 3000)), Placement::default(), connections).unwrap_err();
    assert!(cell.instances.is_empty());
    error
}

#[test]
fn instances_connect_by_port_name_in_any_order() {
    let mut cell = parent();
    let child = Rc::new(leaf("child", 3000));
    cell.add_instance("X0", child, Placement::default(), &[("VSS", "GND"), ("IN", "A"), ("OUT", "B")]).unwrap();
    assert_eq!(cell.instances[0].nets, vec!["A", "B", "GND"]);
}

#[test]
fn an_unknown_port_is_refused() {
    let error = refused_connection(&[("IN", "A"), ("OUT", "B"), ("VSS", "GND"), ("BODY", "GND")]);
    assert!(matches!(&error, Error::UnknownPort { port, .. } if port == "BODY"), "{error}");
}

#[test]
fn a_port_connected_twice_is_refused() {
    let error = refused_connection(&[("IN", "A"), ("OUT", "B"), ("IN", "C"), ("VSS", "GND")]);
    assert!(matches!(&error, Error::PortConnectedTwice { port, .. } if port == "IN"), "{error}");
}

#[test]
fn a_port_left_open_is_refused() {
    let error = refused_connection(&[("IN", "A"), ("VSS", "GND")]);
    assert!(matches!(&error, Error::PortLeftOpen { port, .. } if port == "OUT"), "{error}");
    assert!(error.to_string().contains("left unconnected"));
}

#[test]
fn an_instance_name_used_twice_is_refused() {
    let mut cell = parent();
    let child = Rc::new(leaf("child", 3000));
    let all = [("IN", "A"), ("OUT", "B"), ("VSS", "GND")];
    cell.add_instance("X0", child.clone(), Placement::default(), &all).unwrap();
    assert!(cell.add_instance("X0", child, Placement::at(Point::new(5000, 0)), &all).is_err());
}

#[test]
fn two_cells_under_one_name_write_nothing() {
    let all = [("IN", "A"), ("OUT", "B"), ("VSS", "GND")];
    let mut cell = parent();
    cell.add_instance("X0", Rc::new(leaf("child", 3000)), Placement::default(), &all).unwrap();
    cell.add_instance("X1", Rc::new(leaf("child", 3000)), Placement::at(Point::new(5000, 0)), &all).unwrap();
    assert_eq!(cell.hierarchy().unwrap().len(), 2);

    cell.add_instance("X2", Rc::new(leaf("child", 4000)), Placement::at(Point::new(10_000, 0)), &all).unwrap();
    let error = cell.hierarchy().unwrap_err();
    assert!(matches!(&error, Error::CellNameClash(name) if name == "child"), "{error}");
    let out = common::scratch("clash");
    assert!(views::write_all(&[&cell], &out, "a test", common::kit()).is_err());
    assert!(!out.exists());
}

struct Misnamed;

impl Primitive for Misnamed {
    fn name(&self) -> String {
        "wanted".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        vec![Port::new("IN", Direction::Inout, Usage::Signal)]
    }

    fn build(&self) -> Result<Cell, Error> {
        Ok(leaf("built", 3000))
    }
}

struct Misported;

impl Primitive for Misported {
    fn name(&self) -> String {
        "child".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        ["IN", "VSS", "OUT"].iter().map(|port| Port::new(port, Direction::Inout, Usage::Signal)).collect()
    }

    fn build(&self) -> Result<Cell, Error> {
        Ok(leaf("child", 3000))
    }
}

#[test]
fn a_built_cell_must_match_its_description() {
    assert!(Misnamed.cell().unwrap_err().to_string().contains("under the name built"));
    assert!(Misported.cell().unwrap_err().to_string().contains("ports of child differ"));
}

#[test]
fn orientations_map_the_unit_vectors() {
    let expected = [
        (Orientation::R0, (1, 0), (0, 1)),
        (Orientation::R90, (0, 1), (-1, 0)),
        (Orientation::R180, (-1, 0), (0, -1)),
        (Orientation::R270, (0, -1), (1, 0)),
        (Orientation::MirrorX, (1, 0), (0, -1)),
        (Orientation::MirrorXR90, (0, 1), (1, 0)),
        (Orientation::MirrorY, (-1, 0), (0, 1)),
        (Orientation::MirrorYR90, (0, -1), (-1, 0)),
    ];
    for (orientation, x, y) in expected {
        assert_eq!(orientation.apply(Point::new(1, 0)), Point::new(x.0, x.1), "{orientation:?}");
        assert_eq!(orientation.apply(Point::new(0, 1)), Point::new(y.0, y.1), "{orientation:?}");
        let (reflected, degrees) = orientation.strans();
        assert_eq!(Orientation::from_strans(reflected, degrees), Some(orientation));
    }
    assert_eq!(Orientation::from_strans(false, 45), None);
    assert_eq!(Orientation::from_strans(true, -90), Some(Orientation::MirrorYR90));
}

#[test]
fn a_mirrored_child_moves_the_bounding_box() {
    let all = [("IN", "A"), ("OUT", "B"), ("VSS", "GND")];
    let mut cell = parent();
    let child = Rc::new(leaf("child", 3000));
    cell.add_instance("X0", child, Placement::new(Point::new(0, 0), Orientation::MirrorY), &all).unwrap();
    assert_eq!(cell.bbox().unwrap(), Rect::new(-3000, 0, 500, 1000));
}

#[test]
fn a_rectangle_minus_another_leaves_its_outside() {
    let whole = Rect::new(0, 0, 100, 100);
    assert_eq!(whole.minus(&Rect::new(200, 0, 300, 100)), vec![whole]);
    assert!(whole.minus(&Rect::new(-10, -10, 110, 110)).is_empty());
    let parts = whole.minus(&Rect::new(40, 40, 60, 60));
    assert_eq!(parts.iter().map(Rect::area).sum::<i128>(), 100 * 100 - 20 * 20);
    assert_eq!(whole.minus(&Rect::new(-10, 50, 110, 200)), vec![Rect::new(0, 0, 100, 50)]);
}
