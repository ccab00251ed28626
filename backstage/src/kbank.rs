use crate::kcap::{place_arrays, HalfBank, Kcap, Reference, HALF_PORTS, HALVES, KCAP, SPACING};
use crate::route::{
    along, extent, line, middle, ports, snap, square, Placed, Router, Row, LANDING, STACK_PAD, STEP, VIA3_LANDING, WIRE,
};
use binrez::cell::{Cell, Direction, Port, Primitive, Usage};
use binrez::geom::{Nm, Orientation, Placement, Point, Rect};
use binrez::guard;
use binrez::mim::unit;
use binrez::mos::{row, Flavour, Mos};
use binrez::tech::{self, rule, Layer};
use binrez::Error;
use std::rc::Rc;

/// The ports of the K bank. The phases and the trim lines come in both
/// polarities from the stage's clock and trim buffers.
pub const PORTS: [(&str, Direction); 23] = [
    ("SUMP", Direction::Output),
    ("SUMN", Direction::Output),
    ("XP", Direction::Input),
    ("XN", Direction::Input),
    ("X4P", Direction::Input),
    ("X4N", Direction::Input),
    ("I2P", Direction::Input),
    ("I2N", Direction::Input),
    ("VCM", Direction::Input),
    ("VDD", Direction::Inout),
    ("VSS", Direction::Inout),
    ("PH1", Direction::Input),
    ("PH1B", Direction::Input),
    ("PH2", Direction::Input),
    ("PH2E", Direction::Input),
    ("TRIM0", Direction::Input),
    ("TRIM1", Direction::Input),
    ("TRIM2", Direction::Input),
    ("TRIM3", Direction::Input),
    ("TRIMB0", Direction::Input),
    ("TRIMB1", Direction::Input),
    ("TRIMB2", Direction::Input),
    ("TRIMB3", Direction::Input),
];

/// The switches of one half-bank and of C_X, each an nfet row, or an nfet
/// and a pfet row as a transmission gate. Every row has L = 0.15 um.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Switches {
    /// input to the bottom plates of m0 (net B) in PH1
    pub input_nfet: Row,
    pub input_pfet: Row,
    /// B to VCM in PH2
    pub plate_reset: Row,
    /// B to a trim group's plates while its TRIM bit is high
    pub select_nfet: Row,
    pub select_pfet: Row,
    /// a trim group's plates to VCM while its TRIM bit is low
    pub idle: Row,
    /// node A to VSS in PH2E
    pub node_reset: Row,
    /// the far plate of C_B (net F) to the summing node in PH1
    pub far_nfet: Row,
    pub far_pfet: Row,
    /// F to VCM in PH2
    pub far_reset: Row,
    /// XP or XN to the bottom plates of C_X in PH1
    pub reference_nfet: Row,
    pub reference_pfet: Row,
    /// the bottom plates of C_X to VCM in PH2
    pub reference_reset: Row,
}

const FINGER: i64 = 2000;
const LENGTH: i64 = 150;

pub const SWITCHES: Switches = Switches {
    input_nfet: Row::new(FINGER, LENGTH, 4),
    input_pfet: Row::new(FINGER, LENGTH, 8),
    plate_reset: Row::new(FINGER, LENGTH, 8),
    select_nfet: Row::new(FINGER, LENGTH, 2),
    select_pfet: Row::new(FINGER, LENGTH, 4),
    idle: Row::new(FINGER, LENGTH, 2),
    node_reset: Row::new(FINGER, LENGTH, 2),
    far_nfet: Row::new(FINGER, LENGTH, 2),
    far_pfet: Row::new(FINGER, LENGTH, 2),
    far_reset: Row::new(FINGER, LENGTH, 2),
    reference_nfet: Row::new(FINGER, LENGTH, 4),
    reference_pfet: Row::new(FINGER, LENGTH, 8),
    reference_reset: Row::new(FINGER, LENGTH, 8),
};

/// The K bank: the capacitor arrays of kcap with their switches.
#[derive(Clone, Debug, PartialEq)]
pub struct Kbank {
    pub arrays: Kcap,
    pub switches: Switches,
}

pub const KBANK: Kbank = Kbank { arrays: KCAP, switches: SWITCHES };

/// Trim codes of the four-bit bank.
pub const CODES: u32 = 16;

impl Kbank {
    pub fn half_bank(&self) -> &HalfBank {
        &self.arrays.bank
    }

    pub fn reference(&self) -> &Reference {
        &self.arrays.reference
    }

    /// The nominal code-to-K map for a node-A parasitic of p units: the
    /// signed K of each code, positive for the cross-coupled branch.
    pub fn nominal(&self, p: f64) -> Vec<f64> {
        (0..CODES).map(|code| self.half_bank().k(code, p, self.reference())).collect()
    }

    /// The input that each half-bank reads and the summing node it feeds.
    pub fn halves(&self) -> [(&'static str, &'static str); 4] {
        HALVES
    }
}

pub const HALF_SWITCHES: &str = "kbank_half_switches";
pub const REFERENCE_SWITCHES: &str = "kbank_reference_switches";

/// The control lines and supplies, each a met4 bus across the switch strip,
/// bottom up.
pub const BUSES: [&str; 15] = [
    "VSS", "VCM", "PH2E", "PH2", "PH1", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "PH1B", "TRIMB0", "TRIMB1", "TRIMB2", "TRIMB3", "VDD",
];

const BUS_WIDTH: Nm = 400;
const BUS_PITCH: Nm = 800;
const SUM_WIDTH: Nm = unit::WIRE;
/// The VCM shield under the summing-node bus reaches this far beyond it.
const SHIELD_OVERHANG: Nm = 200;
/// An implant or well of a switch row keeps this far from the arrays'
/// implants, which psdm.1 and nsdm.1 ask.
const IMPLANT_SPACE: Nm = 380;
/// Space between the two lines of rows, between rows of different
/// flavours and between groups of rows.
const LINE_GAP: Nm = 500;
const FLAVOUR_GAP: Nm = 500;
const GROUP_GAP: Nm = 500;
/// The VSS wall keeps this far above the arrays' keep-out, and its layers
/// are joined at this pitch.
const WALL_CLEARANCE: Nm = 100;
const WALL_VIA_PITCH: Nm = 10_000;
/// The VSS shield beside node A's riser is this wide, keeps this far
/// from the next array and reaches this far below the riser.
const SHIELD_WIDTH: Nm = 400;
const SHIELD_CLEARANCE: Nm = 300;
const SHIELD_REACH: Nm = 1000;
/// Collector lines under the first line: B and T0 to T3.
const COLLECTOR_LINES: [&str; 5] = ["B", "T0", "T1", "T2", "T3"];

