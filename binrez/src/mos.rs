use crate::cell::{Cell, Device, Direction, Pin, Port, Primitive, Usage, Value};
use crate::error::Error;
use crate::geom::{Nm, Point, Rect, GRID};
use crate::guard::{self, GuardRing};
use crate::pattern::Pattern;
use crate::tech::{self, rule};

/// The kit's least drawn width of a 1.8 V transistor.
pub const MIN_WIDTH: Nm = 420;
pub const MIN_LENGTH: Nm = 150;

/// Geometry of a row, relative to its diffusion, which runs from y = 0 to
/// the finger width and starts at x = 0 with the leftmost strip.
pub mod row {
    use super::Nm;

    /// Diffusion between two gates, wide enough for a contact with 70 nm to
    /// each gate, a little over licon.11.
    pub const STRIP: Nm = 310;
    pub const CONTACT_INSET: Nm = 70;
    /// Contacts keep this far inside the diffusion along the finger (licon.5c).
    pub const CONTACT_END: Nm = 60;
    /// Poly beyond the diffusion where a finger ends (poly.8).
    pub const ENDCAP: Nm = 130;
    /// A gate bar keeps 220 nm from the endcaps of the other gate's fingers,
    /// which poly.2 asks to be 210 nm.
    pub const BAR_GAP: Nm = ENDCAP + 220;
    pub const BAR_HEIGHT: Nm = 270;
    pub const POLY_LICON_ENCLOSURE: Nm = 50;
    pub const POLY_LICON_END: Nm = 80;
    pub const NPC_ENCLOSURE: Nm = 100;
    /// met2 tracks start this far above the diffusion, clear of the gate pads.
    pub const TRACK_START: Nm = 800;
    pub const TRACK_WIDTH: Nm = 290;
    pub const TRACK_PITCH: Nm = 480;
    /// A gate pad's met1 keeps this far left of the leftmost strip (or right
    /// of the rightmost), so that the via pads beside it keep 155 nm.
    pub const PAD_GAP: Nm = 130;
    pub const PAD_WIDTH: Nm = 290;
    pub const PAD_HEIGHT: Nm = 290;
    /// met2 beyond the outermost via or pad at the ends of a track.
    pub const TRACK_END: Nm = 175;
    /// Everything of the row keeps this far inside the guard ring's box.
    pub const MARGIN: Nm = 400;
    /// met1 strap over a column of mcons, 30 nm beyond them on each side.
    pub const STRAP_WIDTH: Nm = 230;
    /// met1 under a via1, 55 nm beyond it across the strap and 85 nm along it.
    pub const LANDING_WIDTH: Nm = 260;
    pub const LANDING_HEIGHT: Nm = 320;
    /// A dummy's gate contact sits this far above the highest track.
    pub const DUMMY_CONTACT_GAP: Nm = 200;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    Nfet,
    Pfet,
}

impl Flavour {
    pub fn model(&self) -> &'static str {
        match self {
            Flavour::Nfet => "sky130_fd_pr__nfet_01v8",
            Flavour::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    fn implant(&self) -> tech::Layer {
        match self {
            Flavour::Nfet => tech::NSDM,
            Flavour::Pfet => tech::PSDM,
        }
    }

    fn ring(&self) -> guard::Kind {
        match self {
            Flavour::Nfet => guard::Kind::PTap,
            Flavour::Pfet => guard::Kind::NTap,
        }
    }

    fn body_usage(&self) -> Usage {
        match self {
            Flavour::Nfet => Usage::Ground,
            Flavour::Pfet => Usage::Power,
        }
    }
}

/// Width and length of one finger.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Finger {
    pub width: Nm,
    pub length: Nm,
}

impl Finger {
    pub const fn new(width: Nm, length: Nm) -> Self {
        Finger { width, length }
    }

    fn check(&self, cell: &str) -> Result<(), Error> {
        if self.width < MIN_WIDTH {
            return Err(Error::Mos(format!(
                "{cell}: a finger {} nm wide is under the kit's minimum of {MIN_WIDTH} nm",
                self.width
            )));
        }
        if self.length < MIN_LENGTH {
            return Err(Error::Mos(format!(
                "{cell}: a gate {} nm long is under the kit's minimum of {MIN_LENGTH} nm",
                self.length
            )));
        }
        if self.width % GRID != 0 || self.length % GRID != 0 {
            return Err(Error::Mos(format!("{cell}: a finger of {} nm by {} nm is off the 5 nm grid", self.width, self.length)));
        }
        Ok(())
    }
}

