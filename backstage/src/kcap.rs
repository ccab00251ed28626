/// One half-bank of the K branch. Every unit's top plate is node A except
/// C_B, whose bottom plate is node A and whose top plate is the summing node.
#[derive(Clone, Debug, PartialEq)]
pub struct HalfBank {
    pub cb: u32,
    pub m0: u32,
    pub trim: [u32; 4],
    pub md: u32,
}

/// The reference branch C_X, one group of units for each half.
#[derive(Clone, Debug, PartialEq)]
pub struct Reference {
    pub units: u32,
}

/// The inputs that the four half-banks read, and the summing node that each
/// one feeds. The K branch is cross-coupled, so the banks of the P inputs
/// deliver their charge to SUMN.
pub const HALVES: [(&str, &str); 4] = [("X4P", "SUMN"), ("X4N", "SUMP"), ("I2P", "SUMN"), ("I2N", "SUMP")];

pub const HALF_BANK: HalfBank = HalfBank { cb: 4, m0: 20, trim: [1, 2, 4, 8], md: 71 };

pub const REFERENCE: Reference = Reference { units: 37 };

impl HalfBank {
    pub fn trim_units(&self) -> u32 {
        self.trim.iter().sum()
    }

    /// Units whose top or bottom plate is node A.
    pub fn node_a_units(&self) -> u32 {
        self.cb + self.m0 + self.trim_units() + self.md
    }

    /// Units enabled at a trim code.
    pub fn enabled(&self, code: u32) -> u32 {
        self.m0 + (0..4).filter(|bit| code >> bit & 1 == 1).map(|bit| self.trim[bit]).sum::<u32>()
    }

    /// Nominal K of a code, for a node-A parasitic of p units.
    pub fn k(&self, code: u32, p: f64, reference: &Reference) -> f64 {
        let d = self.node_a_units() as f64 + p;
        self.cb as f64 * self.enabled(code) as f64 / (d * reference.units as f64)
    }
}

use binrez::cell::{Cell, Direction, Port, Primitive, Usage};
use binrez::geom::{Placement, Point, Rect};
use binrez::mim::{unit, Drawing, Group, MimArray, TopRouting};
use binrez::pattern::{Pin, Site};
use binrez::tech::{self, rule};
use binrez::Error;
use std::rc::Rc;

pub const UNIT: i64 = 3000;
pub const HALF_SIDE: usize = 11;
pub const REFERENCE_SIDE: usize = 9;
pub const HALF_PORTS: [&str; 9] = ["A", "SUM", "B", "T0", "T1", "T2", "T3", "VCM", "VSS"];
pub const REFERENCE_PORTS: [&str; 5] = ["SUMP", "SUMN", "XP", "XN", "VSS"];

/// Space between the cells of kcap.
pub const SPACING: i64 = 3000;

/// The supply buses of kcap run in met3 across the collector pins, at these
/// depths below the pins' top edge.
const SUPPLY_BUS: i64 = 2 * rule::VIA2_SIZE;
const VSS_BUS_DEPTH: i64 = 250;
const VCM_BUS_DEPTH: i64 = 1050;

/// The summing-node buses of kcap run in met4 this far above the cells.
const SUM_BUS_HEIGHT: i64 = 5000;

const _: () = assert!(SUPPLY_BUS >= rule::M3_WIDTH && SUPPLY_BUS >= rule::VIA2_SIZE + 2 * rule::M3_VIA2_ENCLOSURE);
const _: () = assert!(VCM_BUS_DEPTH - VSS_BUS_DEPTH - SUPPLY_BUS >= rule::M3_SPACE);
const _: () = assert!(VSS_BUS_DEPTH >= rule::VIA2_SIZE / 2 + rule::M2_VIA2_ENCLOSURE);