const _: () = assert!(BUS_WIDTH >= VIA3_LANDING && BUS_PITCH - BUS_WIDTH >= rule::M4_SPACE);
const _: () = assert!(SUM_WIDTH >= rule::M4_WIDTH);

fn signal_ports(names: &[&str]) -> Vec<Port> {
    let list: Vec<(&str, Direction)> = names.iter().map(|name| (*name, Direction::Inout)).collect();
    ports(&list)
}

fn half_switch_ports() -> Vec<Port> {
    let mut names = vec!["IN", "B", "T0", "T1", "T2", "T3", "A", "F", "SUM"];
    names.extend(BUSES);
    signal_ports(&names)
}

fn reference_switch_ports() -> Vec<Port> {
    let mut names = vec!["XP", "XN", "CXP", "CXN", "SUMP", "SUMN"];
    names.extend(BUSES);
    signal_ports(&names)
}

impl Switches {
    /// Every row with its name and flavour, in the order of the fields.
    pub fn rows(&self) -> [(&'static str, Flavour, Row); 13] {
        [
            ("input_nfet", Flavour::Nfet, self.input_nfet),
            ("input_pfet", Flavour::Pfet, self.input_pfet),
            ("plate_reset", Flavour::Nfet, self.plate_reset),
            ("select_nfet", Flavour::Nfet, self.select_nfet),
            ("select_pfet", Flavour::Pfet, self.select_pfet),
            ("idle", Flavour::Nfet, self.idle),
            ("node_reset", Flavour::Nfet, self.node_reset),
            ("far_nfet", Flavour::Nfet, self.far_nfet),
            ("far_pfet", Flavour::Pfet, self.far_pfet),
            ("far_reset", Flavour::Nfet, self.far_reset),
            ("reference_nfet", Flavour::Nfet, self.reference_nfet),
            ("reference_pfet", Flavour::Pfet, self.reference_pfet),
            ("reference_reset", Flavour::Nfet, self.reference_reset),
        ]
    }

    /// The MOS row of each switch, named kbank_ and the field.
    pub fn mos(&self) -> Vec<Mos> {
        self.rows()
            .iter()
            .map(|(name, flavour, row)| Mos::new(&format!("kbank_{name}"), *flavour, row.finger, row.fingers))
            .collect()
    }

    /// The cells of the rows by field name. The rows of a line share the
    /// heights of their tracks, so every row has one finger size.
    fn cells(&self) -> Result<Vec<(&'static str, Rc<Cell>)>, Error> {
        let rows = self.rows();
        let finger = rows[0].2.finger;
        let mut cells = Vec::new();
        for ((name, _, row), mos) in rows.iter().zip(self.mos()) {
            if row.finger != finger {
                return Err(Error::Layout(format!(
                    "kbank: the {name} row has fingers of {} nm by {} nm and the input_nfet row {} nm by {} nm; every switch row shares one finger size, so that the tracks of a line align",
                    row.finger.width, row.finger.length, finger.width, finger.length
                )));
            }
            cells.push((*name, Rc::new(mos.cell()?)));
        }
        Ok(cells)
    }
}

fn cell_of<'a>(cells: &'a [(&'static str, Rc<Cell>)], name: &str) -> &'a Rc<Cell> {
    &cells.iter().find(|(row, _)| *row == name).expect("every switch has a row").1
}

/// The union of a cell's shapes on one layer, in its own coordinates.
fn local(cell: &Cell, layer: Layer) -> Result<Rect, Error> {
    let found = cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).reduce(|a, b| a.union(&b));
    found.ok_or_else(|| Error::Layout(format!("{} has no {} shape", cell.name, layer.name)))
}

fn local_pin(cell: &Cell, port: &str) -> Result<Rect, Error> {
    let pin = cell.pin(port).ok_or_else(|| Error::UnknownPort { cell: cell.name.clone(), port: port.to_string() })?;
    Ok(pin.rect)
}

fn up(value: Nm) -> Nm {
    -snap(-value)
}

/// Heights of the switch strip, measured up from the arrays' top edge.
struct Frame {
    /// ring base of the rows beside the arrays' pins
    low: Nm,
    /// lowest edge of every strip cell
    bottom: Nm,
    /// centres of the collector lines
    lines: Vec<Nm>,
    /// ring bases of the first and the second line of rows
    first: Nm,
    second: Nm,
    /// bottom edge of the lowest bus
    buses: Nm,
    /// centre of the via3 where the summing node and the inputs turn
    turn: Nm,
    shield: (Nm, Nm),
    sum: (Nm, Nm),
    top: Nm,
    /// the VSS wall along the array's top edge, between its keep-out and
    /// the strip
    wall: (Nm, Nm),
}

impl Frame {
    fn new(array: &Cell, cells: &[(&'static str, Rc<Cell>)]) -> Result<Frame, Error> {
        let bbox = extent(array);
        let implants = [tech::PSDM, tech::NSDM, tech::NWELL, tech::TAP, tech::DIFF];
        let shapes = array.flat_shapes();
        let implant = shapes.iter().filter(|shape| implants.contains(&shape.layer)).map(|shape| shape.rect.y1).max();
        let implant = implant.ok_or_else(|| Error::Layout(format!("{} has no implant", array.name)))? - bbox.y1;

        // A row turned upside down with its ring's outer edge at a base
        // reaches `above` over the base and `below` under it.
        let mut above = 0;
        let mut below = 0;
        let mut drain = Nm::MAX;
        let mut diffusion = Nm::MAX;
        for (_, cell) in cells {
            let tap = local(cell, tech::TAP)?;
            above = above.max(tap.y1);
            below = below.max(extent(cell).y1 - tap.y1);
            drain = drain.min(tap.y1 - local_pin(cell, "D")?.centre().y);
            diffusion = diffusion.min(tap.y1 - local(cell, tech::DIFF)?.y1);
        }

        let low = up(implant + IMPLANT_SPACE + below);
        let lines: Vec<Nm> = (0..COLLECTOR_LINES.len()).map(|index| line(0, index)).collect();
        let last = lines.last().copied().unwrap_or(0);
        let first = up(last + LANDING / 2 + rule::M2_SPACE + LANDING / 2 - drain);
        let second = first + above + LINE_GAP + below;
        let buses = first + diffusion;
        let highest = buses + (BUSES.len() as Nm - 1) * BUS_PITCH + BUS_WIDTH;
        let turn = highest.max(second + above) + rule::M4_SPACE + VIA3_LANDING / 2;
        let shield = turn + VIA3_LANDING / 2 + rule::M3_SPACE;
        let sum = (shield + SHIELD_OVERHANG, shield + SHIELD_OVERHANG + SUM_WIDTH);
        let shield = (shield, sum.1 + SHIELD_OVERHANG);
        let keepout = array.flat_keepouts().iter().map(|area| area.y1).max().unwrap_or(bbox.y1) - bbox.y1;
        let wall = (keepout + WALL_CLEARANCE, -rule::M3_SPACE);
        let top = shield.1 + unit::PIN_LENGTH;
        Ok(Frame { low, bottom: (low - below).min(wall.0), lines, first, second, buses, turn, shield, sum, top, wall })
    }

    fn bus(&self, net: &str) -> Result<Rect, Error> {
        let index = BUSES.iter().position(|bus| *bus == net).ok_or_else(|| Error::Layout(format!("kbank: {net} has no bus")))?;
        let y0 = self.buses + index as Nm * BUS_PITCH;
        Ok(Rect::new(0, y0, 0, y0 + BUS_WIDTH))
    }

    fn bus_centre(&self, net: &str) -> Result<Nm, Error> {
        Ok(middle(&self.bus(net)?))
    }
}

/// A pin of an array in the strip's coordinates, whose y = 0 is the
/// array's top edge.
fn array_pin(array: &Cell, port: &str) -> Result<Rect, Error> {
    Ok(local_pin(array, port)?.translate(Point::new(0, -extent(array).y1)))
}

/// One switch row and the nets on its drain, gate and source.
struct Switch {
    name: String,
    cell: Rc<Cell>,
    drain: String,
    gate: String,
    source: String,
}

impl Switch {
    fn new(name: &str, cell: &Rc<Cell>, drain: &str, gate: &str, source: &str) -> Switch {
        Switch {
            name: name.to_string(),
            cell: cell.clone(),
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
        }
    }

    fn body(&self) -> &'static str {
        match self.cell.ports.iter().find(|port| port.name == "B").map(|port| port.usage) {
            Some(Usage::Power) => "VDD",
            _ => "VSS",
        }
    }

    fn net(&self, port: &str) -> &str {
        match port {
            "D" => &self.drain,
            "S" => &self.source,
            "G" => &self.gate,
            _ => self.body(),
        }
    }
}

/// Where each row of a line starts, from x = 0, and the line's width.
/// Neighbours of one flavour abut their guard rings, whose taps merge, and
/// rows of different flavours keep FLAVOUR_GAP between their wells and
/// implants. Rings that overlapped would put the contacts of their corners
/// nearer each other than licon.2 allows.
fn offsets(rows: &[Switch]) -> Result<(Vec<Nm>, Nm), Error> {
    let mut starts: Vec<Nm> = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let start = match index.checked_sub(1).map(|before| &rows[before]) {
            None => 0,
            Some(before) if before.body() == row.body() => {
                let ring = local(&before.cell, tech::TAP)?;
                starts[index - 1] + ring.x1 - local(&row.cell, tech::TAP)?.x0
            }
            Some(before) => starts[index - 1] + extent(&before.cell).x1 + FLAVOUR_GAP,
        };
        starts.push(start);
    }
    let width = match (starts.last(), rows.last()) {
        (Some(start), Some(row)) => start + extent(&row.cell).x1,
        _ => 0,
    };
    Ok((starts, width))
}

/// Places a line of rows from x rightwards, each turned upside down with
/// the outer edge of its ring at `base`, so that its tracks lie between
/// the ring's lower side and the diffusion. Neighbours that carry one net
/// on the same track have their tracks joined over the ring between them.
fn place_line(router: &mut Router, rows: &[Switch], x: Nm, base: Nm) -> Result<Vec<Placed>, Error> {
    let (starts, _) = offsets(rows)?;
    let mut placed = Vec::new();
    for (row, start) in rows.iter().zip(starts) {
        let at = Point::new(x + start, base + local(&row.cell, tech::TAP)?.y1);
        let nets = [("D", row.net("D")), ("G", row.net("G")), ("S", row.net("S")), ("B", row.net("B"))];
        placed.push(router.place(&row.name, &row.cell, Placement::new(at, Orientation::MirrorX), &nets)?);
    }
    for index in 1..rows.len() {
        for port in ["D", "S"] {
            let net = rows[index].net(port);
            if rows[index - 1].net(port) != net {
                continue;
            }
            let (left, right) = (placed[index - 1].pin(port)?, placed[index].pin(port)?);
            if left.y0 != right.y0 {
                return Err(Error::Layout(format!(
                    "kbank: the {port} tracks of {} and {} lie at different heights",
                    rows[index - 1].name,
                    rows[index].name
                )));
            }
            router.add(tech::MET2, left.union(&right), net)?;
        }
    }
    Ok(placed)
}

fn union(rects: &[Rect]) -> Rect {
    rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 0, 0))
}