/// The order of the two-finger units of a pair or a mirror along the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Arrangement {
    /// Mirror-symmetric about the row's centre, so that both devices share
    /// one centroid: A B B A for equal devices.
    Abba,
    /// Units alternate, spread evenly where the counts differ.
    Interdigitated,
}

/// One transistor of W, L and a finger count, with a dummy finger at each
/// end of its row.
#[derive(Clone, Debug)]
pub struct Mos {
    pub name: String,
    pub flavour: Flavour,
    pub finger: Finger,
    pub fingers: usize,
}

/// Two matched transistors A and B with a common source, each of `fingers`
/// fingers in two-finger units that share their drain.
#[derive(Clone, Debug)]
pub struct Pair {
    pub name: String,
    pub flavour: Flavour,
    pub finger: Finger,
    pub fingers: usize,
    pub arrangement: Arrangement,
}

/// A current mirror: a diode-connected reference of `fingers` fingers and an
/// output of `ratio` times as many, with common gates and sources.
#[derive(Clone, Debug)]
pub struct Mirror {
    pub name: String,
    pub flavour: Flavour,
    pub finger: Finger,
    pub fingers: usize,
    pub ratio: usize,
    pub arrangement: Arrangement,
}

impl Mos {
    pub fn new(name: &str, flavour: Flavour, finger: Finger, fingers: usize) -> Self {
        Mos { name: name.to_string(), flavour, finger, fingers }
    }
}

impl Pair {
    pub fn new(name: &str, flavour: Flavour, finger: Finger, fingers: usize, arrangement: Arrangement) -> Self {
        Pair { name: name.to_string(), flavour, finger, fingers, arrangement }
    }

    /// The order of the units of A and B along the row.
    pub fn pattern(&self) -> Result<Pattern, Error> {
        let units = units(&self.name, self.fingers, "a pair")?;
        order(&self.name, units, units, self.arrangement)
    }
}

impl Mirror {
    #[allow(clippy::too_many_arguments)]
    pub fn new(name: &str, flavour: Flavour, finger: Finger, fingers: usize, ratio: usize, arrangement: Arrangement) -> Self {
        Mirror { name: name.to_string(), flavour, finger, fingers, ratio, arrangement }
    }

    /// The order of the units of the reference (A) and the output (B).
    pub fn pattern(&self) -> Result<Pattern, Error> {
        if self.ratio == 0 {
            return Err(Error::Mos(format!("{}: a mirror needs a ratio of at least 1", self.name)));
        }
        let units = units(&self.name, self.fingers, "a mirror")?;
        order(&self.name, units, units * self.ratio, self.arrangement)
    }
}

/// Two-finger units of a device in a pair or a mirror.
fn units(cell: &str, fingers: usize, what: &str) -> Result<usize, Error> {
    some_finger(cell, fingers)?;
    if !fingers.is_multiple_of(2) {
        return Err(Error::Mos(format!(
            "{cell}: {what} draws each device in two-finger units that share the drain, and {fingers} is odd; give an even finger count"
        )));
    }
    Ok(fingers / 2)
}

fn some_finger(cell: &str, fingers: usize) -> Result<(), Error> {
    match fingers {
        0 => Err(Error::Mos(format!("{cell}: a device needs at least one finger"))),
        _ => Ok(()),
    }
}

/// A one-row pattern of `a` units of A and `b` of B.
fn order(cell: &str, a: usize, b: usize, arrangement: Arrangement) -> Result<Pattern, Error> {
    let sequence: Vec<usize> = match arrangement {
        Arrangement::Interdigitated if a == b => (0..a + b).map(|index| index % 2).collect(),
        Arrangement::Interdigitated => spread(a, b),
        Arrangement::Abba if a == b => {
            if !a.is_multiple_of(2) {
                return Err(Error::Mos(format!(
                    "{cell}: ABBA needs an even number of two-finger units a side, so fingers in fours, not {}",
                    2 * a
                )));
            }
            (0..a + b).map(|index| [0, 1, 1, 0][index % 4]).collect()
        }
        Arrangement::Abba => {
            if a % 2 == 1 && b % 2 == 1 {
                return Err(Error::Mos(format!(
                    "{cell}: {a} and {b} units are both odd, so no row of them is symmetric about its centre"
                )));
            }
            let half = spread(a / 2, b / 2);
            let mut sequence = half.clone();
            if a % 2 == 1 {
                sequence.push(0);
            }
            if b % 2 == 1 {
                sequence.push(1);
            }
            sequence.extend(half.iter().rev());
            sequence
        }
    };
    let pattern = Pattern::new(1, sequence.len(), &["A", "B"], sequence.into_iter().map(Some).collect())?;
    if arrangement == Arrangement::Abba && !pattern.is_common_centroid() {
        return Err(Error::NotCommonCentroid(format!("{cell}: the row {}", pattern.to_text().lines().next().unwrap_or(""))));
    }
    Ok(pattern)
}

