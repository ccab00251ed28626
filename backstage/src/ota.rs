use binrez::cell::{Cell, Direction, Port, Primitive, Usage};
use binrez::geom::{Nm, Orientation, Placement, Point, Rect, GRID};
use binrez::guard;
use binrez::mos::{row, Arrangement, Finger, Flavour, Mirror, Mos, Pair};
use binrez::tech::{self, rule, Layer, Metal};
use binrez::Error;
use std::collections::BTreeMap;
use std::rc::Rc;

/// Finger size and finger count of one row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Row {
    pub finger: Finger,
    pub fingers: usize,
}

impl Row {
    pub const fn new(width: Nm, length: Nm, fingers: usize) -> Row {
        Row { finger: Finger::new(width, length), fingers }
    }
}

/// The fully differential telescopic cascode. The pair and the load count
/// their fingers a side, and the tail those of its reference.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ota {
    pub pair: Row,
    pub tail: Row,
    pub tail_ratio: usize,
    pub ncascode: Row,
    pub pcascode: Row,
    pub load: Row,
}

pub const OTA: Ota = Ota {
    pair: Row::new(9000, 500, 8),
    tail: Row::new(5000, 500, 2),
    tail_ratio: 26,
    ncascode: Row::new(9000, 500, 4),
    pcascode: Row::new(9000, 500, 8),
    load: Row::new(9000, 500, 8),
};

/// The bias cell: the IBIAS and VBP mirrors, the two tail sources and the
/// stacked diodes that set the cascode gates. Each mirror counts the fingers
/// of its reference.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bias {
    pub ibias_mirror: Row,
    pub ibias_ratio: usize,
    pub vcasp_sink: Row,
    pub vbp_mirror: Row,
    pub vbp_ratio: usize,
    pub source: Row,
    pub vcasn_diode: Row,
    pub vcasn_bottom: Row,
    pub vcasp_diode: Row,
    pub vcasp_top: Row,
}

pub const OTA_BIAS: Bias = Bias {
    ibias_mirror: Row::new(1300, 500, 4),
    ibias_ratio: 1,
    vcasp_sink: Row::new(1300, 500, 4),
    vbp_mirror: Row::new(1650, 500, 4),
    vbp_ratio: 1,
    source: Row::new(1650, 500, 4),
    vcasn_diode: Row::new(1650, 500, 2),
    vcasn_bottom: Row::new(420, 1200, 1),
    vcasp_diode: Row::new(1650, 500, 4),
    vcasp_top: Row::new(800, 500, 1),
};

pub const OTA_PORTS: [(&str, Direction); 10] = [
    ("INP", Direction::Input),
    ("INN", Direction::Input),
    ("OUTP", Direction::Output),
    ("OUTN", Direction::Output),
    ("CMFB", Direction::Input),
    ("ITAIL", Direction::Input),
    ("VCASN", Direction::Input),
    ("VCASP", Direction::Input),
    ("VDD", Direction::Inout),
    ("VSS", Direction::Inout),
];

pub const BIAS_PORTS: [(&str, Direction); 8] = [
    ("IBIAS", Direction::Input),
    ("ITAIL1", Direction::Output),
    ("ITAIL2", Direction::Output),
    ("VBP", Direction::Output),
    ("VCASN", Direction::Output),
    ("VCASP", Direction::Output),
    ("VDD", Direction::Inout),
    ("VSS", Direction::Inout),
];

/// Space between neighbouring rows of one line.
const GAP: Nm = 1500;
/// A channel's outer lines keep this far from the rows beside it.
const CLEAR: Nm = 600;
const LINE_PITCH: Nm = 800;
/// Width of the met2 lines and the met3 stubs of the outputs.
const WIRE: Nm = 300;
/// met2 and met3 round a via2.
const LANDING: Nm = rule::VIA2_SIZE + 2 * rule::M2_VIA2_ENCLOSURE;
/// Height of the supply straps in met3 over the guard rings' outer sides.
const STRAP: Nm = 1000;
/// The cell's edge lies this far outside its rows and channels, and each
/// signal pin reaches this far in from it.
const EDGE: Nm = 1000;
/// A gate pad's via stack sits this far below the pad's centre, so that its
/// met2 keeps 180 nm from the track above the pad.
const PAD_DROP: Nm = 50;
const RING_VIA_PITCH: Nm = 1000;
/// Ring vias keep this far from the ends of a side.
const RING_VIA_INSET: Nm = 500;
/// Step of the search for a free place along a track.
const STEP: Nm = 50;

const _: () = assert!(LANDING >= rule::VIA2_SIZE + 2 * rule::M3_VIA2_ENCLOSURE);
const _: () = assert!(LANDING >= rule::VIA1_SIZE + 2 * rule::M2_VIA1_ENCLOSURE);
const _: () = assert!(WIRE >= rule::M3_WIDTH);
const _: () = assert!(LINE_PITCH - LANDING >= rule::M2_SPACE);
const _: () = assert!(GAP >= LANDING + 2 * rule::M3_SPACE);