fn spans(rows: &[&Placed], port: &str) -> Result<(Rect, Rect), Error> {
    let mut tracks = Vec::new();
    let mut diffusions = Vec::new();
    for row in rows {
        tracks.push(row.pin(port)?);
        diffusions.push(row.diffusion()?);
    }
    Ok((union(&tracks), union(&diffusions)))
}

/// A gate pad joined by a via stack and a riser to its bus.
fn gate_to_bus(router: &mut Router, frame: &Frame, row: &Placed, net: &str) -> Result<(), Error> {
    let at = row.pad_point("G")?;
    router.via1(at, net)?;
    router.riser_to_bus(at.x, at.y, frame.bus_centre(net)?, net)
}

/// A track, of one row or of neighbours joined, carried up to its bus
/// from along the rows' diffusion.
fn track_to_bus(router: &mut Router, frame: &Frame, rows: &[&Placed], port: &str, net: &str) -> Result<(), Error> {
    let (track, span) = spans(rows, port)?;
    let (from, to) = (middle(&track), frame.bus_centre(net)?);
    let prefer = snap((span.x0 + span.x1) / 2);
    let x =
        router.search_by(span.x0 + LANDING / 2, span.x1 - LANDING / 2, prefer, net, |x| router.free_to_bus(x, from, to, net))?;
    router.riser_to_bus(x, from, to, net)
}