/// `a` units of A spread evenly among `b` units of B, each A in the middle
/// of its share of the row.
fn spread(a: usize, b: usize) -> Vec<usize> {
    let total = a + b;
    let mut sequence = vec![1; total];
    for k in 0..a {
        sequence[(2 * k + 1) * total / (2 * a)] = 0;
    }
    sequence
}

/// Which side of the row a gate's bar lies on, with its pad at the left end
/// of the top bar and the right end of the bottom bar.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Top,
    Bottom,
}

#[derive(Clone, Debug)]
struct Gate {
    net: String,
    side: Side,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Gate(usize),
    Dummy,
}

/// A row as fingers and the strips between them. Strip i lies left of finger
/// i, and every strip rises in met1 to the track of its net.
#[derive(Clone, Debug)]
struct Plan {
    name: String,
    flavour: Flavour,
    finger: Finger,
    fingers: Vec<Role>,
    strips: Vec<usize>,
    tracks: Vec<String>,
    gates: Vec<Gate>,
    /// A gate whose pad rises to a track, as a mirror's gates join its input.
    gate_on_track: Option<(usize, usize)>,
    body: String,
    devices: Vec<Device>,
}

impl Plan {
    /// A row of two-finger units in pattern order between two dummies. Each
    /// unit is strip S, finger, drain, finger, strip S, and neighbours share
    /// the source strip.
    fn units(
        pattern: &Pattern,
        gate_of: [usize; 2],
        drain_track: [usize; 2],
        source_track: usize,
    ) -> Result<(Vec<Role>, Vec<usize>), Error> {
        let mut fingers = vec![Role::Dummy];
        let mut strips = vec![source_track];
        for col in 0..pattern.cols() {
            let site = crate::pattern::Site { row: 0, col };
            let device = pattern.at(site).ok_or_else(|| Error::Mos(format!("unit {col} of the row is left spare")))?;
            fingers.extend([Role::Gate(gate_of[device]), Role::Gate(gate_of[device])]);
            strips.extend([source_track, drain_track[device]]);
        }
        strips.push(source_track);
        fingers.push(Role::Dummy);
        strips.push(source_track);
        Ok((fingers, strips))
    }

    /// A row on the body net B, with no gate pad on a track.
    fn new(
        name: &str,
        flavour: Flavour,
        finger: Finger,
        (fingers, strips): (Vec<Role>, Vec<usize>),
        tracks: &[&str],
        gates: &[(&str, Side)],
        devices: Vec<Device>,
    ) -> Plan {
        Plan {
            name: name.to_string(),
            flavour,
            finger,
            fingers,
            strips,
            tracks: tracks.iter().map(|net| net.to_string()).collect(),
            gates: gates.iter().map(|(net, side)| Gate { net: net.to_string(), side: *side }).collect(),
            gate_on_track: None,
            body: "B".to_string(),
            devices,
        }
    }
}

/// One device record a finger, named by the device and the finger's count,
/// so that a simulation of the schematic draws mismatch finger by finger as
/// it does on the extracted netlist. An `m` would share one draw among them.
fn device(name: &str, flavour: Flavour, finger: Finger, nets: [&str; 4], count: usize) -> Vec<Device> {
    (0..count)
        .map(|index| {
            Device::new(&format!("{name}{index}"), flavour.model())
                .terminal("d", nets[0])
                .terminal("g", nets[1])
                .terminal("s", nets[2])
                .terminal("b", nets[3])
                .parameter("W", Value::Length(finger.width))
                .parameter("L", Value::Length(finger.length))
        })
        .collect()
}

fn port(name: &str) -> Port {
    Port::new(name, Direction::Inout, Usage::Signal)
}

