use crate::error::Error;
use crate::geom::{Nm, Point, Rect};
use crate::tech::{Layer, Metal};
use std::collections::BTreeSet;
use std::rc::Rc;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Usage {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: Usage,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A labelled piece of metal that carries a port.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub port: String,
    pub metal: Metal,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub at: Point,
    /// Net of the parent cell on each port of the child, in the child's port order.
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    /// sky130_fd_pr__cap_mim_m3_1, top plate first.
    Mim { name: String, top: String, bottom: String, width: Nm, length: Nm },
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add_port(&mut self, name: &str, direction: Direction, usage: Usage) -> Result<(), Error> {
        if self.ports.iter().any(|port| port.name == name) {
            return Err(Error::DuplicatePort(name.to_string()));
        }
        self.ports.push(Port { name: name.to_string(), direction, usage });
        Ok(())
    }

    pub fn has_port(&self, name: &str) -> bool {
        self.ports.iter().any(|port| port.name == name)
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Draws the pin's metal and marks it as the port's pin.
    pub fn add_pin(&mut self, port: &str, metal: Metal, rect: Rect) -> Result<(), Error> {
        if !self.has_port(port) {
            return Err(Error::UnknownPort { cell: self.name.clone(), port: port.to_string() });
        }
        self.add(metal.drawing, rect);
        self.pins.push(Pin { port: port.to_string(), metal, rect });
        Ok(())
    }

    pub fn add_instance(&mut self, name: &str, cell: Rc<Cell>, at: Point, nets: &[&str]) -> Result<(), Error> {
        if nets.len() != cell.ports.len() {
            return Err(Error::Layout(format!(
                "instance {name} of {} connects {} nets to {} ports",
                cell.name,
                nets.len(),
                cell.ports.len()
            )));
        }
        self.instances.push(Instance { name: name.to_string(), cell, at, nets: nets.iter().map(|n| n.to_string()).collect() });
        Ok(())
    }

    /// Every shape of the cell and its children, in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flat_shapes() {
                shapes.push(Shape { layer: shape.layer, rect: shape.rect.translate(instance.at) });
            }
        }
        shapes
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.flat_shapes().iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Every cell below this one, children before parents, each once.
    pub fn hierarchy(&self) -> Vec<&Cell> {
        fn visit<'a>(cell: &'a Cell, seen: &mut BTreeSet<String>, order: &mut Vec<&'a Cell>) {
            for instance in &cell.instances {
                visit(&instance.cell, seen, order);
            }
            if seen.insert(cell.name.clone()) {
                order.push(cell);
            }
        }
        let mut order = Vec::new();
        visit(self, &mut BTreeSet::new(), &mut order);
        order
    }

    /// Checks grid, ports and connections before anything is written.
    pub fn validate(&self) -> Result<(), Error> {
        for cell in self.hierarchy() {
            for shape in &cell.shapes {
                shape.rect.check_grid(&format!("a {} shape of {}", shape.layer.name, cell.name))?;
                if shape.rect.width() <= 0 || shape.rect.height() <= 0 {
                    return Err(Error::Layout(format!("an empty {} shape in {}", shape.layer.name, cell.name)));
                }
            }
            for instance in &cell.instances {
                Rect::new(instance.at.x, instance.at.y, instance.at.x, instance.at.y)
                    .check_grid(&format!("instance {} of {}", instance.name, cell.name))?;
            }
            for port in &cell.ports {
                if !cell.pins.iter().any(|pin| pin.port == port.name) {
                    return Err(Error::Layout(format!("port {} of {} has no pin", port.name, cell.name)));
                }
            }
        }
        Ok(())
    }
}

impl Cell {
    /// Moves every shape, pin and instance of this cell.
    pub fn translate(&mut self, by: Point) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(by);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(by);
        }
        for instance in &mut self.instances {
            instance.at = Point::new(instance.at.x + by.x, instance.at.y + by.y);
        }
    }
}