/// A riser between two heights at the free place nearest the middle of a span.
fn riser_in(router: &mut Router, span: (Nm, Nm), from: Nm, to: Nm, net: &str) -> Result<Nm, Error> {
    let (x0, x1) = (span.0 + LANDING / 2, span.1 - LANDING / 2);
    let x = router.search_by(x0, x1, snap((x0 + x1) / 2), net, |x| router.free_riser(x, from, to, net))?;
    router.riser(x, from, to, net)?;
    Ok(x)
}

fn overlap(a: Rect, b: Rect) -> (Nm, Nm) {
    (a.x0.max(b.x0), a.x1.min(b.x1))
}

/// A guard ring joined to its bus, by a via stack on a side that the bus
/// crosses or else by a riser from the side nearer the bus.
fn ring_to_bus(router: &mut Router, frame: &Frame, row: &Placed, net: &str) -> Result<(), Error> {
    let ring = row.ring()?;
    let side = guard::DEFAULT_WIDTH;
    let to = frame.bus_centre(net)?;
    if to - VIA3_LANDING / 2 >= ring.y0 + side && to + VIA3_LANDING / 2 <= ring.y1 - side {
        for x in [ring.x0 + side / 2, ring.x1 - side / 2] {
            let at = Point::new(x, to);
            let landing = Rect::centred(x, to, row::LANDING_WIDTH, row::LANDING_HEIGHT);
            let free = router.clear(tech::MET1, landing, net)
                && router.clear(tech::MET2, square(at, LANDING), net)
                && router.clear(tech::MET3, square(at, STACK_PAD), net)
                && router.clear(tech::MET4, square(at, VIA3_LANDING), net)
                && [tech::VIA1, tech::VIA2, tech::VIA3].iter().all(|layer| router.cut_free(*layer, at));
            if free {
                return stack(router, at, net);
            }
        }
        return Err(Error::Layout(format!("kbank: no room on the ring of {} for its {net} stack", row.cell.name)));
    }
    let edge = if to > ring.y1 { row.ring_top()? } else { row.ring_bottom()? };
    let from = middle(&edge);
    let (x0, x1) = (edge.x0 + side + LANDING / 2, edge.x1 - side - LANDING / 2);
    let x = router.search_by(x0, x1, snap((x0 + x1) / 2), net, |x| {
        let landing = Rect::centred(x, from, row::LANDING_WIDTH, row::LANDING_HEIGHT);
        router.clear(tech::MET1, landing, net)
            && router.cut_free(tech::VIA1, Point::new(x, from))
            && router.free_to_bus(x, from, to, net)
    })?;
    router.via1(Point::new(x, from), net)?;
    router.riser_to_bus(x, from, to, net)
}

/// A via1, via2 and via3 stacked at one point, on a met3 pad of the least area.
fn stack(router: &mut Router, at: Point, net: &str) -> Result<(), Error> {
    router.via1(at, net)?;
    router.via2(at, net)?;
    router.pad(at, net)?;
    router.via3(at, net)
}

/// The buses across a strip cell of the given width, the VCM shield and
/// the summing-node segments over it.
fn draw_buses(router: &mut Router, frame: &Frame, width: Nm, sums: &[(&str, Nm, Nm)]) -> Result<(), Error> {
    for net in BUSES {
        let bus = frame.bus(net)?;
        router.pin(tech::M4, Rect::new(0, bus.y0, width, bus.y1), net)?;
    }
    router.add(tech::MET3, Rect::new(0, frame.shield.0, width, frame.shield.1), "VCM")?;
    for &(net, x0, x1) in sums {
        router.pin(tech::M4, Rect::new(x0, frame.sum.0, x1, frame.sum.1), net)?;
    }
    Ok(())
}

/// The shield joined to the VCM bus by a riser at x.
fn shield_to_bus(router: &mut Router, frame: &Frame, x: Nm) -> Result<(), Error> {
    let from = frame.bus_centre("VCM")?;
    router.via3(Point::new(x, from), "VCM")?;
    router.add(tech::MET3, Rect::new(x - LANDING / 2, from, x + LANDING / 2, frame.shield.1), "VCM")
}

/// An input carried in met3 from the track of a first-line row through
/// that of the row above it to the top of the second line, and on in met2
/// under the buses, the shield and the summing node to a pin at the top
/// edge, so that the shield lies between the input and the summing node.
fn input_to_top(
    router: &mut Router,
    frame: &Frame,
    lower: (&Placed, &str),
    upper: (&Placed, &str),
    net: &str,
) -> Result<(), Error> {
    let (low, high) = (lower.0.pin(lower.1)?, upper.0.pin(upper.1)?);
    let (from, via, turn) = (middle(&low), middle(&high), upper.0.bbox().y1);
    let span = overlap(lower.0.diffusion()?, upper.0.diffusion()?);
    let (x0, x1) = (span.0 + LANDING / 2, span.1 - LANDING / 2);
    let x = router.search_by(x0, x1, snap((x0 + x1) / 2), net, |x| {
        router.free_riser(x, from, via, net)
            && router.free_riser(x, via, turn, net)
            && router.clear(tech::MET2, Rect::new(x - LANDING / 2, turn, x + LANDING / 2, frame.top), net)
    })?;
    router.riser(x, from, via, net)?;
    router.riser(x, via, turn, net)?;
    router.add(tech::MET2, Rect::new(x - LANDING / 2, turn, x + LANDING / 2, frame.shield.1), net)?;
    router.pin(tech::M2, Rect::new(x - LANDING / 2, frame.shield.1, x + LANDING / 2, frame.top), net)
}

/// Where a second line of rows starts: from `x` rightwards, the first place
/// where none of its gate pads stands in the way of a first-line gate
/// riser that passes it on the way to a higher bus.
fn clear_start(frame: &Frame, rows: &[Switch], x: Nm, risers: &[Nm], reach: Nm) -> Result<Nm, Error> {
    let (starts, _) = offsets(rows)?;
    let mut pads = Vec::new();
    for (row, start) in rows.iter().zip(&starts) {
        pads.push(start + local_pin(&row.cell, "G")?.centre().x);
    }
    let clearance = LANDING / 2 + VIA3_LANDING / 2 + rule::M3_SPACE;
    let mut shift = 0;
    while shift <= reach {
        if pads.iter().all(|pad| risers.iter().all(|riser| (x + shift + pad - riser).abs() >= clearance)) {
            return Ok(x + shift);
        }
        shift += STEP;
    }
    Err(Error::Layout(format!(
        "kbank: no place within {reach} nm for the second line above x = {x} nm (base {} nm)",
        frame.second
    )))
}