impl Primitive for Mos {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Vec<Port> {
        vec![port("D"), port("G"), port("S"), Port::new("B", Direction::Inout, self.flavour.body_usage())]
    }

    fn build(&self) -> Result<Cell, Error> {
        self.finger.check(&self.name)?;
        some_finger(&self.name, self.fingers)?;

        // strips alternate source and drain from the left
        let (source, drain) = (0, 1);
        let mut fingers = vec![Role::Dummy];
        let mut strips = vec![source, source];
        for index in 0..self.fingers {
            fingers.push(Role::Gate(0));
            strips.push(if index % 2 == 0 { drain } else { source });
        }
        fingers.push(Role::Dummy);
        strips.push(*strips.last().unwrap_or(&source));

        let devices = device("M", self.flavour, self.finger, ["D", "G", "S", "B"], self.fingers);
        let plan = Plan::new(&self.name, self.flavour, self.finger, (fingers, strips), &["S", "D"], &[("G", Side::Top)], devices);
        draw(&plan, &self.ports())
    }
}

impl Primitive for Pair {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Vec<Port> {
        let mut ports: Vec<Port> = ["DA", "DB", "GA", "GB", "S"].iter().map(|name| port(name)).collect();
        ports.push(Port::new("B", Direction::Inout, self.flavour.body_usage()));
        ports
    }

    fn build(&self) -> Result<Cell, Error> {
        self.finger.check(&self.name)?;
        let pattern = self.pattern()?;
        let row = Plan::units(&pattern, [0, 1], [1, 2], 0)?;
        let devices = [
            device("MA", self.flavour, self.finger, ["DA", "GA", "S", "B"], self.fingers),
            device("MB", self.flavour, self.finger, ["DB", "GB", "S", "B"], self.fingers),
        ]
        .concat();
        let gates = [("GA", Side::Top), ("GB", Side::Bottom)];
        let plan = Plan::new(&self.name, self.flavour, self.finger, row, &["S", "DA", "DB"], &gates, devices);
        draw(&plan, &self.ports())
    }
}

impl Primitive for Mirror {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Vec<Port> {
        vec![port("IN"), port("OUT"), port("S"), Port::new("B", Direction::Inout, self.flavour.body_usage())]
    }

    fn build(&self) -> Result<Cell, Error> {
        self.finger.check(&self.name)?;
        let pattern = self.pattern()?;
        let row = Plan::units(&pattern, [0, 0], [1, 2], 0)?;
        let devices = [
            device("MREF", self.flavour, self.finger, ["IN", "IN", "S", "B"], self.fingers),
            device("MOUT", self.flavour, self.finger, ["OUT", "IN", "S", "B"], self.fingers * self.ratio),
        ]
        .concat();
        let mut plan = Plan::new(&self.name, self.flavour, self.finger, row, &["S", "IN", "OUT"], &[("IN", Side::Top)], devices);
        plan.gate_on_track = Some((0, 1));
        draw(&plan, &self.ports())
    }
}

