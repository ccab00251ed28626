use crate::error::Error;
use crate::geom::{Nm, Placement, Point, Rect};
use crate::tech::{Layer, Metal};
use std::collections::BTreeMap;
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

impl Port {
    pub fn new(name: &str, direction: Direction, usage: Usage) -> Self {
        Port { name: name.to_string(), direction, usage }
    }
}

/// A typed description that builds one cell. Every primitive of the library
/// and every cell of a block implements it, and the writers take the cell.
pub trait Primitive {
    fn name(&self) -> String;

    fn ports(&self) -> Vec<Port>;

    fn build(&self) -> Result<Cell, Error>;

    /// Builds the cell and holds it to the description's name and ports.
    fn cell(&self) -> Result<Cell, Error> {
        let cell = self.build()?;
        if cell.name != self.name() {
            return Err(Error::Layout(format!("{} was built under the name {}", self.name(), cell.name)));
        }
        if cell.ports != self.ports() {
            return Err(Error::Layout(format!("the ports of {} differ from its description", cell.name)));
        }
        cell.validate()?;
        Ok(cell)
    }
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

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Value {
    /// written in µm
    Length(Nm),
    Count(i64),
    Number(f64),
}

/// One device of the kit: its model, its terminals in the order of the kit's
/// subcircuit with the net on each, and its parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub terminals: Vec<(String, String)>,
    pub parameters: Vec<(String, Value)>,
}

impl Device {
    pub fn new(name: &str, model: &str) -> Self {
        Device { name: name.to_string(), model: model.to_string(), terminals: Vec::new(), parameters: Vec::new() }
    }

    pub fn terminal(mut self, terminal: &str, net: &str) -> Self {
        self.terminals.push((terminal.to_string(), net.to_string()));
        self
    }

    pub fn parameter(mut self, name: &str, value: Value) -> Self {
        self.parameters.push((name.to_string(), value));
        self
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub placement: Placement,
    /// Net of the parent cell on each port of the child, in the child's port order.
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
    /// Areas that the abstract blocks on every metal.
    pub keepouts: Vec<Rect>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn with_ports(name: &str, ports: &[Port]) -> Result<Self, Error> {
        let mut cell = Cell::new(name);
        for port in ports {
            cell.add_port(&port.name, port.direction, port.usage)?;
        }
        Ok(cell)
    }

    pub fn add_port(&mut self, name: &str, direction: Direction, usage: Usage) -> Result<(), Error> {
        if self.has_port(name) {
            return Err(Error::DuplicatePort(name.to_string()));
        }
        self.ports.push(Port::new(name, direction, usage));
        Ok(())
    }

    pub fn has_port(&self, name: &str) -> bool {
        self.ports.iter().any(|port| port.name == name)
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|port| port.name.as_str()).collect()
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

    pub fn pin(&self, port: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.port == port)
    }

    /// Places a child and joins each of its ports, named once each, to a net
    /// of this cell.
    pub fn add_instance(
        &mut self,
        name: &str,
        cell: Rc<Cell>,
        placement: Placement,
        connections: &[(&str, &str)],
    ) -> Result<(), Error> {
        if self.instances.iter().any(|instance| instance.name == name) {
            return Err(Error::Layout(format!("instance name {name} is used twice in {}", self.name)));
        }
        let mut nets: Vec<Option<String>> = vec![None; cell.ports.len()];
        for (port, net) in connections {
            let index = cell
                .ports
                .iter()
                .position(|p| p.name == *port)
                .ok_or_else(|| Error::UnknownPort { cell: cell.name.clone(), port: port.to_string() })?;
            if nets[index].is_some() {
                return Err(Error::PortConnectedTwice { instance: name.to_string(), port: port.to_string() });
            }
            nets[index] = Some(net.to_string());
        }
        let mut joined = Vec::new();
        for (port, net) in cell.ports.iter().zip(nets) {
            joined.push(net.ok_or_else(|| Error::PortLeftOpen { instance: name.to_string(), port: port.name.clone() })?);
        }
        self.instances.push(Instance { name: name.to_string(), cell, placement, nets: joined });
        Ok(())
    }

    /// Copies the shapes of another cell and its children into this one, as
    /// drawn in place. Its ports, pins and abstract stay behind.
    pub fn draw_flat(&mut self, other: &Cell) -> Result<(), Error> {
        if other.hierarchy()?.iter().any(|part| !part.devices.is_empty()) {
            return Err(Error::Layout(format!("{} holds devices and cannot be drawn flat into {}", other.name, self.name)));
        }
        self.shapes.extend(other.flat_shapes());
        Ok(())
    }

    /// Every shape of the cell and its children, in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flat_shapes() {
                shapes.push(Shape { layer: shape.layer, rect: instance.placement.rect(&shape.rect) });
            }
        }
        shapes
    }

    /// Keep-out areas of the cell and its children, in this cell's coordinates.
    pub fn flat_keepouts(&self) -> Vec<Rect> {
        let mut areas = self.keepouts.clone();
        for instance in &self.instances {
            areas.extend(instance.cell.flat_keepouts().iter().map(|area| instance.placement.rect(area)));
        }
        areas
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.flat_shapes().iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Every cell below this one, children before parents, each once. Two
    /// different cells under one name are refused.
    pub fn hierarchy(&self) -> Result<Vec<&Cell>, Error> {
        fn visit<'a>(cell: &'a Cell, seen: &mut BTreeMap<&'a str, &'a Cell>, order: &mut Vec<&'a Cell>) -> Result<(), Error> {
            for instance in &cell.instances {
                visit(&instance.cell, seen, order)?;
            }
            match seen.get(cell.name.as_str()) {
                Some(other) if std::ptr::eq(*other, cell) || *other == cell => {}
                Some(_) => return Err(Error::CellNameClash(cell.name.clone())),
                None => {
                    seen.insert(&cell.name, cell);
                    order.push(cell);
                }
            }
            Ok(())
        }
        let mut order = Vec::new();
        visit(self, &mut BTreeMap::new(), &mut order)?;
        Ok(order)
    }

    /// Checks names, grid, ports and connections before anything is written.
    pub fn validate(&self) -> Result<(), Error> {
        for cell in self.hierarchy()? {
            for shape in &cell.shapes {
                shape.rect.check_grid(&format!("a {} shape of {}", shape.layer.name, cell.name))?;
                if shape.rect.width() <= 0 || shape.rect.height() <= 0 {
                    return Err(Error::Layout(format!("an empty {} shape in {}", shape.layer.name, cell.name)));
                }
            }
            for instance in &cell.instances {
                let at = instance.placement.at;
                Rect::new(at.x, at.y, at.x, at.y).check_grid(&format!("instance {} of {}", instance.name, cell.name))?;
            }
            for port in &cell.ports {
                if cell.pin(&port.name).is_none() {
                    return Err(Error::Layout(format!("port {} of {} has no pin", port.name, cell.name)));
                }
            }
            for device in &cell.devices {
                if device.terminals.is_empty() {
                    return Err(Error::Layout(format!("device {} of {} has no terminals", device.name, cell.name)));
                }
            }
        }
        Ok(())
    }

    /// Moves every shape, pin, keep-out and instance of this cell.
    pub fn translate(&mut self, by: Point) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(by);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(by);
        }
        for area in &mut self.keepouts {
            *area = area.translate(by);
        }
        for instance in &mut self.instances {
            let at = instance.placement.at;
            instance.placement.at = Point::new(at.x + by.x, at.y + by.y);
        }
    }
}