fn ports(list: &[(&str, Direction)]) -> Vec<Port> {
    list.iter()
        .map(|&(name, direction)| {
            let usage = match name {
                "VDD" => Usage::Power,
                "VSS" => Usage::Ground,
                _ => Usage::Signal,
            };
            Port::new(name, direction, usage)
        })
        .collect()
}

impl Ota {
    pub fn pair(&self) -> Pair {
        Pair::new("ota_pair", Flavour::Nfet, self.pair.finger, self.pair.fingers, Arrangement::Abba)
    }

    pub fn tail(&self) -> Mirror {
        Mirror::new("ota_tail", Flavour::Nfet, self.tail.finger, self.tail.fingers, self.tail_ratio, Arrangement::Abba)
    }

    pub fn ncascode(&self) -> Mos {
        Mos::new("ota_ncascode", Flavour::Nfet, self.ncascode.finger, self.ncascode.fingers)
    }

    pub fn pcascode(&self) -> Mos {
        Mos::new("ota_pcascode", Flavour::Pfet, self.pcascode.finger, self.pcascode.fingers)
    }

    pub fn load(&self) -> Pair {
        Pair::new("ota_load", Flavour::Pfet, self.load.finger, self.load.fingers, Arrangement::Abba)
    }
}

impl Bias {
    pub fn ibias_mirror(&self) -> Mirror {
        let row = self.ibias_mirror;
        Mirror::new("ota_bias_nmirror", Flavour::Nfet, row.finger, row.fingers, self.ibias_ratio, Arrangement::Abba)
    }

    pub fn vcasp_sink(&self) -> Mos {
        Mos::new("ota_bias_sink", Flavour::Nfet, self.vcasp_sink.finger, self.vcasp_sink.fingers)
    }

    pub fn vbp_mirror(&self) -> Mirror {
        let row = self.vbp_mirror;
        Mirror::new("ota_bias_pmirror", Flavour::Pfet, row.finger, row.fingers, self.vbp_ratio, Arrangement::Abba)
    }

    pub fn source(&self) -> Mos {
        Mos::new("ota_bias_source", Flavour::Pfet, self.source.finger, self.source.fingers)
    }

    pub fn vcasn_diode(&self) -> Mos {
        Mos::new("ota_bias_ndiode", Flavour::Nfet, self.vcasn_diode.finger, self.vcasn_diode.fingers)
    }

    pub fn vcasn_bottom(&self) -> Mos {
        Mos::new("ota_bias_nbottom", Flavour::Nfet, self.vcasn_bottom.finger, self.vcasn_bottom.fingers)
    }

    pub fn vcasp_diode(&self) -> Mos {
        Mos::new("ota_bias_pdiode", Flavour::Pfet, self.vcasp_diode.finger, self.vcasp_diode.fingers)
    }

    pub fn vcasp_top(&self) -> Mos {
        Mos::new("ota_bias_ptop", Flavour::Pfet, self.vcasp_top.finger, self.vcasp_top.fingers)
    }
}

fn snap(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

fn square(at: Point, side: Nm) -> Rect {
    Rect::centred(at.x, at.y, side, side)
}

fn middle(rect: &Rect) -> Nm {
    snap((rect.y0 + rect.y1) / 2)
}

/// Centres of `count` equal parts of a span, mirror images about its middle.
fn spread(span: Rect, count: usize) -> Vec<Nm> {
    let centre = snap((span.x0 + span.x1) / 2);
    let parts = 2 * count as Nm;
    (0..count as Nm).map(|index| centre + (2 * index + 1 - count as Nm) * span.width() / parts / GRID * GRID).collect()
}

/// Points along a side at a fixed pitch, centred on it.
fn along(x0: Nm, x1: Nm, pitch: Nm) -> Vec<Nm> {
    if x1 < x0 {
        return Vec::new();
    }
    let count = (x1 - x0) / pitch + 1;
    let first = x0 + snap((x1 - x0 - (count - 1) * pitch) / 2);
    (0..count).map(|index| first + index * pitch).collect()
}

/// Where a gate pad's via stack sits.
fn pad_point(pad: Rect) -> Point {
    Point::new(pad.centre().x, pad.centre().y - PAD_DROP)
}

/// One placed row.
struct Placed {
    cell: Rc<Cell>,
    placement: Placement,
}

impl Placed {
    fn pin(&self, port: &str) -> Result<Rect, Error> {
        let pin =
            self.cell.pin(port).ok_or_else(|| Error::UnknownPort { cell: self.cell.name.clone(), port: port.to_string() })?;
        Ok(self.placement.rect(&pin.rect))
    }

    fn bbox(&self) -> Rect {
        self.placement.rect(&extent(&self.cell))
    }

    fn layer(&self, layer: Layer) -> Result<Rect, Error> {
        let found =
            self.cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).reduce(|a, b| a.union(&b));
        let rect = found.ok_or_else(|| Error::Layout(format!("{} has no {} shape", self.cell.name, layer.name)))?;
        Ok(self.placement.rect(&rect))
    }

    fn diffusion(&self) -> Result<Rect, Error> {
        self.layer(tech::DIFF)
    }

    /// The guard ring's outer box, which is the extent of its tap.
    fn ring(&self) -> Result<Rect, Error> {
        self.layer(tech::TAP)
    }

    fn ring_top(&self) -> Result<Rect, Error> {
        let ring = self.ring()?;
        Ok(Rect::new(ring.x0, ring.y1 - guard::DEFAULT_WIDTH, ring.x1, ring.y1))
    }

    fn ring_bottom(&self) -> Result<Rect, Error> {
        let ring = self.ring()?;
        Ok(Rect::new(ring.x0, ring.y0, ring.x1, ring.y0 + guard::DEFAULT_WIDTH))
    }
}