/// The x of the gate risers of placed rows whose bus lies above `height`.
fn risers_above(frame: &Frame, rows: &[Placed], switches: &[Switch], height: Nm) -> Result<Vec<Nm>, Error> {
    let mut xs = Vec::new();
    for (row, switch) in rows.iter().zip(switches) {
        if frame.bus_centre(&switch.gate)? > height {
            xs.push(row.pad_point("G")?.x);
        }
    }
    Ok(xs)
}

/// The switches of one half-bank over its array, drawn in the strip's
/// coordinates and moved to the origin. Returns the cell and how far it
/// was moved.
///
/// The far switches stand over the array's summing-node pin, which is F,
/// and the node reset beside the exit of node A on the right, both low
/// beside the array's pins so that F and A stay short. Between them the
/// collectors of B and T0 to T3 run left on met2 lines under the first line
/// of rows, which holds the input, plate-reset, select and idle nfets. The
/// input and select pfets form the second line above.
fn draw_half(switches: &Switches, array: &Cell) -> Result<(Cell, Point), Error> {
    let cells = switches.cells()?;
    let frame = Frame::new(array, &cells)?;
    let cell = |name: &str| cell_of(&cells, name);
    let pin = |port: &str| array_pin(array, port);
    let slot = extent(array).width() + SPACING;
    let mut router = Router::new(Cell::with_ports(HALF_SWITCHES, &half_switch_ports())?);
    draw_buses(&mut router, &frame, slot, &[("SUM", 0, slot)])?;

    // far switches over F
    let far_rows = [
        Switch::new("FAR_RESET", cell("far_reset"), "F", "PH2", "VCM"),
        Switch::new("FAR_NFET", cell("far_nfet"), "F", "PH1", "SUM"),
        Switch::new("FAR_PFET", cell("far_pfet"), "F", "PH1B", "SUM"),
    ];
    let far = place_line(&mut router, &far_rows, 0, frame.low)?;

    // node reset at node A's exit
    let a = pin("A")?;
    let a_x = a.x1 - unit::WIRE / 2;
    let reset_rows = [Switch::new("NODE_RESET", cell("node_reset"), "A", "PH2E", "VSS")];
    let reset_x = a_x + LANDING / 2 - local_pin(cell("node_reset"), "D")?.x1;
    let reset = place_line(&mut router, &reset_rows, reset_x, frame.low)?;

    // first line of nfets
    let mut first_rows = vec![
        Switch::new("INPUT_NFET", cell("input_nfet"), "B", "PH1", "IN"),
        Switch::new("PLATE_RESET", cell("plate_reset"), "B", "PH2", "VCM"),
    ];
    for bit in 0..4 {
        let (trim, bar, plate) = (format!("TRIM{bit}"), format!("TRIMB{bit}"), format!("T{bit}"));
        let idle = Switch::new(&format!("IDLE{bit}"), cell("idle"), &plate, &bar, "VCM");
        let select = Switch::new(&format!("SELECT_NFET{bit}"), cell("select_nfet"), &plate, &trim, "B");
        match bit % 2 {
            0 => first_rows.extend([idle, select]),
            _ => first_rows.extend([select, idle]),
        }
    }
    let (_, width) = offsets(&first_rows)?;
    let start = reset[0].bbox().x0 - GROUP_GAP - width;
    if start < far[2].bbox().x1 + GROUP_GAP {
        return Err(Error::Layout(format!("kbank: the first line of switches needs {width} nm and overlaps the far switches")));
    }
    let first = place_line(&mut router, &first_rows, start, frame.first)?;

    // second line of pfets
    let mut second_rows = vec![Switch::new("INPUT_PFET", cell("input_pfet"), "IN", "PH1B", "B")];
    for bit in 0..4 {
        let (bar, plate) = (format!("TRIMB{bit}"), format!("T{bit}"));
        second_rows.push(Switch::new(&format!("SELECT_PFET{bit}"), cell("select_pfet"), &plate, &bar, "B"));
    }
    let pad_height = frame.second + local(cell("select_pfet"), tech::TAP)?.y1 - local_pin(cell("select_pfet"), "G")?.y1;
    let passing = risers_above(&frame, &first, &first_rows, pad_height)?;
    let second_x = clear_start(&frame, &second_rows, start, &passing, 4 * LANDING)?;
    let second = place_line(&mut router, &second_rows, second_x, frame.second)?;

    // F and A down to the array
    for (net, track, x, wire) in [
        ("F", far[0].pin("D")?, pin("SUM")?.centre().x, pin("SUM")?),
        ("A", reset[0].pin("D")?, a_x, Rect::new(a_x - unit::WIRE / 2, 0, a_x + unit::WIRE / 2, 0)),
    ] {
        if x - LANDING / 2 < track.x0 || x + LANDING / 2 > track.x1 {
            return Err(Error::Layout(format!("kbank: the {net} pin lies off its switch's drain track")));
        }
        let at = Point::new(x, middle(&track));
        router.via2(at, net)?;
        router.pad(at, net)?;
        router.via3(at, net)?;
        router.pin(tech::M4, Rect::new(wire.x0, frame.bottom, wire.x1, at.y + VIA3_LANDING / 2), net)?;
    }

    // gates
    let rows: Vec<(&Placed, &Switch)> =
        [(&far, &far_rows[..]), (&reset, &reset_rows[..]), (&first, &first_rows[..]), (&second, &second_rows[..])]
            .iter()
            .flat_map(|(placed, switches)| placed.iter().zip(switches.iter()))
            .collect();
    for (row, switch) in &rows {
        gate_to_bus(&mut router, &frame, row, &switch.gate)?;
    }

    // summing node to its bus
    let (nfet, pfet) = (&far[1], &far[2]);
    let from = middle(&nfet.pin("S")?);
    let (x0, x1) = (nfet.diffusion()?.x0, pfet.diffusion()?.x1);
    let prefer = snap((nfet.pin("S")?.x1 + pfet.pin("S")?.x0) / 2);
    let x = router.search_by(x0, x1, prefer, "SUM", |x| router.free_to_bus(x, from, frame.turn, "SUM"))?;
    router.riser_to_bus(x, from, frame.turn, "SUM")?;
    router.add(tech::MET4, Rect::new(x - VIA3_LANDING / 2, frame.turn, x + VIA3_LANDING / 2, frame.sum.1), "SUM")?;

    // VCM and VSS collectors
    let vcm = pin("VCM")?;
    let turn = frame.wall.1 + rule::M3_SPACE + LANDING / 2;
    router.pin(tech::M2, Rect::new(vcm.x0, frame.bottom, vcm.x1, 0), "VCM")?;
    router.add(tech::MET2, Rect::new(vcm.x0, 0, vcm.x1, turn + LANDING / 2), "VCM")?;
    router.riser_to_bus(vcm.centre().x, turn, frame.bus_centre("VCM")?, "VCM")?;
    let vss = pin("VSS")?;
    let side = reset[0].ring_bottom()?;
    let half = row::LANDING_WIDTH / 2;
    if vss.centre().x - half < side.x0 || vss.centre().x + half > side.x1 {
        return Err(Error::Layout("kbank: the VSS collector lies off the node reset's ring".to_string()));
    }
    router.pin(tech::M2, Rect::new(vss.x0, frame.bottom, vss.x1, 0), "VSS")?;
    router.via1(Point::new(vss.centre().x, middle(&side)), "VSS")?;

    // A wall on VSS in met2, met3 and met4 along the array's top edge
    // stands between F, whose bus runs inside the array along that edge,
    // and the collector lines above. A trim plate's coupling to F adds to
    // that plate's weight directly, and T0's would otherwise be a few per
    // cent of its own unit.
    let start = pin("SUM")?.x1 + rule::M4_SPACE;
    let end = vss.centre().x + STACK_PAD / 2;
    let lower = pin("B")?.x0 - rule::M2_SPACE;
    let (y0, y1) = frame.wall;
    router.add(tech::MET2, Rect::new(start, y0, lower, y1), "VSS")?;
    router.add(tech::MET3, Rect::new(start, y0, end, y1), "VSS")?;
    router.add(tech::MET4, Rect::new(start, y0, end, y1), "VSS")?;
    let y = snap((y0 + y1) / 2);
    for x in along(start + LANDING, lower - LANDING, WALL_VIA_PITCH) {
        router.via2(Point::new(x, y), "VSS")?;
        router.via3(Point::new(x, y), "VSS")?;
    }
    router.via2(Point::new(vss.centre().x, y), "VSS")?;

    // collector lines
    for net in COLLECTOR_LINES {
        let (collector, y) = (pin(net)?, collector_line(&frame, net));
        router.pin(tech::M2, Rect::new(collector.x0, frame.bottom, collector.x1, 0), net)?;
        router.add(tech::MET2, Rect::new(collector.x0, 0, collector.x1, y + WIRE / 2), net)?;
    }
    let mut targets: Vec<(&str, Vec<&Placed>, &str)> = vec![("B", second.iter().collect(), "S")];
    for bit in 0..4 {
        targets.push((COLLECTOR_LINES[bit + 1], vec![&second[bit + 1]], "D"));
    }
    targets.push(("B", vec![&first[0], &first[1]], "D"));
    for bit in 0..4 {
        targets.push((COLLECTOR_LINES[bit + 1], vec![&first[2 + 2 * bit], &first[3 + 2 * bit]], "D"));
    }
    targets.push(("B", vec![&first[3], &first[4]], "S"));
    targets.push(("B", vec![&first[7], &first[8]], "S"));
    let mut left: Vec<(&str, Nm)> = Vec::new();
    for (net, rows, port) in targets {
        let (track, span) = spans(&rows, port)?;
        let collector = pin(net)?;
        let reach = (span.x0, span.x1.min(collector.x0));
        let x = riser_in(&mut router, reach, collector_line(&frame, net), middle(&track), net)?;
        left.push((net, x));
    }
    for net in COLLECTOR_LINES {
        let collector = pin(net)?;
        let x = left.iter().filter(|(owner, _)| *owner == net).map(|(_, x)| *x).min().unwrap_or(collector.x0);
        let y = collector_line(&frame, net);
        router.add(tech::MET2, Rect::new(x - LANDING / 2, y - WIRE / 2, collector.x1, y + WIRE / 2), net)?;
    }

    // input
    input_to_top(&mut router, &frame, (&first[0], "S"), (&second[0], "D"), "IN")?;

    // sources to their buses
    track_to_bus(&mut router, &frame, &[&far[0]], "S", "VCM")?;
    track_to_bus(&mut router, &frame, &[&first[1], &first[2]], "S", "VCM")?;
    track_to_bus(&mut router, &frame, &[&first[5], &first[6]], "S", "VCM")?;
    track_to_bus(&mut router, &frame, &[&first[9]], "S", "VCM")?;
    track_to_bus(&mut router, &frame, &[&reset[0]], "S", "VSS")?;

    // guard rings
    ring_to_bus(&mut router, &frame, &far[0], "VSS")?;
    ring_to_bus(&mut router, &frame, &far[2], "VDD")?;
    ring_to_bus(&mut router, &frame, &reset[0], "VSS")?;
    ring_to_bus(&mut router, &frame, &first[0], "VSS")?;
    ring_to_bus(&mut router, &frame, &second[0], "VDD")?;

    // shield to VCM
    shield_to_bus(&mut router, &frame, snap((reset[0].bbox().x1 + slot) / 2))?;
    finish(router)
}