fn snap(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Starts of `size` cuts at `pitch` centred in [start, end], none if the
/// span is too short.
fn cuts(start: Nm, end: Nm, size: Nm, pitch: Nm) -> Vec<Nm> {
    let span = end - start;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let first = start + snap((span - size - (count - 1) * pitch) / 2);
    (0..count).map(|index| first + index * pitch).collect()
}

/// A via1 with its met1 and met2 landings centred on a point.
fn via1(cell: &mut Cell, centre: Point) {
    let half = rule::VIA1_SIZE / 2;
    cell.add(tech::VIA1, Rect::new(centre.x - half, centre.y - half, centre.x + half, centre.y + half));
    cell.add(tech::MET1, Rect::centred(centre.x, centre.y, row::LANDING_WIDTH, row::LANDING_HEIGHT));
}

fn draw(plan: &Plan, ports: &[Port]) -> Result<Cell, Error> {
    use row::*;

    let mut cell = Cell::with_ports(&plan.name, ports)?;
    let Finger { width, length } = plan.finger;
    let pitch = STRIP + length;
    let strip_x = |index: usize| index as Nm * pitch;
    let finger_x = |index: usize| strip_x(index) + STRIP;
    let right = strip_x(plan.fingers.len()) + STRIP;

    // diffusion and implant
    let diffusion = Rect::new(0, 0, right, width);
    cell.add(tech::DIFF, diffusion);
    cell.add(plan.flavour.implant(), diffusion.grow(rule::IMPLANT_TAP_ENCLOSURE));

    // tracks above the gate bars
    let track = |index: usize| {
        let y0 = width + TRACK_START + index as Nm * TRACK_PITCH;
        Rect::new(-PAD_GAP - PAD_WIDTH - TRACK_END, y0, right + TRACK_END, y0 + TRACK_WIDTH)
    };
    for (index, net) in plan.tracks.iter().enumerate() {
        cell.add_pin(net, tech::M2, track(index))?;
    }
    let top = track(plan.tracks.len() - 1).y1;

    // contacted strips rising to their tracks
    for (index, &net) in plan.strips.iter().enumerate() {
        let x0 = strip_x(index) + CONTACT_INSET;
        let licons = cuts(CONTACT_END, width - CONTACT_END, rule::LICON_SIZE, rule::LICON_SIZE + rule::LICON_SPACE);
        for &y in &licons {
            cell.add(tech::LICON, Rect::new(x0, y, x0 + rule::LICON_SIZE, y + rule::LICON_SIZE));
        }
        let (first, last) = (licons[0], licons[licons.len() - 1] + rule::LICON_SIZE);
        let li = Rect::new(x0, first - rule::LI_LICON_ENCLOSURE, x0 + rule::LICON_SIZE, last + rule::LI_LICON_ENCLOSURE);
        cell.add(tech::LI, li);
        let mcons = cuts(li.y0, li.y1, rule::MCON_SIZE, rule::MCON_SIZE + rule::MCON_SPACE);
        for &y in &mcons {
            cell.add(tech::MCON, Rect::new(x0, y, x0 + rule::MCON_SIZE, y + rule::MCON_SIZE));
        }
        let landing = Point::new(x0 + rule::LICON_SIZE / 2, track(net).centre().y);
        let enclosure = (STRAP_WIDTH - rule::MCON_SIZE) / 2;
        cell.add(
            tech::MET1,
            Rect::new(x0 - enclosure, mcons[0] - rule::M1_MCON_ENCLOSURE, x0 + rule::MCON_SIZE + enclosure, landing.y),
        );
        via1(&mut cell, landing);
    }

    // gate fingers, bars, contacts and pads
    for (gate_index, gate) in plan.gates.iter().enumerate() {
        let own: Vec<usize> = (0..plan.fingers.len()).filter(|&index| plan.fingers[index] == Role::Gate(gate_index)).collect();
        let (Some(&first), Some(&last)) = (own.first(), own.last()) else {
            return Err(Error::Mos(format!("{}: gate {} has no finger", plan.name, gate.net)));
        };
        let (mut x0, mut x1) = (finger_x(first), finger_x(last) + length);
        let least = rule::LICON_SIZE + 2 * POLY_LICON_END;
        if x1 - x0 < least {
            let middle = snap((x0 + x1) / 2);
            (x0, x1) = (middle - least / 2, middle - least / 2 + least);
        }
        let (bar, finger_span) = match gate.side {
            Side::Top => (Rect::new(x0, width + BAR_GAP, x1, width + BAR_GAP + BAR_HEIGHT), (-ENDCAP, width + BAR_GAP)),
            Side::Bottom => (Rect::new(x0, -BAR_GAP - BAR_HEIGHT, x1, -BAR_GAP), (-BAR_GAP, width + ENDCAP)),
        };
        cell.add(tech::POLY, bar);
        for &index in &own {
            cell.add(tech::POLY, Rect::new(finger_x(index), finger_span.0, finger_x(index) + length, finger_span.1));
        }
        let y0 = bar.y0 + POLY_LICON_ENCLOSURE;
        let contacts =
            cuts(bar.x0 + POLY_LICON_END, bar.x1 - POLY_LICON_END, rule::LICON_SIZE, rule::LICON_SIZE + rule::LICON_SPACE);
        for &x in &contacts {
            cell.add(tech::LICON, Rect::new(x, y0, x + rule::LICON_SIZE, y0 + rule::LICON_SIZE));
        }
        let (c0, c1) = (contacts[0], contacts[contacts.len() - 1] + rule::LICON_SIZE);
        cell.add(tech::NPC, Rect::new(c0, y0, c1, y0 + rule::LICON_SIZE).grow(NPC_ENCLOSURE));

        // pad beyond the row's end, joined by li1 along the bar
        let pad = match gate.side {
            Side::Top => Rect::new(-PAD_GAP - PAD_WIDTH, 0, -PAD_GAP, PAD_HEIGHT),
            Side::Bottom => Rect::new(right + PAD_GAP, 0, right + PAD_GAP + PAD_WIDTH, PAD_HEIGHT),
        };
        let pad = pad.translate(Point::new(0, y0 + rule::LICON_SIZE / 2 - PAD_HEIGHT / 2));
        let mcon_x = pad.x0 + (PAD_WIDTH - rule::MCON_SIZE) / 2;
        let mcon = Rect::new(mcon_x, y0, mcon_x + rule::MCON_SIZE, y0 + rule::MCON_SIZE);
        cell.add(tech::MCON, mcon);
        let li = Rect::new(c0 - POLY_LICON_END, y0, c1 + POLY_LICON_END, y0 + rule::LICON_SIZE);
        cell.add(tech::LI, li.union(&mcon));
        match plan.gate_on_track {
            Some((joined, net)) if joined == gate_index => {
                let landing = Point::new(pad.centre().x, track(net).centre().y);
                cell.add(tech::MET1, Rect::new(pad.x0, pad.y0, pad.x1, landing.y));
                via1(&mut cell, landing);
            }
            _ => cell.add_pin(&gate.net, tech::M1, pad)?,
        }
    }

    // dummy fingers, gates joined to their outer strip above the tracks
    for (index, role) in plan.fingers.iter().enumerate() {
        if *role != Role::Dummy {
            continue;
        }
        let middle = snap(finger_x(index) + length / 2);
        let half = rule::LICON_SIZE / 2;
        let y0 = top + DUMMY_CONTACT_GAP;
        let licon = Rect::new(middle - half, y0, middle + half, y0 + rule::LICON_SIZE);
        cell.add(tech::POLY, Rect::new(finger_x(index), -ENDCAP, finger_x(index) + length, licon.y1 + POLY_LICON_ENCLOSURE));
        cell.add(
            tech::POLY,
            Rect::new(
                licon.x0 - POLY_LICON_END,
                licon.y0 - POLY_LICON_ENCLOSURE,
                licon.x1 + POLY_LICON_END,
                licon.y1 + POLY_LICON_ENCLOSURE,
            ),
        );
        cell.add(tech::LICON, licon);
        cell.add(tech::NPC, licon.grow(NPC_ENCLOSURE));

        let outer = if index == 0 { 0 } else { plan.strips.len() - 1 };
        let x0 = strip_x(outer) + CONTACT_INSET;
        let mcon = Rect::new(x0, licon.y0, x0 + rule::MCON_SIZE, licon.y1);
        cell.add(tech::MCON, mcon);
        cell.add(
            tech::LI,
            mcon.union(&licon).union(&Rect::new(licon.x0 - POLY_LICON_END, licon.y0, licon.x1 + POLY_LICON_END, licon.y1)),
        );
        let enclosure = (STRAP_WIDTH - rule::MCON_SIZE) / 2;
        cell.add(
            tech::MET1,
            Rect::new(
                x0 - enclosure,
                track(plan.strips[outer]).y0,
                x0 + rule::MCON_SIZE + enclosure,
                mcon.y1 + rule::M1_MCON_ENCLOSURE,
            ),
        );
    }

    // guard ring round the row
    let content = cell.bbox().ok_or_else(|| Error::Mos(format!("{}: the row is empty", plan.name)))?;
    let inner = content.grow(MARGIN);
    let ring = GuardRing::new(&format!("{}_ring", plan.name), plan.flavour.ring(), inner, &plan.body).build()?;
    cell.draw_flat(&ring)?;
    let bottom =
        Rect::new(inner.x0 - guard::DEFAULT_WIDTH, inner.y0 - guard::DEFAULT_WIDTH, inner.x1 + guard::DEFAULT_WIDTH, inner.y0);
    cell.pins.push(Pin { port: plan.body.clone(), metal: tech::M1, rect: bottom });

    // devices, then the cell moved to the origin
    cell.devices = plan.devices.clone();
    let bbox = cell.bbox().ok_or_else(|| Error::Mos(format!("{}: the row is empty", plan.name)))?;
    cell.translate(Point::new(-bbox.x0, -bbox.y0));
    Ok(cell)
}