fn extent(cell: &Cell) -> Rect {
    cell.bbox().unwrap_or(Rect::new(0, 0, 0, 0))
}

/// A row placed at height y with its diffusion centred on x = 0.
fn centred(cell: &Cell, y: Nm) -> Result<Placement, Error> {
    let diffusion = cell
        .shapes
        .iter()
        .find(|shape| shape.layer == tech::DIFF)
        .ok_or_else(|| Error::Layout(format!("{} has no diffusion", cell.name)))?;
    Ok(Placement::at(Point::new(-snap((diffusion.rect.x0 + diffusion.rect.x1) / 2), y)))
}

/// A row left of a centred one at height y, and its mirror image on the
/// right. `reach` is the centred row's greater distance from the axis.
fn flanks(cell: &Cell, reach: Nm, y: Nm) -> (Placement, Placement) {
    let width = extent(cell).width();
    let left = Placement::at(Point::new(-reach - GAP - width, y));
    let right = Placement::new(Point::new(reach + GAP + width, y), Orientation::MirrorY);
    (left, right)
}

fn reach(row: &Placed) -> Nm {
    let bbox = row.bbox();
    (-bbox.x0).max(bbox.x1)
}

/// Centre of line `index` of a channel that starts at `bottom`.
fn line(bottom: Nm, index: usize) -> Nm {
    bottom + CLEAR + LANDING / 2 + index as Nm * LINE_PITCH
}