fn collector_line(frame: &Frame, net: &str) -> Nm {
    let index = COLLECTOR_LINES.iter().position(|line| *line == net).unwrap_or(0);
    frame.lines[index]
}

/// Moves a strip cell to the origin and returns it with the move's size.
fn finish(router: Router) -> Result<(Cell, Point), Error> {
    let bbox = router.cell.bbox().ok_or_else(|| Error::Layout(format!("{} is empty", router.cell.name)))?;
    Ok((router.finish()?, Point::new(bbox.x0, bbox.y0)))
}

/// The switches of C_X over the reference array, in the strip's
/// coordinates and moved to the origin, with how far they were moved.
///
/// The plate resets and the nfets stand in the first line with the drain
/// track of the XN side's reset over the XN collector, and the pfets above
/// them. The XP collector runs left on a line under the first line. The
/// summing nodes rise from the array's pins at its left to their bus.
fn draw_reference(switches: &Switches, array: &Cell) -> Result<(Cell, Point), Error> {
    let cells = switches.cells()?;
    let frame = Frame::new(array, &cells)?;
    let cell = |name: &str| cell_of(&cells, name);
    let pin = |port: &str| array_pin(array, port);
    let slot = extent(array).width() + SPACING;
    let (sumn, sump) = (pin("SUMN")?, pin("SUMP")?);
    let mut router = Router::new(Cell::with_ports(REFERENCE_SWITCHES, &reference_switch_ports())?);
    let sums = [("SUMN", 0, sumn.centre().x + SUM_WIDTH / 2), ("SUMP", sump.centre().x - SUM_WIDTH / 2, slot)];
    draw_buses(&mut router, &frame, slot, &sums)?;

    // first line of nfets
    let first_rows = [
        Switch::new("RESET_P", cell("reference_reset"), "CXP", "PH2", "VCM"),
        Switch::new("NFET_P", cell("reference_nfet"), "CXP", "PH1", "XP"),
        Switch::new("NFET_N", cell("reference_nfet"), "CXN", "PH1", "XN"),
        Switch::new("RESET_N", cell("reference_reset"), "CXN", "PH2", "VCM"),
    ];
    let (starts, _) = offsets(&first_rows)?;
    let cxn = pin("XN")?;
    let start = cxn.x1 - local_pin(cell("reference_reset"), "D")?.x1 - starts[3];
    let first = place_line(&mut router, &first_rows, start, frame.first)?;

    // pfets over the nfets
    let second_rows = [
        Switch::new("PFET_P", cell("reference_pfet"), "CXP", "PH1B", "XP"),
        Switch::new("PFET_N", cell("reference_pfet"), "CXN", "PH1B", "XN"),
    ];
    let (second_starts, _) = offsets(&second_rows)?;
    let shared = first[1].ring()?.x1 - guard::DEFAULT_WIDTH / 2;
    let pfet_ring = local(cell("reference_pfet"), tech::TAP)?;
    let centred = shared - (second_starts[1] + pfet_ring.x0 + guard::DEFAULT_WIDTH / 2);
    let pad_height = frame.second + pfet_ring.y1 - local_pin(cell("reference_pfet"), "G")?.y1;
    let passing = risers_above(&frame, &first, &first_rows, pad_height)?;
    let second_x = clear_start(&frame, &second_rows, centred, &passing, 4 * LANDING)?;
    let second = place_line(&mut router, &second_rows, second_x, frame.second)?;

    // gates
    for (row, switch) in first.iter().zip(&first_rows).chain(second.iter().zip(&second_rows)) {
        gate_to_bus(&mut router, &frame, row, &switch.gate)?;
    }

    // summing nodes to their buses
    for (net, wire) in [("SUMN", sumn), ("SUMP", sump)] {
        let x = wire.centre().x;
        let from = frame.bottom / 2;
        router.pin(tech::M4, Rect::new(wire.x0, frame.bottom, wire.x1, 0), net)?;
        router.via3(Point::new(x, from), net)?;
        router.add(tech::MET3, Router::vertical(x, from, frame.turn), net)?;
        router.via3(Point::new(x, frame.turn), net)?;
        router.add(tech::MET4, Rect::new(x - VIA3_LANDING / 2, frame.turn, x + VIA3_LANDING / 2, frame.sum.1), net)?;
    }

    // XN and VSS collectors
    let track = first[3].pin("D")?;
    router.pin(tech::M2, Rect::new(cxn.x0, frame.bottom, cxn.x1, 0), "CXN")?;
    router.add(tech::MET2, Rect::new(cxn.x0, 0, cxn.x1, track.y1), "CXN")?;
    let vss = pin("VSS")?;
    let side = first[3].ring_bottom()?;
    let half = row::LANDING_WIDTH / 2;
    if vss.centre().x - half < side.x0 || vss.centre().x + half > side.x1 {
        return Err(Error::Layout("kbank: the VSS collector lies off the reference reset's ring".to_string()));
    }
    router.pin(tech::M2, Rect::new(vss.x0, frame.bottom, vss.x1, 0), "VSS")?;
    let landing = rule::VIA1_SIZE / 2 + rule::M2_VIA1_ENCLOSURE;
    router.add(tech::MET2, Rect::new(vss.x0, 0, vss.x1, middle(&side) + landing), "VSS")?;
    router.via1(Point::new(vss.centre().x, middle(&side)), "VSS")?;

    // XP collector line
    let cxp = pin("XP")?;
    let y = frame.lines[0];
    router.pin(tech::M2, Rect::new(cxp.x0, frame.bottom, cxp.x1, 0), "CXP")?;
    router.add(tech::MET2, Rect::new(cxp.x0, 0, cxp.x1, y + WIRE / 2), "CXP")?;
    let (track, span) = spans(&[&first[0], &first[1]], "D")?;
    let x = riser_in(&mut router, (span.x0, span.x1.min(cxp.x0)), y, middle(&track), "CXP")?;
    router.add(tech::MET2, Rect::new(x - LANDING / 2, y - WIRE / 2, cxp.x1, y + WIRE / 2), "CXP")?;

    // plates of the pfets
    for (net, lower, upper) in [("CXP", [&first[0], &first[1]], &second[0]), ("CXN", [&first[2], &first[3]], &second[1])] {
        let (track, span) = spans(&lower, "D")?;
        let reach = overlap(span, upper.diffusion()?);
        riser_in(&mut router, reach, middle(&track), middle(&upper.pin("D")?), net)?;
    }

    // inputs
    input_to_top(&mut router, &frame, (&first[1], "S"), (&second[0], "S"), "XP")?;
    input_to_top(&mut router, &frame, (&first[2], "S"), (&second[1], "S"), "XN")?;

    // VCM from the resets
    track_to_bus(&mut router, &frame, &[&first[0]], "S", "VCM")?;
    track_to_bus(&mut router, &frame, &[&first[3]], "S", "VCM")?;

    // guard rings
    ring_to_bus(&mut router, &frame, &first[0], "VSS")?;
    ring_to_bus(&mut router, &frame, &second[0], "VDD")?;

    shield_to_bus(&mut router, &frame, snap((first[3].bbox().x1 + slot) / 2))?;
    finish(router)
}