/// The half-bank array. C_B sits at the four corners so that the summing
/// node leaves the array at once, and the rest of the outer ring of sites
/// holds only m_d units (bottom plate at VCM) and spare dummies, so that no
/// driven bottom plate lies next to the summing node's wiring. Every site of
/// that ring is pinned, in point-symmetric pairs and, when the counts of m_d
/// and the spares are odd, a spare triplet whose mirror is m_d. The grid
/// joins node A, and the summing node is left to `route_summing_node`.
pub fn half_bank_array(bank: &HalfBank) -> MimArray {
    let last = HALF_SIDE as i64 - 1;
    let half = last / 2;
    let site = |x: i64, y: i64| Site { row: (y + half) as usize, col: (x + half) as usize };
    let cb = [(-half, -half), (half, -half), (-half, half), (half, half)];

    // spares: one beside each C_B, a triplet when their count is odd, then pairs
    let total = (HALF_SIDE * HALF_SIDE) as i64 - bank.node_a_units() as i64;
    let mut spares = vec![(-half + 1, -half), (half - 1, -half), (-half + 1, half), (half - 1, half)];
    if total % 2 == 1 {
        spares.extend([(0, -half), (-half, 2), (half, 3)]);
    }
    let pairs = [(-3, -half), (3, -half), (-2, -half), (2, -half), (-half, -4), (-half, 4)];
    for (x, y) in pairs {
        if spares.len() as i64 >= total {
            break;
        }
        spares.extend([(x, y), (-x, -y)]);
    }
    let mut pinned = vec![Pin { group: Some("t0".to_string()), site: site(0, 0) }];
    for y in -half..=half {
        for x in -half..=half {
            if x.abs() != half && y.abs() != half {
                continue;
            }
            let group = if cb.contains(&(x, y)) {
                Some("cb".to_string())
            } else if spares.contains(&(x, y)) {
                None
            } else {
                Some("md".to_string())
            };
            pinned.push(Pin { group, site: site(x, y) });
        }
    }
    let count = |units: u32| units as i64;
    MimArray {
        name: "kcap_half".to_string(),
        unit_width: UNIT,
        unit_length: UNIT,
        rows: HALF_SIDE,
        cols: HALF_SIDE,
        groups: vec![
            Group::new("t0", count(bank.trim[0]), "A", "T0"),
            Group::new("cb", count(bank.cb), "SUM", "A"),
            Group::new("md", count(bank.md), "A", "VCM"),
            Group::new("m0", count(bank.m0), "A", "B"),
            Group::new("t1", count(bank.trim[1]), "A", "T1"),
            Group::new("t2", count(bank.trim[2]), "A", "T2"),
            Group::new("t3", count(bank.trim[3]), "A", "T3"),
        ],
        pinned,
        routing: TopRouting::Grid { net: "A".to_string(), left_to_caller: vec!["SUM".to_string()] },
        ground: "VSS".to_string(),
        ports: HALF_PORTS.iter().map(|port| port.to_string()).collect(),
    }
}

/// The summing node from the C_B units at the array's corners to a bus that
/// runs round the dummy ring on the left and leaves through the top.
fn route_summing_node(drawing: &mut Drawing, net: &str) -> Result<(), Error> {
    let array = drawing.array();
    let (rows, cols) = (array.rows, array.cols);
    let corners = [(1, 1), (1, cols), (rows, 1), (rows, cols)];
    for site in drawing.sites().iter().filter(|s| drawing.on_top(s, net)) {
        if !corners.contains(&(site.row, site.col)) {
            return Err(Error::Layout(format!("units on {net} must sit at the array's corners")));
        }
    }
    let (pitch_x, _) = array.pitch();
    let gap = pitch_x - array.unit_width;
    let top_bus = drawing.top_bus();
    let bottom_bus = drawing.bottom_bus();
    let riser = drawing.riser();
    let mut right_end = riser;
    let mut wires = Vec::new();
    let mut units = Vec::new();
    for &(row, col) in &corners {
        let site = drawing.site(row, col);
        if !drawing.on_top(site, net) {
            continue;
        }
        units.push((row, col));

        // Leave the pad outwards before turning, so that the summing node
        // crosses no bottom-plate track of its row.
        let x = if col == 1 { site.cap.x0 - gap / 2 } else { site.cap.x1 + gap / 2 };
        let middle = site.pad.centre().x;
        let clear = unit::BUS_FROM_CAP;
        let jog = if row == rows {
            Rect::new(middle, site.cap.y1 + clear, x, site.cap.y1 + clear + unit::WIRE)
        } else {
            Rect::new(middle, site.cap.y0 - clear - unit::WIRE, x, site.cap.y0 - clear)
        };
        let jog = Rect::new(jog.x0.min(jog.x1) - unit::WIRE / 2, jog.y0, jog.x1.max(jog.x0) + unit::WIRE / 2, jog.y1);
        wires.push(jog);
        let stem = if row == rows {
            Rect::new(middle - unit::WIRE / 2, site.pad.y1 - unit::OVERLAP, middle + unit::WIRE / 2, jog.y1)
        } else {
            Rect::new(middle - unit::WIRE / 2, jog.y0, middle + unit::WIRE / 2, site.pad.y0 + unit::OVERLAP)
        };
        wires.push(stem);
        let (from, to) = if row == rows { (jog.y0, top_bus + unit::WIRE) } else { (bottom_bus, jog.y1) };
        wires.push(Rect::new(x - unit::WIRE / 2, from, x + unit::WIRE / 2, to));
        right_end = right_end.max(x + unit::WIRE / 2);
    }
    wires.push(Rect::new(riser, top_bus, right_end, top_bus + unit::WIRE));
    wires.push(Rect::new(riser, bottom_bus, right_end, bottom_bus + unit::WIRE));
    wires.push(Rect::new(riser, bottom_bus, riser + unit::WIRE, top_bus + unit::WIRE));
    drawing.route_top(net, &units, &wires, Point::new(riser, top_bus))
}