fn channel_top(bottom: Nm, lines: usize) -> Nm {
    line(bottom, lines - 1) + LANDING / 2 + CLEAR
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Edge {
    Left,
    Right,
}

/// The cell under construction with the metal of every net that it holds,
/// the rows' pins included. A wire that would come nearer another net's
/// metal than the layer's spacing is refused, so a change of size that
/// crowds the routing fails the build instead of DRC.
struct Router {
    cell: Cell,
    wires: Vec<(Layer, Rect, String)>,
}

impl Router {
    fn new(cell: Cell) -> Router {
        Router { cell, wires: Vec::new() }
    }

    fn place(&mut self, name: &str, child: &Rc<Cell>, placement: Placement, nets: &[(&str, &str)]) -> Result<Placed, Error> {
        self.cell.add_instance(name, child.clone(), placement, nets)?;
        for pin in &child.pins {
            let net = nets.iter().find(|(port, _)| *port == pin.port).map(|(_, net)| net.to_string());
            let net = net.ok_or_else(|| Error::PortLeftOpen { instance: name.to_string(), port: pin.port.clone() })?;
            self.wires.push((pin.metal.drawing, placement.rect(&pin.rect), net));
        }
        Ok(Placed { cell: child.clone(), placement })
    }

    fn clash(&self, layer: Layer, rect: Rect, net: &str) -> Option<&str> {
        let space = if layer == tech::MET1 {
            rule::M1_SPACE
        } else if layer == tech::MET2 {
            rule::M2_SPACE
        } else {
            rule::M3_SPACE
        };
        let near = rect.grow(space);
        self.wires
            .iter()
            .find(|(other, wire, owner)| *other == layer && owner != net && near.overlaps(wire))
            .map(|(_, _, owner)| owner.as_str())
    }

    fn check(&self, layer: Layer, rect: Rect, net: &str) -> Result<(), Error> {
        match self.clash(layer, rect, net) {
            Some(other) => Err(Error::Layout(format!(
                "{}: {net} on {} at ({}, {}) nm comes nearer {other} than the spacing",
                self.cell.name, layer.name, rect.x0, rect.y0
            ))),
            None => Ok(()),
        }
    }

    fn add(&mut self, layer: Layer, rect: Rect, net: &str) -> Result<(), Error> {
        self.check(layer, rect, net)?;
        self.cell.add(layer, rect);
        self.wires.push((layer, rect, net.to_string()));
        Ok(())
    }

    fn pin(&mut self, metal: Metal, rect: Rect, net: &str) -> Result<(), Error> {
        self.check(metal.drawing, rect, net)?;
        self.cell.add_pin(net, metal, rect)?;
        self.wires.push((metal.drawing, rect, net.to_string()));
        Ok(())
    }

    /// A via1 with its met1 landing, under a via2 whose met2 landing it shares.
    fn via1(&mut self, at: Point, net: &str) -> Result<(), Error> {
        self.add(tech::MET1, Rect::centred(at.x, at.y, row::LANDING_WIDTH, row::LANDING_HEIGHT), net)?;
        self.cell.add(tech::VIA1, square(at, rule::VIA1_SIZE));
        Ok(())
    }

    fn via2(&mut self, at: Point, net: &str) -> Result<(), Error> {
        self.add(tech::MET2, square(at, LANDING), net)?;
        self.cell.add(tech::VIA2, square(at, rule::VIA2_SIZE));
        self.add(tech::MET3, square(at, LANDING), net)
    }

    /// A met3 wire as wide as the landings, so that a short one leaves no notch.
    fn vertical(x: Nm, from: Nm, to: Nm) -> Rect {
        Rect::new(x - LANDING / 2, from, x + LANDING / 2, to)
    }

    /// A met3 wire at x between via2s at two heights. Landings nearer than
    /// the met2 spacing are filled between.
    fn riser(&mut self, x: Nm, from: Nm, to: Nm, net: &str) -> Result<(), Error> {
        self.via2(Point::new(x, from), net)?;
        self.via2(Point::new(x, to), net)?;
        if (to - from).abs() < LANDING + rule::M2_SPACE {
            self.add(tech::MET2, Router::vertical(x, from, to), net)?;
        }
        self.add(tech::MET3, Router::vertical(x, from, to), net)
    }

    /// A met3 wire from a via2 at `from` into a strap at `to`.
    fn drop(&mut self, x: Nm, from: Nm, to: Nm, net: &str) -> Result<(), Error> {
        self.via2(Point::new(x, from), net)?;
        self.add(tech::MET3, Router::vertical(x, from, to), net)
    }

    fn free(&self, x: Nm, from: Nm, to: Nm, net: &str) -> bool {
        let ends = [Point::new(x, from), Point::new(x, to)];
        ends.iter().all(|&end| {
            self.clash(tech::MET2, square(end, LANDING), net).is_none()
                && self.clash(tech::MET3, square(end, LANDING), net).is_none()
        }) && self.clash(tech::MET3, Router::vertical(x, from, to), net).is_none()
    }

    /// The place nearest `prefer` along [x0, x1] where a riser from `from`
    /// to `to` meets no other net.
    fn search(&self, x0: Nm, x1: Nm, prefer: Nm, from: Nm, to: Nm, net: &str) -> Result<Nm, Error> {
        let mut offset = 0;
        while prefer - offset >= x0 || prefer + offset <= x1 {
            for x in [prefer - offset, prefer + offset] {
                if (x0..=x1).contains(&x) && self.free(x, from, to, net) {
                    return Ok(x);
                }
            }
            offset += STEP;
        }
        Err(Error::Layout(format!("{}: no room for a riser of {net} between x = {x0} and {x1} nm", self.cell.name)))
    }

    /// A riser from a row's track to a line, placed along the row's
    /// diffusion as near its middle as the wiring allows. Returns its x.
    fn track_to_line(&mut self, row: &Placed, port: &str, to: Nm, net: &str) -> Result<Nm, Error> {
        let track = row.pin(port)?;
        let span = row.diffusion()?;
        let (x0, x1) = (span.x0 + LANDING / 2, span.x1 - LANDING / 2);
        let x = self.search(x0, x1, snap((span.x0 + span.x1) / 2), middle(&track), to, net)?;
        self.riser(x, middle(&track), to, net)?;
        Ok(x)
    }

    /// A gate pad joined by a via stack and a riser to a line. Returns its x.
    fn pad_to_line(&mut self, row: &Placed, port: &str, to: Nm, net: &str) -> Result<Nm, Error> {
        let at = pad_point(row.pin(port)?);
        self.via1(at, net)?;
        self.riser(at.x, at.y, to, net)?;
        Ok(at.x)
    }

    /// A track drawn on in met2 to reach x.
    fn extend(&mut self, track: Rect, x: Nm, net: &str) -> Result<(), Error> {
        let rect = Rect::new(track.x0.min(x - LANDING / 2), track.y0, track.x1.max(x + LANDING / 2), track.y1);
        self.add(tech::MET2, rect, net)
    }

    /// Two tracks of neighbouring rows joined in the gap between them, by a
    /// riser where they lie at different heights.
    fn jog(&mut self, a: Rect, b: Rect, x: Nm, net: &str) -> Result<(), Error> {
        self.extend(a, x, net)?;
        self.extend(b, x, net)?;
        match middle(&a) == middle(&b) {
            true => Ok(()),
            false => self.riser(x, middle(&a), middle(&b), net),
        }
    }

    /// A met2 line over the risers' xs, drawn on to a pin at one edge.
    fn line(&mut self, y: Nm, xs: &[Nm], net: &str, edge: Edge, at: Nm) -> Result<(), Error> {
        let (first, last) = (xs.iter().min().copied().unwrap_or(at), xs.iter().max().copied().unwrap_or(at));
        let (wire, pin) = match edge {
            Edge::Left => (
                Rect::new(at, y - WIRE / 2, last + LANDING / 2, y + WIRE / 2),
                Rect::new(at, y - WIRE / 2, at + EDGE, y + WIRE / 2),
            ),
            Edge::Right => (
                Rect::new(first - LANDING / 2, y - WIRE / 2, at, y + WIRE / 2),
                Rect::new(at - EDGE, y - WIRE / 2, at, y + WIRE / 2),
            ),
        };
        self.pin(tech::M2, pin, net)?;
        self.add(tech::MET2, wire, net)
    }

    /// Via stacks from a ring's met1 side up to a strap over it.
    fn ring_vias(&mut self, side: Rect, net: &str) -> Result<(), Error> {
        let y = middle(&side);
        for x in along(side.x0 + RING_VIA_INSET, side.x1 - RING_VIA_INSET, RING_VIA_PITCH) {
            self.via1(Point::new(x, y), net)?;
            self.via2(Point::new(x, y), net)?;
        }
        Ok(())
    }

    /// Moves the cell to the origin and marks its boundary.
    fn finish(mut self) -> Result<Cell, Error> {
        let bbox = self.cell.bbox().ok_or_else(|| Error::Layout(format!("{} is empty", self.cell.name)))?;
        self.cell.translate(Point::new(-bbox.x0, -bbox.y0));
        let bbox = self.cell.bbox().ok_or_else(|| Error::Layout(format!("{} is empty", self.cell.name)))?;
        self.cell.add(tech::BOUNDARY, bbox);
        Ok(self.cell)
    }
}

/// An n-well over the gaps of a line of PMOS rows, so that their wells merge.
fn merge_wells(cell: &mut Cell, rows: &[&Placed]) {
    let boxes: Vec<Rect> = rows.iter().map(|row| row.bbox()).collect();
    let x0 = boxes.iter().map(|bbox| bbox.x0).min().unwrap_or(0);
    let x1 = boxes.iter().map(|bbox| bbox.x1).max().unwrap_or(0);
    let y0 = boxes.iter().map(|bbox| bbox.y0).max().unwrap_or(0);
    let y1 = boxes.iter().map(|bbox| bbox.y1).min().unwrap_or(0);
    cell.add(tech::NWELL, Rect::new(x0, y0, x1, y1));
}

/// The rows stacked bottom up as tail, NMOS cascodes round the input pair,
/// and PMOS cascodes round the load, with the pair, the tail and the load
/// centred on one axis and each cascode the mirror image of its twin.
///
/// Inter-row wiring is met3 upwards and met2 across. The tail current rises
/// from the tail to the pair's source, and the pair's and load's drains
/// jog to the cascodes in the gaps between rows. The outputs run up the
/// side channels. The input gates meet the input line between the tail and
/// the pair, and the cascode and load gates their lines between the NMOS
/// and PMOS rows. VSS is a strap over the tail's ring, with the other NMOS
/// rings joined to the tail's by met1, and VDD a strap over the PMOS rings.
impl Primitive for Ota {
    fn name(&self) -> String {
        "ota".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        ports(&OTA_PORTS)
    }

    fn build(&self) -> Result<Cell, Error> {
        let tail_cell = Rc::new(self.tail().cell()?);
        let pair_cell = Rc::new(self.pair().cell()?);
        let ncascode_cell = Rc::new(self.ncascode().cell()?);
        let pcascode_cell = Rc::new(self.pcascode().cell()?);
        let load_cell = Rc::new(self.load().cell()?);
        let mut router = Router::new(Cell::with_ports(&self.name(), &self.ports())?);

        // tail, then the pair and its cascodes with bottoms aligned
        let tail = router.place(
            "TAIL",
            &tail_cell,
            centred(&tail_cell, 0)?,
            &[("IN", "ITAIL"), ("OUT", "TAIL"), ("S", "VSS"), ("B", "VSS")],
        )?;
        let input_channel = tail.bbox().y1;
        let nmos = channel_top(input_channel, 1);
        let pair = router.place(
            "PAIR",
            &pair_cell,
            centred(&pair_cell, nmos)?,
            &[("DA", "X1"), ("DB", "X2"), ("GA", "INP"), ("GB", "INN"), ("S", "TAIL"), ("B", "VSS")],
        )?;
        let pair_reach = reach(&pair);
        let (left, right) = flanks(&ncascode_cell, pair_reach, nmos);
        let ncas_left =
            router.place("NCASL", &ncascode_cell, left, &[("D", "OUTN"), ("G", "VCASN"), ("S", "X1"), ("B", "VSS")])?;
        let ncas_right =
            router.place("NCASR", &ncascode_cell, right, &[("D", "OUTP"), ("G", "VCASN"), ("S", "X2"), ("B", "VSS")])?;

        // the load and its cascodes with tops aligned
        let gate_channel = [&pair, &ncas_left, &ncas_right].iter().map(|row| row.bbox().y1).max().unwrap_or(nmos);
        let pmos_top = channel_top(gate_channel, 3) + extent(&load_cell).height().max(extent(&pcascode_cell).height());
        let load = router.place(
            "LOAD",
            &load_cell,
            centred(&load_cell, pmos_top - extent(&load_cell).height())?,
            &[("DA", "Y1"), ("DB", "Y2"), ("GA", "CMFB"), ("GB", "CMFB"), ("S", "VDD"), ("B", "VDD")],
        )?;
        let load_reach = reach(&load);
        let (left, right) = flanks(&pcascode_cell, load_reach, pmos_top - extent(&pcascode_cell).height());
        let pcas_left =
            router.place("PCASL", &pcascode_cell, left, &[("D", "OUTN"), ("G", "VCASP"), ("S", "Y1"), ("B", "VDD")])?;
        let pcas_right =
            router.place("PCASR", &pcascode_cell, right, &[("D", "OUTP"), ("G", "VCASP"), ("S", "Y2"), ("B", "VDD")])?;
        merge_wells(&mut router.cell, &[&pcas_left, &load, &pcas_right]);

        // side channels and edges
        let outn = ncas_left.bbox().x0.min(pcas_left.bbox().x0) - CLEAR - LANDING / 2;
        let outp = ncas_right.bbox().x1.max(pcas_right.bbox().x1) + CLEAR + LANDING / 2;
        let left_edge = tail.bbox().x0.min(outn - LANDING / 2) - EDGE;
        let right_edge = tail.bbox().x1.max(outp + LANDING / 2) + EDGE;

        // tail current
        for x in spread(pair.diffusion()?, 3) {
            router.riser(x, middle(&tail.pin("OUT")?), middle(&pair.pin("S")?), "TAIL")?;
        }
        router.extend(tail.pin("IN")?, left_edge + LANDING / 2, "ITAIL")?;
        let itail = tail.pin("IN")?;
        router.pin(tech::M2, Rect::new(left_edge, itail.y0, left_edge + EDGE, itail.y1), "ITAIL")?;

        // drains to the cascodes
        router.jog(ncas_left.pin("S")?, pair.pin("DA")?, -pair_reach - GAP / 2, "X1")?;
        router.jog(ncas_right.pin("S")?, pair.pin("DB")?, pair_reach + GAP / 2, "X2")?;
        router.jog(pcas_left.pin("S")?, load.pin("DA")?, -load_reach - GAP / 2, "Y1")?;
        router.jog(pcas_right.pin("S")?, load.pin("DB")?, load_reach + GAP / 2, "Y2")?;

        // outputs up the side channels, out to the edges between the rows
        let y = snap((gate_channel + channel_top(gate_channel, 3)) / 2);
        for (net, x, ncas, pcas, pin) in [
            ("OUTN", outn, &ncas_left, &pcas_left, Rect::new(left_edge, y - WIRE / 2, left_edge + EDGE, y + WIRE / 2)),
            ("OUTP", outp, &ncas_right, &pcas_right, Rect::new(right_edge - EDGE, y - WIRE / 2, right_edge, y + WIRE / 2)),
        ] {
            let (low, high) = (ncas.pin("D")?, pcas.pin("D")?);
            router.extend(low, x, net)?;
            router.extend(high, x, net)?;
            router.riser(x, middle(&low), middle(&high), net)?;
            router.add(tech::MET3, Rect::new(pin.x0.min(x), pin.y0, pin.x1.max(x), pin.y1), net)?;
            router.pin(tech::M3, pin, net)?;
        }

        // input gates
        let y = line(input_channel, 0);
        let x = router.pad_to_line(&pair, "GA", y, "INP")?;
        router.line(y, &[x], "INP", Edge::Left, left_edge)?;
        let x = router.pad_to_line(&pair, "GB", y, "INN")?;
        router.line(y, &[x], "INN", Edge::Right, right_edge)?;

        // cascode and load gates
        let mut xs: BTreeMap<&str, Vec<Nm>> = BTreeMap::new();
        for (index, net, rows) in [
            (0, "VCASN", [(&ncas_left, "G"), (&ncas_right, "G")]),
            (1, "CMFB", [(&load, "GA"), (&load, "GB")]),
            (2, "VCASP", [(&pcas_left, "G"), (&pcas_right, "G")]),
        ] {
            for (row, port) in rows {
                let x = router.pad_to_line(row, port, line(gate_channel, index), net)?;
                xs.entry(net).or_default().push(x);
            }
        }
        router.line(line(gate_channel, 0), &xs["VCASN"], "VCASN", Edge::Left, left_edge)?;
        router.line(line(gate_channel, 1), &xs["CMFB"], "CMFB", Edge::Left, left_edge)?;
        router.line(line(gate_channel, 2), &xs["VCASP"], "VCASP", Edge::Right, right_edge)?;

        // VSS strap over the tail's ring, the NMOS rings joined to it in met1
        let side = tail.ring_bottom()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y1 - STRAP, right_edge, side.y1), "VSS")?;
        router.ring_vias(side, "VSS")?;
        for x in spread(tail.diffusion()?, 4) {
            router.drop(x, middle(&tail.pin("S")?), middle(&side), "VSS")?;
        }
        let mut plate = Rect::new(ncas_left.ring()?.x0, tail.ring_top()?.y0, ncas_right.ring()?.x1, pair.ring_bottom()?.y1);
        for row in [&ncas_left, &ncas_right] {
            plate.y1 = plate.y1.min(row.ring_bottom()?.y1);
        }
        router.add(tech::MET1, plate, "VSS")?;

        // VDD strap over the PMOS rings
        let side = load.ring_top()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y0, right_edge, side.y0 + STRAP), "VDD")?;
        for row in [&pcas_left, &load, &pcas_right] {
            router.ring_vias(row.ring_top()?, "VDD")?;
        }
        for x in spread(load.diffusion()?, 3) {
            router.drop(x, middle(&load.pin("S")?), middle(&side), "VDD")?;
        }

        router.finish()
    }
}