/// The switches of one half-bank, drawn over its array.
#[derive(Clone, Debug, PartialEq)]
pub struct HalfSwitches {
    pub switches: Switches,
    pub bank: HalfBank,
}

/// The switches of C_X, drawn over the reference array.
#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceSwitches {
    pub switches: Switches,
    pub reference: Reference,
}

impl Primitive for HalfSwitches {
    fn name(&self) -> String {
        HALF_SWITCHES.to_string()
    }

    fn ports(&self) -> Vec<Port> {
        half_switch_ports()
    }

    fn build(&self) -> Result<Cell, Error> {
        Ok(draw_half(&self.switches, &self.bank.cell()?)?.0)
    }
}

impl Primitive for ReferenceSwitches {
    fn name(&self) -> String {
        REFERENCE_SWITCHES.to_string()
    }

    fn ports(&self) -> Vec<Port> {
        reference_switch_ports()
    }

    fn build(&self) -> Result<Cell, Error> {
        Ok(draw_reference(&self.switches, &self.reference.cell()?)?.0)
    }
}

fn pin_rect(cell: &Cell, port: &str, metal: binrez::tech::Metal) -> Result<Rect, Error> {
    let pins = cell.pins.iter().filter(|pin| pin.port == port && pin.metal == metal);
    let highest = pins.max_by_key(|pin| pin.rect.y1);
    highest.map(|pin| pin.rect).ok_or_else(|| Error::UnknownPort { cell: cell.name.clone(), port: port.to_string() })
}