impl Primitive for HalfBank {
    fn name(&self) -> String {
        "kcap_half".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        half_bank_array(self).ports()
    }

    fn build(&self) -> Result<Cell, Error> {
        let array = half_bank_array(self);
        let mut drawing = array.draw()?;
        route_summing_node(&mut drawing, "SUM")?;
        drawing.finish()
    }
}

pub fn reference_array(reference: &Reference) -> MimArray {
    MimArray {
        name: "kcap_ref".to_string(),
        unit_width: UNIT,
        unit_length: UNIT,
        rows: REFERENCE_SIDE,
        cols: REFERENCE_SIDE,
        groups: vec![
            Group::new("xp", reference.units as i64, "SUMP", "XP"),
            Group::new("xn", reference.units as i64, "SUMN", "XN"),
        ],
        pinned: vec![Pin { group: None, site: Site { row: REFERENCE_SIDE / 2, col: REFERENCE_SIDE / 2 } }],
        routing: TopRouting::Tracks { up: "SUMP".to_string(), down: "SUMN".to_string() },
        ground: "VSS".to_string(),
        ports: REFERENCE_PORTS.iter().map(|port| port.to_string()).collect(),
    }
}

impl Primitive for Reference {
    fn name(&self) -> String {
        "kcap_ref".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        reference_array(self).ports()
    }

    fn build(&self) -> Result<Cell, Error> {
        reference_array(self).build()
    }
}

pub fn kcap_ports() -> Vec<String> {
    let mut ports: Vec<String> = ["SUMP", "SUMN", "XP", "XN", "VCM", "VSS"].iter().map(|p| p.to_string()).collect();
    for (half, _) in HALVES {
        for part in ["A", "B", "T0", "T1", "T2", "T3"] {
            ports.push(format!("{half}_{part}"));
        }
    }
    ports
}

/// The capacitor arrays of the K bank: four half-banks and the reference.
#[derive(Clone, Debug, PartialEq)]
pub struct Kcap {
    pub bank: HalfBank,
    pub reference: Reference,
}

pub const KCAP: Kcap = Kcap { bank: HALF_BANK, reference: REFERENCE };

fn pin_of<'a>(cell: &'a Cell, port: &str) -> Result<&'a binrez::cell::Pin, Error> {
    cell.pin(port).ok_or_else(|| Error::UnknownPort { cell: cell.name.clone(), port: port.to_string() })
}

/// The order of the K bank's arrays from left to right, REF for the reference.
pub const ORDER: [&str; 5] = ["X4P", "I2P", "REF", "X4N", "I2N"];

/// One array of the K bank in its place.
pub struct PlacedArray {
    pub name: &'static str,
    pub cell: Rc<Cell>,
    pub at: Point,
}

/// The four half-banks and the reference side by side in ORDER, SPACING
/// apart, with their tops aligned on the taller cell. kcap and the K bank
/// with its switches both place their arrays so.
pub fn place_arrays(half: &Rc<Cell>, reference: &Rc<Cell>) -> Vec<PlacedArray> {
    let height = |cell: &Cell| cell.bbox().map_or(0, |bbox| bbox.height());
    let top = height(half).max(height(reference));
    let mut x = 0;
    let mut placed = Vec::new();
    for name in ORDER {
        let cell = if name == "REF" { reference.clone() } else { half.clone() };
        let size = cell.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
        placed.push(PlacedArray { name, cell, at: Point::new(x, top - size.height()) });
        x += size.width() + SPACING;
    }
    placed
}

/// The four half-banks and the reference side by side, tops aligned, with
/// the shared nets joined above them: VSS and VCM in met3 across the
/// collector pins, and each summing node in met4 over its own pins.
impl Primitive for Kcap {
    fn name(&self) -> String {
        "kcap".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        kcap_ports()
            .iter()
            .map(|port| Port::new(port, Direction::Inout, if port == "VSS" { Usage::Ground } else { Usage::Signal }))
            .collect()
    }