/// The NMOS rows in a line along the bottom and the PMOS rows along the
/// top, with a channel of met2 lines between them for the nets that cross
/// from one line to the other or leave the cell. NMID and PMID jog between
/// neighbouring rows, ITAIL1 leaves along its track, and the straps are
/// those of the OTA.
impl Primitive for Bias {
    fn name(&self) -> String {
        "ota_bias".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        ports(&BIAS_PORTS)
    }

    fn build(&self) -> Result<Cell, Error> {
        let nmirror = Rc::new(self.ibias_mirror().cell()?);
        let sink = Rc::new(self.vcasp_sink().cell()?);
        let ndiode = Rc::new(self.vcasn_diode().cell()?);
        let nbottom = Rc::new(self.vcasn_bottom().cell()?);
        let source = Rc::new(self.source().cell()?);
        let pdiode = Rc::new(self.vcasp_diode().cell()?);
        let ptop = Rc::new(self.vcasp_top().cell()?);
        let pmirror = Rc::new(self.vbp_mirror().cell()?);
        let mut router = Router::new(Cell::with_ports(&self.name(), &self.ports())?);

        // NMOS line, bottoms aligned
        let nmos = [
            ("NMIRROR", &nmirror, [("IN", "IBIAS"), ("OUT", "VBP"), ("S", "VSS"), ("B", "VSS")]),
            ("SINK", &sink, [("D", "VCASP"), ("G", "IBIAS"), ("S", "VSS"), ("B", "VSS")]),
            ("NDIODE", &ndiode, [("D", "VCASN"), ("G", "VCASN"), ("S", "NMID"), ("B", "VSS")]),
            ("NBOTTOM", &nbottom, [("D", "NMID"), ("G", "VCASN"), ("S", "VSS"), ("B", "VSS")]),
        ];
        let mut x = 0;
        let mut low = Vec::new();
        for (name, cell, nets) in nmos {
            low.push(router.place(name, cell, Placement::at(Point::new(x, 0)), &nets)?);
            x += extent(cell).width() + GAP;
        }

        // PMOS line, tops aligned
        let channel = low.iter().map(|row| row.bbox().y1).max().unwrap_or(0);
        let pmos = [
            ("SOURCE1", &source, [("D", "ITAIL2"), ("G", "VBP"), ("S", "VDD"), ("B", "VDD")]),
            ("SOURCE2", &source, [("D", "VCASN"), ("G", "VBP"), ("S", "VDD"), ("B", "VDD")]),
            ("PDIODE", &pdiode, [("D", "VCASP"), ("G", "VCASP"), ("S", "PMID"), ("B", "VDD")]),
            ("PTOP", &ptop, [("D", "PMID"), ("G", "VCASP"), ("S", "VDD"), ("B", "VDD")]),
            ("PMIRROR", &pmirror, [("IN", "VBP"), ("OUT", "ITAIL1"), ("S", "VDD"), ("B", "VDD")]),
        ];
        let lines = ["IBIAS", "VBP", "VCASN", "VCASP", "ITAIL2"];
        let top = channel_top(channel, lines.len()) + pmos.iter().map(|(_, cell, _)| extent(cell).height()).max().unwrap_or(0);
        let mut x = 0;
        let mut high = Vec::new();
        for (name, cell, nets) in pmos {
            high.push(router.place(name, cell, Placement::at(Point::new(x, top - extent(cell).height())), &nets)?);
            x += extent(cell).width() + GAP;
        }
        merge_wells(&mut router.cell, &high.iter().collect::<Vec<_>>());
        let (nmirror, sink, ndiode, nbottom) = (&low[0], &low[1], &low[2], &low[3]);
        let (source1, source2, pdiode, ptop, pmirror) = (&high[0], &high[1], &high[2], &high[3], &high[4]);

        // edges
        let all: Vec<Rect> = low.iter().chain(high.iter()).map(|row| row.bbox()).collect();
        let left_edge = all.iter().map(|bbox| bbox.x0).min().unwrap_or(0) - EDGE;
        let right_edge = all.iter().map(|bbox| bbox.x1).max().unwrap_or(0) + EDGE;
        let y = |net: &str| line(channel, lines.iter().position(|line| *line == net).unwrap_or(0));

        // gate pads first, since their places are fixed
        let mut xs: BTreeMap<&str, Vec<Nm>> = BTreeMap::new();
        for (row, net) in [
            (sink, "IBIAS"),
            (ndiode, "VCASN"),
            (nbottom, "VCASN"),
            (source1, "VBP"),
            (source2, "VBP"),
            (pdiode, "VCASP"),
            (ptop, "VCASP"),
        ] {
            let x = router.pad_to_line(row, "G", y(net), net)?;
            xs.entry(net).or_default().push(x);
        }

        // mid nodes between neighbours
        let gap = |a: &Placed, b: &Placed| snap((a.bbox().x1 + b.bbox().x0) / 2);
        router.jog(ndiode.pin("S")?, nbottom.pin("D")?, gap(ndiode, nbottom), "NMID")?;
        router.jog(pdiode.pin("S")?, ptop.pin("D")?, gap(pdiode, ptop), "PMID")?;

        // tracks to the lines
        for (row, port, net) in [
            (nmirror, "IN", "IBIAS"),
            (nmirror, "OUT", "VBP"),
            (sink, "D", "VCASP"),
            (ndiode, "D", "VCASN"),
            (source1, "D", "ITAIL2"),
            (source2, "D", "VCASN"),
            (pdiode, "D", "VCASP"),
            (pmirror, "IN", "VBP"),
        ] {
            let x = router.track_to_line(row, port, y(net), net)?;
            xs.entry(net).or_default().push(x);
        }
        for net in lines {
            router.line(y(net), &xs[net], net, Edge::Left, left_edge)?;
        }
        let itail = pmirror.pin("OUT")?;
        router.extend(itail, right_edge - LANDING / 2, "ITAIL1")?;
        router.pin(tech::M2, Rect::new(right_edge - EDGE, itail.y0, right_edge, itail.y1), "ITAIL1")?;

        // VSS strap over the NMOS rings
        let side = nmirror.ring_bottom()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y1 - STRAP, right_edge, side.y1), "VSS")?;
        for row in &low {
            router.ring_vias(row.ring_bottom()?, "VSS")?;
        }
        for row in [nmirror, sink, nbottom] {
            let track = row.pin("S")?;
            let span = row.diffusion()?;
            let x = router.search(
                span.x0 + LANDING / 2,
                span.x1 - LANDING / 2,
                snap((span.x0 + span.x1) / 2),
                middle(&track),
                middle(&side),
                "VSS",
            )?;
            router.drop(x, middle(&track), middle(&side), "VSS")?;
        }

        // VDD strap over the PMOS rings
        let side = source1.ring_top()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y0, right_edge, side.y0 + STRAP), "VDD")?;
        for row in &high {
            router.ring_vias(row.ring_top()?, "VDD")?;
        }
        for row in [source1, source2, ptop, pmirror] {
            let track = row.pin("S")?;
            let span = row.diffusion()?;
            let x = router.search(
                span.x0 + LANDING / 2,
                span.x1 - LANDING / 2,
                snap((span.x0 + span.x1) / 2),
                middle(&track),
                middle(&side),
                "VDD",
            )?;
            router.drop(x, middle(&track), middle(&side), "VDD")?;
        }

        router.finish()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A router holding one met3 wire of net A, 400 nm wide, round x = 0
    /// from the left and right of the axis by the given amounts.
    fn blocked(left: Nm, right: Nm) -> Router {
        let mut router = Router::new(Cell::new("test"));
        router.add(tech::MET3, Rect::new(-left, 0, right, 2000), "A").unwrap();
        router
    }

    #[test]
    fn a_wire_at_the_spacing_is_taken_and_one_nearer_is_refused() {
        let mut router = blocked(200, 200);
        router.add(tech::MET3, Rect::new(500, 0, 800, 2000), "B").unwrap();
        let error = router.add(tech::MET3, Rect::new(-795, 0, -495, 2000), "C").unwrap_err().to_string();
        assert!(error.contains("C on met3") && error.contains("nearer A"), "{error}");
        router.add(tech::MET3, Rect::new(-500, 0, -200, 2000), "A").unwrap();
        router.add(tech::MET2, Rect::new(-200, 0, 200, 2000), "C").unwrap();
    }

    #[test]
    fn the_search_takes_the_nearer_free_side() {
        // a riser's met3 is 370 nm wide and keeps 300 nm from the wire
        assert_eq!(blocked(200, 250).search(-3000, 3000, 0, 0, 1000, "B").unwrap(), -700);
        assert_eq!(blocked(250, 200).search(-3000, 3000, 0, 0, 1000, "B").unwrap(), 700);
        assert_eq!(blocked(200, 200).search(-3000, 3000, 0, 0, 1000, "B").unwrap(), -700);
        assert_eq!(blocked(200, 200).search(-3000, 3000, 2000, 0, 1000, "B").unwrap(), 2000);
    }

    #[test]
    fn a_span_with_no_room_is_refused() {
        let error = blocked(200, 200).search(-650, 650, 0, 0, 1000, "B").unwrap_err().to_string();
        assert!(error.contains("no room for a riser of B"), "{error}");
        blocked(200, 200).search(-700, 650, 0, 0, 1000, "B").unwrap();
    }
}