/// The five arrays placed as in kcap, each with its switches in a strip
/// above it. The strips of neighbouring arrays abut, so that their buses
/// join, and the buses end in pins at the left edge. Node A of each half
/// rises in met4 from its pin in the gap right of the array to the node
/// reset, and the summing nodes are the segments of their bus.
impl Primitive for Kbank {
    fn name(&self) -> String {
        "kbank".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        ports(&PORTS)
    }

    fn build(&self) -> Result<Cell, Error> {
        let half = Rc::new(self.arrays.bank.cell()?);
        let reference = Rc::new(self.arrays.reference.cell()?);
        let (half_switches, half_shift) = draw_half(&self.switches, &half)?;
        let (reference_switches, reference_shift) = draw_reference(&self.switches, &reference)?;
        let (half_switches, reference_switches) = (Rc::new(half_switches), Rc::new(reference_switches));
        let placed = place_arrays(&half, &reference);
        let top = placed.iter().map(|array| array.at.y + extent(&array.cell).y1).max().unwrap_or(0);
        let mut cell = Cell::with_ports(&self.name(), &self.ports())?;

        // arrays and their switches
        let switch_ports = half_switch_ports();
        let mut strips: Vec<(&str, Placement)> = Vec::new();
        for array in &placed {
            let name = array.name;
            if name == "REF" {
                let nets = [("SUMP", "SUMP"), ("SUMN", "SUMN"), ("XP", "CXP"), ("XN", "CXN"), ("VSS", "VSS")];
                cell.add_instance(name, array.cell.clone(), Placement::at(array.at), &nets)?;
                let at = Placement::at(Point::new(array.at.x + reference_shift.x, top + reference_shift.y));
                let mut nets =
                    vec![("XP", "XP"), ("XN", "XN"), ("CXP", "CXP"), ("CXN", "CXN"), ("SUMP", "SUMP"), ("SUMN", "SUMN")];
                nets.extend(BUSES.iter().map(|bus| (*bus, *bus)));
                cell.add_instance("REF_SWITCHES", reference_switches.clone(), at, &nets)?;
                strips.push((name, at));
                continue;
            }
            let sum = HALVES.iter().find(|(half, _)| *half == name).map(|(_, sum)| *sum);
            let sum = sum.ok_or_else(|| Error::Layout(format!("kbank: {name} feeds no summing node")))?;
            let net = |part: &str| match part {
                "IN" => name.to_string(),
                "SUM" => sum.to_string(),
                "A" | "B" | "T0" | "T1" | "T2" | "T3" | "F" => format!("{name}_{part}"),
                other => other.to_string(),
            };
            let array_nets: Vec<(&str, String)> =
                HALF_PORTS.iter().map(|port| (*port, net(if *port == "SUM" { "F" } else { port }))).collect();
            let array_nets: Vec<(&str, &str)> = array_nets.iter().map(|(port, net)| (*port, net.as_str())).collect();
            cell.add_instance(name, array.cell.clone(), Placement::at(array.at), &array_nets)?;
            let at = Placement::at(Point::new(array.at.x + half_shift.x, top + half_shift.y));
            let switch_nets: Vec<(&str, String)> =
                switch_ports.iter().map(|port| (port.name.as_str(), net(&port.name))).collect();
            let switch_nets: Vec<(&str, &str)> = switch_nets.iter().map(|(port, net)| (*port, net.as_str())).collect();
            cell.add_instance(&format!("{name}_SWITCHES"), half_switches.clone(), at, &switch_nets)?;
            strips.push((name, at));

            // Node A rises from the array's pin up the gap to the strip. A
            // VSS shield in met4 rises beside it at the far side of the gap
            // to the lowest bus, because the neighbouring array's summing
            // node runs up its left edge, and a coupling between them adds
            // to C_B.
            let exit = local_pin(&array.cell, "A")?.translate(array.at);
            let wire = at.rect(&pin_rect(&half_switches, "A", tech::M4)?);
            cell.add(tech::MET4, Rect::new(wire.x0, exit.y0, wire.x1, wire.y1));
            let edge = array.at.x + extent(&array.cell).width() + SPACING - SHIELD_CLEARANCE;
            let bus = at.rect(&pin_rect(&half_switches, "VSS", tech::M4)?);
            cell.add(tech::MET4, Rect::new(edge - SHIELD_WIDTH, exit.y0 - SHIELD_REACH, edge, bus.y1));
        }

        // pins
        let bbox = cell.bbox().ok_or_else(|| Error::Layout("kbank is empty".to_string()))?;
        let first = strips.first().map(|(_, at)| *at).ok_or_else(|| Error::Layout("kbank has no arrays".to_string()))?;
        for bus in BUSES {
            let rect = first.rect(&pin_rect(&half_switches, bus, tech::M4)?);
            cell.add_pin(bus, tech::M4, Rect::new(rect.x0, rect.y0, rect.x0 + unit::PIN_LENGTH, rect.y1))?;
        }
        let reference_at = strips.iter().find(|(name, _)| *name == "REF").map(|(_, at)| *at);
        let reference_at = reference_at.ok_or_else(|| Error::Layout("kbank has no reference".to_string()))?;
        let sumn = reference_at.rect(&pin_rect(&reference_switches, "SUMN", tech::M4)?);
        let sump = reference_at.rect(&pin_rect(&reference_switches, "SUMP", tech::M4)?);
        cell.add_pin("SUMN", tech::M4, Rect::new(bbox.x0, sumn.y0, sumn.x1, sumn.y1))?;
        cell.add_pin("SUMP", tech::M4, Rect::new(sump.x0, sump.y0, bbox.x1, sump.y1))?;
        for port in ["XP", "XN"] {
            cell.add_pin(port, tech::M2, reference_at.rect(&pin_rect(&reference_switches, port, tech::M2)?))?;
        }
        for (name, at) in strips.iter().filter(|(name, _)| *name != "REF") {
            cell.add_pin(name, tech::M2, at.rect(&pin_rect(&half_switches, "IN", tech::M2)?))?;
        }

        cell.add(tech::BOUNDARY, bbox);
        Ok(cell)
    }
}