    fn build(&self) -> Result<Cell, Error> {
        let half = Rc::new(self.bank.cell()?);
        let reference = Rc::new(self.reference.cell()?);
        let mut cell = Cell::with_ports(&self.name(), &self.ports())?;
        let placed = place_arrays(&half, &reference);
        let top = placed.iter().map(|array| array.at.y + array.cell.bbox().expect("an array has shapes").height()).max();
        let top = top.expect("kcap has arrays");

        // instances and their pins
        let mut sum_pins: Vec<(&str, Rect)> = Vec::new();
        let mut supply_pins: Vec<(&str, Rect)> = Vec::new();
        for PlacedArray { name, cell: child, at } in &placed {
            let moved = |port: &str| pin_of(child, port).map(|pin| pin.rect.translate(*at));
            if *name == "REF" {
                let same: Vec<(&str, &str)> = child.port_names().into_iter().map(|port| (port, port)).collect();
                cell.add_instance("REF", child.clone(), Placement::at(*at), &same)?;
                for port in ["XP", "XN"] {
                    cell.add_pin(port, tech::M2, moved(port)?)?;
                }
                sum_pins.push(("SUMP", moved("SUMP")?));
                sum_pins.push(("SUMN", moved("SUMN")?));
                supply_pins.push(("VSS", moved("VSS")?));
            } else {
                let sum = HALVES.iter().find(|(half, _)| half == name).expect("every half has a summing node").1;
                let nets: Vec<(&str, String)> = HALF_PORTS
                    .iter()
                    .map(|port| match *port {
                        "SUM" => (*port, sum.to_string()),
                        "VCM" | "VSS" => (*port, port.to_string()),
                        other => (*port, format!("{name}_{other}")),
                    })
                    .collect();
                let nets: Vec<(&str, &str)> = nets.iter().map(|(port, net)| (*port, net.as_str())).collect();
                cell.add_instance(name, child.clone(), Placement::at(*at), &nets)?;
                cell.add_pin(&format!("{name}_A"), tech::M4, moved("A")?)?;
                for port in ["B", "T0", "T1", "T2", "T3"] {
                    cell.add_pin(&format!("{name}_{port}"), tech::M2, moved(port)?)?;
                }
                sum_pins.push((sum, moved("SUM")?));
                supply_pins.push(("VSS", moved("VSS")?));
                supply_pins.push(("VCM", moved("VCM")?));
            }
        }

        // shared supplies in met3 across the collector pins
        let last = placed.last().expect("kcap has arrays");
        let right = last.at.x + last.cell.bbox().expect("an array has shapes").width();
        for (net, depth) in [("VSS", VSS_BUS_DEPTH), ("VCM", VCM_BUS_DEPTH)] {
            let pins: Vec<&Rect> = supply_pins.iter().filter(|(n, _)| *n == net).map(|(_, rect)| rect).collect();
            let y = pins[0].y1 - depth;
            let bus = Rect::new(0, y - SUPPLY_BUS / 2, right, y + SUPPLY_BUS / 2);
            cell.add(tech::MET3, bus);
            for pin in pins {
                cell.add(tech::VIA2, Rect::centred(pin.centre().x, y, rule::VIA2_SIZE, rule::VIA2_SIZE));
            }
            cell.add_pin(net, tech::M3, Rect::new(0, bus.y0, unit::PIN_LENGTH, bus.y1))?;
        }

        // summing nodes in met4 above the pins
        let bus_y = top + SUM_BUS_HEIGHT;
        for net in ["SUMN", "SUMP"] {
            let pins: Vec<&Rect> = sum_pins.iter().filter(|(n, _)| *n == net).map(|(_, rect)| rect).collect();
            let x0 = pins.iter().map(|pin| pin.x0).min().expect("every summing node has pins");
            let x1 = pins.iter().map(|pin| pin.x1).max().expect("every summing node has pins");
            for pin in &pins {
                cell.add(tech::MET4, Rect::new(pin.x0, pin.y0, pin.x1, bus_y + unit::WIRE));
            }
            cell.add_pin(net, tech::M4, Rect::new(x0, bus_y, x1, bus_y + unit::WIRE))?;
        }

        cell.add(tech::BOUNDARY, cell.bbox().expect("kcap has shapes"));
        Ok(cell)
    }
}
