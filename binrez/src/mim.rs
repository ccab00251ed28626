use crate::cell::{Cell, Device, Direction, Port, Primitive, Usage, Value};
use crate::error::Error;
use crate::geom::{Nm, Point, Rect, GRID};
use crate::guard::{GuardRing, Kind};
use crate::pattern::{self, Pattern};
use crate::tech::{self, rule};
use std::collections::BTreeMap;

pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// A named group of identical units with its two plate nets.
#[derive(Clone, Debug)]
pub struct Group {
    pub name: String,
    pub count: i64,
    pub top: String,
    pub bottom: String,
}

impl Group {
    pub fn new(name: &str, count: i64, top: &str, bottom: &str) -> Self {
        Group { name: name.to_string(), count, top: top.to_string(), bottom: bottom.to_string() }
    }
}

/// How the top plates (met4) are joined. Every top net of the groups must be
/// one that the routing names.
#[derive(Clone, Debug)]
pub enum TopRouting {
    /// One net as a met4 grid over its own units, leaving the array on the
    /// right. The units of the nets in `left_to_caller` are routed by the
    /// caller on the drawing, with `Drawing::route_top`, before it is
    /// finished.
    Grid { net: String, left_to_caller: Vec<String> },
    /// Two nets on tracks in alternate column gaps, the first joined on a bus
    /// above the array and the second below it.
    Tracks { up: String, down: String },
}

/// A common-centroid array of sky130_fd_pr__cap_mim_m3_1 units with a ring of
/// dummies whose plates both go to the ground net, inside a p-tap guard ring.
/// Bottom plates reach met1 tracks under each row through via2 and a met2
/// stub, and the tracks end on met2 collectors right of the array.
#[derive(Clone, Debug)]
pub struct MimArray {
    pub name: String,
    pub unit_width: Nm,
    pub unit_length: Nm,
    pub rows: usize,
    pub cols: usize,
    pub groups: Vec<Group>,
    pub pinned: Vec<pattern::Pin>,
    pub routing: TopRouting,
    pub ground: String,
    pub ports: Vec<String>,
}

/// Geometry of one unit, relative to the lower-left corner of its MiM cap,
/// and of the wiring round the array.
pub mod unit {
    use super::Nm;
    use crate::geom::GRID;
    use crate::tech::rule;

    /// met3 beyond the cap on the side that holds the plate's vias
    pub const EXTENSION: Nm = 550;
    pub const VIA2_FROM_CAP: Nm = 150;
    pub const VIA3_FROM_CAP: Nm = 250;
    pub const VIA_INSET: Nm = 300;
    pub const STRAP: Nm = 1000;
    pub const WIRE: Nm = 500;
    pub const TRACK: Nm = 300;
    pub const TRACK_PITCH: Nm = 500;
    /// Tracks of a row keep this far inside its caps.
    pub const TRACK_MARGIN: Nm = 150;
    /// Tracks run this far past the outermost via on them.
    pub const TRACK_OVERHANG: Nm = 300;
    /// met2 stubs and collectors reach this far past the centre of a track.
    pub const STUB_REACH: Nm = 300;
    pub const COLLECTOR: Nm = 400;
    pub const COLLECTOR_PITCH: Nm = 800;
    /// The first collector stands this far right of the dummy ring's met3.
    pub const COLLECTOR_SETBACK: Nm = 1500;
    /// Extra space in the two row gaps beside the centre row, for the grid's exit.
    pub const EXIT_GAP: Nm = 600;
    /// Buses keep a met4 space from the caps of the dummy ring, whose pads lie inside their caps.
    pub const BUS_FROM_CAP: Nm = rule::M4_SPACE;
    /// The riser on the left keeps this far from the dummy ring's met3.
    pub const RISER_SETBACK: Nm = 1000;
    /// A wire overlaps the pad that it leaves by two grid steps.
    pub const OVERLAP: Nm = 2 * GRID;
    /// The guard ring keeps this far from everything drawn inside it.
    pub const RING_CLEARANCE: Nm = 1000;
    /// Pins start this far outside the guard ring and are this long.
    pub const PIN_GAP: Nm = 300;
    pub const PIN_LENGTH: Nm = 1000;

    const _: () = assert!(rule::CAPM_UNRELATED_M3_SPACE - rule::CAPM_M3_ENCLOSURE >= rule::CAPM_PLATE_SPACE);
    const _: () = assert!(VIA2_FROM_CAP >= rule::CAPM_VIA2_SPACE);
    const _: () = assert!(VIA3_FROM_CAP >= rule::CAPM_VIA3_SPACE);
    const _: () = assert!(VIA2_FROM_CAP + rule::VIA2_SIZE + rule::M3_VIA2_ENCLOSURE <= EXTENSION);
    const _: () = assert!(VIA3_FROM_CAP + rule::VIA3_SIZE + rule::M3_VIA3_ENCLOSURE <= EXTENSION);
    const _: () = assert!(rule::CAPM_VIA3_ENCLOSURE >= rule::M4_VIA3_ENCLOSURE);
    const _: () = assert!(STRAP >= rule::M4_WIDTH && WIRE >= rule::M4_WIDTH);
    const _: () = assert!(TRACK >= rule::M1_WIDTH && TRACK_PITCH - TRACK >= rule::M1_SPACE);
    const _: () = assert!(STUB_REACH >= rule::VIA1_SIZE / 2 + rule::M2_VIA1_ENCLOSURE);
    const _: () = assert!(COLLECTOR >= rule::VIA1_SIZE + 2 * rule::M2_VIA1_ENCLOSURE);
    const _: () = assert!(COLLECTOR_PITCH - COLLECTOR >= rule::M2_SPACE);
    const _: () = assert!(RISER_SETBACK >= rule::M4_SPACE);
    const _: () = assert!(RING_CLEARANCE >= rule::M1_SPACE);
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Unit(usize),
    Dummy,
}

/// A site of the drawn array. Rows and columns count the dummy ring, so the
/// units of the pattern sit at rows and columns 1 to `rows` and 1 to `cols`.
#[derive(Clone, Debug)]
pub struct Site {
    pub role: Role,
    pub row: usize,
    pub col: usize,
    pub cap: Rect,
    pub pad: Rect,
    pub extension_down: bool,
}

impl Site {
    fn extension_point(&self, from_cap: Nm, size: Nm, x: Nm) -> Rect {
        if self.extension_down {
            Rect::new(x, self.cap.y0 - from_cap - size, x + size, self.cap.y0 - from_cap)
        } else {
            Rect::new(x, self.cap.y1 + from_cap, x + size, self.cap.y1 + from_cap + size)
        }
    }

    fn via2(&self) -> Rect {
        self.extension_point(unit::VIA2_FROM_CAP, rule::VIA2_SIZE, self.cap.x0 + unit::VIA_INSET)
    }

    fn via3(&self) -> Rect {
        self.extension_point(unit::VIA3_FROM_CAP, rule::VIA3_SIZE, self.cap.x1 - unit::VIA_INSET - rule::VIA3_SIZE)
    }
}

/// A met4 wire that leaves the array for a pin, from its lower-left corner.
struct Exit {
    net: String,
    x: Nm,
    y: Nm,
}

/// An array drawn up to its top routing, before the guard ring and the pins.
/// A caller may route top plates that the library leaves alone, and then
/// finishes the cell.
pub struct Drawing<'a> {
    array: &'a MimArray,
    cell: Cell,
    sites: Vec<Site>,
    reached: Vec<bool>,
    collectors: Vec<(String, Nm, Nm)>,
    right_exits: Vec<Exit>,
    top_exits: Vec<Exit>,
}

impl MimArray {
    fn check(&self) -> Result<(), Error> {
        if self.unit_width < rule::CAPM_WIDTH || self.unit_length < rule::CAPM_WIDTH {
            return Err(Error::UnitTooSmall { width: self.unit_width, length: self.unit_length, minimum: rule::CAPM_WIDTH });
        }
        Rect::new(0, 0, self.unit_width, self.unit_length).check_grid("the MiM unit")?;
        let mut names = std::collections::BTreeSet::new();
        for group in &self.groups {
            if !names.insert(group.name.as_str()) {
                return Err(Error::DuplicateGroup(group.name.clone()));
            }
            if group.count <= 0 {
                return Err(Error::BadCount { group: group.name.clone(), count: group.count });
            }
        }
        let mut nets: Vec<&str> = vec![self.ground.as_str()];
        for group in &self.groups {
            nets.push(&group.top);
            nets.push(&group.bottom);
        }
        for net in nets {
            if !self.ports.iter().any(|port| port == net) {
                return Err(Error::UnknownPort { cell: self.name.clone(), port: net.to_string() });
            }
        }
        if let TopRouting::Grid { net, left_to_caller } = &self.routing {
            if self.rows.is_multiple_of(2) {
                return Err(Error::Layout("a grid-routed array needs an odd number of rows".to_string()));
            }
            for left in left_to_caller {
                if left == net {
                    return Err(Error::Layout(format!("{net} is the grid net and cannot be left to the caller")));
                }
                if !self.groups.iter().any(|group| group.top == *left) {
                    return Err(Error::Layout(format!("{left} is left to the caller but is the top net of no group")));
                }
            }
            for group in &self.groups {
                if group.top != *net && !left_to_caller.contains(&group.top) {
                    return Err(Error::Layout(format!(
                        "group {} has top net {}, which is neither the grid net {net} nor left to the caller",
                        group.name, group.top
                    )));
                }
            }
        }
        Ok(())
    }

    pub fn pattern(&self) -> Result<Pattern, Error> {
        self.check()?;
        let groups: Vec<(&str, i64)> = self.groups.iter().map(|group| (group.name.as_str(), group.count)).collect();
        Pattern::common_centroid(self.rows, self.cols, &groups, &self.pinned)
    }

    pub fn pitch(&self) -> (Nm, Nm) {
        let x = self.unit_width + rule::CAPM_M3_ENCLOSURE + rule::CAPM_UNRELATED_M3_SPACE;
        let y = self.unit_length + unit::EXTENSION + rule::CAPM_UNRELATED_M3_SPACE;
        (x, y)
    }

    fn via_count(length: Nm) -> Nm {
        let pitch = rule::VIA3_SIZE + rule::VIA3_SPACE;
        (length - 2 * rule::CAPM_VIA3_ENCLOSURE - rule::VIA3_SIZE) / pitch + 1
    }

    fn via_span(&self) -> (Nm, Nm) {
        let span = |length: Nm| {
            let count = Self::via_count(length);
            let raw = count * rule::VIA3_SIZE + (count - 1) * rule::VIA3_SPACE;
            // keep the centred array on the 5 nm grid
            raw + (length - raw) % (2 * GRID)
        };
        (span(self.unit_width), span(self.unit_length))
    }

    pub fn top(&self, role: Role) -> &str {
        match role {
            Role::Unit(group) => &self.groups[group].top,
            Role::Dummy => &self.ground,
        }
    }

    pub fn bottom(&self, role: Role) -> &str {
        match role {
            Role::Unit(group) => &self.groups[group].bottom,
            Role::Dummy => &self.ground,
        }
    }

    fn grid_net(&self) -> Option<&str> {
        match &self.routing {
            TopRouting::Grid { net, .. } => Some(net.as_str()),
            TopRouting::Tracks { .. } => None,
        }
    }

    /// Sites of the pattern inside a ring of dummies. With grid routing the
    /// row gaps beside the centre row are widened for the grid's exit.
    fn place(&self, pattern: &Pattern) -> Vec<Site> {
        let (pitch_x, pitch_y) = self.pitch();
        let rows = self.rows + 2;
        let cols = self.cols + 2;
        let centre = rows / 2;
        let exit = self.grid_net().is_some();
        let via_span = self.via_span();
        let mut sites = Vec::new();
        for row in 0..rows {
            let mut y = row as Nm * pitch_y;
            if exit && row >= centre {
                y += unit::EXIT_GAP;
            }
            if exit && row > centre {
                y += unit::EXIT_GAP;
            }
            for col in 0..cols {
                let x = col as Nm * pitch_x;
                let active = row >= 1 && row <= self.rows && col >= 1 && col <= self.cols;
                let role = if active {
                    match pattern.at(pattern::Site { row: row - 1, col: col - 1 }) {
                        Some(group) => Role::Unit(group),
                        None => Role::Dummy,
                    }
                } else {
                    Role::Dummy
                };
                let cap = Rect::new(x, y, x + self.unit_width, y + self.unit_length);
                let pad = Rect::new(
                    cap.x0 + (self.unit_width - via_span.0) / 2 - rule::M4_VIA3_ENCLOSURE,
                    cap.y0 + (self.unit_length - via_span.1) / 2 - rule::M4_VIA3_ENCLOSURE,
                    cap.x1 - (self.unit_width - via_span.0) / 2 + rule::M4_VIA3_ENCLOSURE,
                    cap.y1 - (self.unit_length - via_span.1) / 2 + rule::M4_VIA3_ENCLOSURE,
                );
                sites.push(Site { role, row, col, cap, pad, extension_down: row >= centre });
            }
        }
        sites
    }

    /// Draws the array up to its top routing.
    pub fn draw(&self) -> Result<Drawing<'_>, Error> {
        let pattern = self.pattern()?;
        let sites = self.place(&pattern);
        let cell = Cell::with_ports(&self.name, &self.ports())?;
        let reached = vec![false; sites.len()];
        let mut drawing =
            Drawing { array: self, cell, sites, reached, collectors: Vec::new(), right_exits: Vec::new(), top_exits: Vec::new() };
        drawing.draw_units();
        drawing.collect_bottom_plates()?;
        match &self.routing {
            TopRouting::Grid { net, .. } => drawing.route_grid(net)?,
            TopRouting::Tracks { up, down } => drawing.route_tracks(up, down)?,
        }
        Ok(drawing)
    }
}

impl Primitive for MimArray {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Vec<Port> {
        let usage = |port: &String| if *port == self.ground { Usage::Ground } else { Usage::Signal };
        self.ports.iter().map(|port| Port::new(port, Direction::Inout, usage(port))).collect()
    }

    fn build(&self) -> Result<Cell, Error> {
        self.draw()?.finish()
    }
}

impl Drawing<'_> {
    pub fn array(&self) -> &MimArray {
        self.array
    }

    /// The site at a row and column counted with the dummy ring.
    pub fn site(&self, row: usize, col: usize) -> &Site {
        &self.sites[self.index(row, col)]
    }

    pub fn sites(&self) -> &[Site] {
        &self.sites
    }

    fn index(&self, row: usize, col: usize) -> usize {
        row * (self.array.cols + 2) + col
    }

    /// Whether a site holds a unit whose top plate is on a net.
    pub fn on_top(&self, site: &Site, net: &str) -> bool {
        site.role != Role::Dummy && self.array.top(site.role) == net
    }

    /// Whether the bottom plate of a site goes down to a met1 track.
    fn on_track(&self, site: &Site) -> bool {
        site.role == Role::Dummy || Some(self.array.bottom(site.role)) != self.array.grid_net()
    }

    /// Caps, met3 plates, via3 arrays and met4 pads, with the via to each
    /// bottom plate, and a device for every site.
    fn draw_units(&mut self) {
        let array = self.array;
        let via_span = array.via_span();
        let count_x = MimArray::via_count(array.unit_width);
        let count_y = MimArray::via_count(array.unit_length);
        let pitch = rule::VIA3_SIZE + rule::VIA3_SPACE;
        let edge = rule::CAPM_M3_ENCLOSURE;
        for (index, site) in self.sites.iter().enumerate() {
            let cell = &mut self.cell;
            cell.add(tech::CAPM, site.cap);
            let plate = if site.extension_down {
                Rect::new(site.cap.x0 - edge, site.cap.y0 - unit::EXTENSION, site.cap.x1 + edge, site.cap.y1 + edge)
            } else {
                Rect::new(site.cap.x0 - edge, site.cap.y0 - edge, site.cap.x1 + edge, site.cap.y1 + unit::EXTENSION)
            };
            cell.add(tech::MET3, plate);
            let x0 = site.cap.x0 + (array.unit_width - via_span.0) / 2;
            let y0 = site.cap.y0 + (array.unit_length - via_span.1) / 2;
            for i in 0..count_x {
                for j in 0..count_y {
                    let x = x0 + i * pitch;
                    let y = y0 + j * pitch;
                    cell.add(tech::VIA3, Rect::new(x, y, x + rule::VIA3_SIZE, y + rule::VIA3_SIZE));
                }
            }
            cell.add(tech::MET4, site.pad);

            // bottom plate up to met4 on the grid, or down to its track
            let dummy = site.role == Role::Dummy;
            let bottom = array.bottom(site.role);
            if dummy || Some(bottom) == array.grid_net() {
                let via = site.via3();
                cell.add(tech::VIA3, via);
                let piece = via.grow(rule::M4_VIA3_ENCLOSURE);
                cell.add(tech::MET4, piece);
                if dummy {
                    cell.add(tech::MET4, piece.union(&Rect::new(piece.x0, site.pad.y0, piece.x1, site.pad.y1)));
                }
            }
            if dummy || Some(bottom) != array.grid_net() {
                let via = site.via2();
                cell.add(tech::VIA2, via);
                cell.add(tech::MET2, via.grow(rule::M2_VIA2_ENCLOSURE));
            }

            cell.devices.push(
                Device::new(&format!("C{index}"), MODEL)
                    .terminal("c0", array.top(site.role))
                    .terminal("c1", bottom)
                    .parameter("W", Value::Length(array.unit_width))
                    .parameter("L", Value::Length(array.unit_length))
                    .parameter("m", Value::Count(1)),
            );
        }
    }

    /// A met1 track for each bottom net of each row, with met2 stubs from
    /// the plates' via2, ending on a met2 collector for each net right of the
    /// array.
    fn collect_bottom_plates(&mut self) -> Result<(), Error> {
        let array = self.array;
        let cols = array.cols + 2;
        let order: BTreeMap<&str, usize> = array.ports.iter().enumerate().map(|(i, p)| (p.as_str(), i)).collect();
        let room = (array.unit_length - 2 * unit::TRACK_MARGIN) / unit::TRACK_PITCH + 1;
        let mut row_nets: Vec<Vec<&str>> = Vec::new();
        for row in 0..array.rows + 2 {
            let mut nets: Vec<&str> = (0..cols)
                .map(|col| self.site(row, col))
                .filter(|site| self.on_track(site))
                .map(|site| array.bottom(site.role))
                .collect();
            nets.sort_by_key(|net| order[net]);
            nets.dedup();
            if nets.len() as Nm > room {
                return Err(Error::Layout(format!("row {row} needs {} tracks and has room for {room}", nets.len())));
            }
            row_nets.push(nets);
        }
        let track_y = |row: usize, net: &str| -> Nm {
            let nets = &row_nets[row];
            let k = nets.iter().position(|n| *n == net).unwrap() as Nm;
            let n = nets.len() as Nm;
            let centre = self.site(row, 0).cap.centre().y;
            centre - (n - 1) * unit::TRACK_PITCH / 2 + k * unit::TRACK_PITCH
        };
        let ring_right = self.site(0, cols - 1).cap.x1 + rule::CAPM_M3_ENCLOSURE;
        let mut collector_nets: Vec<&str> = row_nets.iter().flatten().copied().collect();
        collector_nets.sort_by_key(|net| order[net]);
        collector_nets.dedup();
        let collector_x = |net: &str| -> Nm {
            let k = collector_nets.iter().position(|n| *n == net).unwrap() as Nm;
            ring_right + unit::COLLECTOR_SETBACK + k * unit::COLLECTOR_PITCH
        };
        let mut lowest: BTreeMap<&str, Nm> = BTreeMap::new();
        let mut shapes = Vec::new();
        for (row, nets) in row_nets.iter().enumerate() {
            for net in nets {
                let y = snap(track_y(row, net));
                let stubs: Vec<&Site> = (0..cols)
                    .map(|col| self.site(row, col))
                    .filter(|site| array.bottom(site.role) == *net && self.on_track(site))
                    .collect();
                let start = stubs.iter().map(|site| site.via2().x0).min().unwrap() - unit::TRACK_OVERHANG;
                let end = collector_x(net) + unit::COLLECTOR / 2 + unit::TRACK_OVERHANG;
                shapes.push((tech::MET1, Rect::new(start, y - unit::TRACK / 2, end, y + unit::TRACK / 2)));
                for site in stubs {
                    let via = site.via2();
                    let x = via.centre().x;
                    let landing = via.grow(rule::M2_VIA2_ENCLOSURE);
                    let reach = unit::STUB_REACH;
                    let stub = Rect::new(landing.x0, landing.y0.min(y - reach), landing.x1, landing.y1.max(y + reach));
                    shapes.push((tech::MET2, stub));
                    shapes.push((tech::VIA1, Rect::centred(x, y, rule::VIA1_SIZE, rule::VIA1_SIZE)));
                }
                let cx = collector_x(net) + unit::COLLECTOR / 2;
                shapes.push((tech::VIA1, Rect::centred(cx, y, rule::VIA1_SIZE, rule::VIA1_SIZE)));
                let low = lowest.entry(net).or_insert(y);
                *low = (*low).min(y);
            }
        }
        self.collectors = collector_nets.iter().map(|net| (net.to_string(), collector_x(net), lowest[net])).collect();
        for (layer, rect) in shapes {
            self.cell.add(layer, rect);
        }
        Ok(())
    }

    /// The grid net as met4 straps between neighbouring pads, with an exit
    /// on the right in the widened gap above the centre row.
    fn route_grid(&mut self, net: &str) -> Result<(), Error> {
        let array = self.array;
        let mut wires: Vec<Rect> = Vec::new();
        for row in 1..=array.rows {
            for col in 1..=array.cols {
                let site = self.site(row, col);
                if !self.on_top(site, net) {
                    continue;
                }
                let right = self.site(row, col + 1);
                if self.on_top(right, net) {
                    let y = site.pad.centre().y;
                    wires.push(Rect::new(site.pad.x1, y - unit::STRAP / 2, right.pad.x0, y + unit::STRAP / 2));
                }
                let up = self.site(row + 1, col);
                if self.on_top(up, net) {
                    let x = site.pad.centre().x;
                    wires.push(Rect::new(x - unit::STRAP / 2, site.pad.y1, x + unit::STRAP / 2, up.pad.y0));
                }
            }
        }

        // bottom plates on the grid reach the neighbour towards the centre row
        for site in self.sites.iter().filter(|s| s.role != Role::Dummy && array.bottom(s.role) == net) {
            let inner = if site.extension_down { self.site(site.row - 1, site.col) } else { self.site(site.row + 1, site.col) };
            if !self.on_top(inner, net) {
                return Err(Error::Layout(format!(
                    "the unit at row {} column {} has its bottom plate on {net} but its inner neighbour is not on {net}",
                    site.row - 1,
                    site.col - 1
                )));
            }
            let piece = site.via3().grow(rule::M4_VIA3_ENCLOSURE);
            let strap = if site.extension_down {
                Rect::new(piece.x0, inner.pad.y1, piece.x1, piece.y1)
            } else {
                Rect::new(piece.x0, piece.y0, piece.x1, inner.pad.y0)
            };
            wires.push(strap);
        }

        // exit on the right, in the widened gap above the centre row
        let centre = (array.rows + 2) / 2;
        let last = self.site(centre, array.cols);
        if !self.on_top(last, net) {
            return Err(Error::Layout(format!("the grid exit needs {net} at the right end of the centre row")));
        }
        let above = self.site(centre + 1, array.cols);
        let band_low = last.pad.y1;
        let band_high = above.cap.y0 - unit::VIA3_FROM_CAP - rule::VIA3_SIZE - rule::M4_VIA3_ENCLOSURE;
        let y = snap((band_low + band_high) / 2);
        let x = last.pad.centre().x;
        wires.push(Rect::new(x - unit::WIRE / 2, last.pad.y1 - unit::OVERLAP, x + unit::WIRE / 2, y + unit::WIRE / 2));
        self.right_exits.push(Exit { net: net.to_string(), x: x - unit::WIRE / 2, y });

        for index in 0..self.sites.len() {
            if self.on_top(&self.sites[index], net) {
                self.reached[index] = true;
            }
        }
        for wire in wires {
            self.cell.add(tech::MET4, wire);
        }
        Ok(())
    }

    /// Each top plate out to a met4 track in the column gap on its left or
    /// right, alternating by net, and the tracks joined on a bus above the
    /// array for `up` and below it for `down`.
    fn route_tracks(&mut self, up: &str, down: &str) -> Result<(), Error> {
        let array = self.array;
        let (pitch_x, _) = array.pitch();
        let gap = pitch_x - array.unit_width;
        let mut wires: Vec<Rect> = Vec::new();
        let mut spans: BTreeMap<usize, (Nm, Nm, bool)> = BTreeMap::new();
        for site in self.sites.iter().filter(|s| s.role != Role::Dummy) {
            let net = array.top(site.role);
            let goes_up = if net == up {
                true
            } else if net == down {
                false
            } else {
                return Err(Error::Layout(format!("top net {net} is neither {up} nor {down}")));
            };
            let left_gap = site.col - 1;
            let gap_index = if (left_gap % 2 == 0) == goes_up { left_gap } else { left_gap + 1 };
            let x = if gap_index == left_gap { site.cap.x0 - gap / 2 } else { site.cap.x1 + gap / 2 };
            let y = site.pad.centre().y;
            wires.push(Rect::new(
                (x - unit::WIRE / 2).min(site.pad.x0 + unit::OVERLAP),
                y - unit::WIRE / 2,
                (x + unit::WIRE / 2).max(site.pad.x1 - unit::OVERLAP),
                y + unit::WIRE / 2,
            ));
            let span = spans.entry(gap_index).or_insert((y, y, goes_up));
            span.0 = span.0.min(y);
            span.1 = span.1.max(y);
        }
        let top_bus = self.top_bus();
        let bottom_bus = self.bottom_bus();
        let mut ends: BTreeMap<bool, (Nm, Nm)> = BTreeMap::new();
        for (gap_index, (low, high, goes_up)) in &spans {
            let x = self.site(1, gap_index + 1).cap.x0 - gap / 2;
            let wire = if *goes_up {
                Rect::new(x - unit::WIRE / 2, low - unit::WIRE / 2, x + unit::WIRE / 2, top_bus + unit::WIRE)
            } else {
                Rect::new(x - unit::WIRE / 2, bottom_bus, x + unit::WIRE / 2, high + unit::WIRE / 2)
            };
            wires.push(wire);
            let end = ends.entry(*goes_up).or_insert((wire.x0, wire.x1));
            end.0 = end.0.min(wire.x0);
            end.1 = end.1.max(wire.x1);
        }
        let riser = self.riser();
        for (goes_up, (x0, x1)) in ends {
            if goes_up {
                wires.push(Rect::new(x0, top_bus, x1, top_bus + unit::WIRE));
                self.top_exits.push(Exit { net: up.to_string(), x: x0, y: top_bus });
            } else {
                wires.push(Rect::new(riser, bottom_bus, x1, bottom_bus + unit::WIRE));
                self.top_exits.push(Exit { net: down.to_string(), x: riser, y: bottom_bus });
            }
        }

        for index in 0..self.sites.len() {
            if self.sites[index].role != Role::Dummy {
                self.reached[index] = true;
            }
        }
        for wire in wires {
            self.cell.add(tech::MET4, wire);
        }
        Ok(())
    }

    /// The lower edge of a met4 bus above the dummy ring.
    pub fn top_bus(&self) -> Nm {
        self.site(self.array.rows + 1, 0).cap.y1 + unit::BUS_FROM_CAP
    }

    /// The lower edge of a met4 bus below the dummy ring.
    pub fn bottom_bus(&self) -> Nm {
        self.site(0, 0).cap.y0 - unit::BUS_FROM_CAP - unit::WIRE
    }

    /// The left edge of a met4 riser left of the dummy ring.
    pub fn riser(&self) -> Nm {
        self.site(0, 0).cap.x0 - rule::CAPM_M3_ENCLOSURE - unit::RISER_SETBACK - unit::WIRE
    }

    /// Routes the top plates of some units in met4, drawn by the caller, to
    /// a riser that leaves through the top of the guard ring. `exit` is the
    /// lower-left corner of the riser, which is one wire wide.
    pub fn route_top(&mut self, net: &str, units: &[(usize, usize)], wires: &[Rect], exit: Point) -> Result<(), Error> {
        for &(row, col) in units {
            let site = self.site(row, col);
            if site.role == Role::Dummy || self.array.top(site.role) != net {
                return Err(Error::Layout(format!(
                    "the site at row {row} column {col} holds no unit with its top plate on {net}"
                )));
            }
            let index = self.index(row, col);
            self.reached[index] = true;
        }
        for wire in wires {
            self.cell.add(tech::MET4, *wire);
        }
        self.top_exits.push(Exit { net: net.to_string(), x: exit.x, y: exit.y });
        Ok(())
    }

    /// Draws the guard ring round everything, collectors included, brings
    /// every collector and exit out to a pin beyond the ring, and blocks the
    /// ring's area in the abstract.
    pub fn finish(mut self) -> Result<Cell, Error> {
        let array = self.array;
        if let Some(site) = self.sites.iter().zip(&self.reached).find(|(site, reached)| site.role != Role::Dummy && !**reached) {
            let site = site.0;
            return Err(Error::Layout(format!(
                "the top plate of the unit at row {} column {} of {} ({}) is not routed",
                site.row - 1,
                site.col - 1,
                array.name,
                array.top(site.role)
            )));
        }

        // guard ring round everything drawn so far, collectors included
        let (_, collectors_left, _) = self.collectors.last().cloned().expect("an array has a collector");
        let collectors_right = collectors_left + unit::COLLECTOR;
        let mut drawn = self.cell.bbox().expect("an array has shapes");
        drawn = drawn.union(&Rect::new(drawn.x0, drawn.y0, collectors_right, drawn.y1));
        let ring = GuardRing::new(&format!("{}_ring", array.name), Kind::PTap, drawn.grow(unit::RING_CLEARANCE), &array.ground);
        let cell = &mut self.cell;
        cell.draw_flat(&ring.build()?)?;
        let outer = ring.outer();

        // collectors out through the top of the ring
        let pin_top = outer.y1 + unit::PIN_GAP + unit::PIN_LENGTH;
        for (net, x, lowest) in &self.collectors {
            let rect = Rect::new(*x, lowest - unit::STUB_REACH, x + unit::COLLECTOR, pin_top);
            cell.add(tech::MET2, rect);
            cell.add_pin(net, tech::M2, Rect::new(*x, pin_top - unit::PIN_LENGTH, x + unit::COLLECTOR, pin_top))?;
            if *net == array.ground {
                let y = ring.inner.y1 + ring.width / 2;
                cell.add(tech::VIA1, Rect::centred(x + unit::COLLECTOR / 2, y, rule::VIA1_SIZE, rule::VIA1_SIZE));
            }
        }

        // met4 exits to the right and through the top
        let right_edge = outer.x1 + unit::PIN_GAP + unit::PIN_LENGTH;
        for exit in &self.right_exits {
            let y0 = exit.y - unit::WIRE / 2;
            cell.add(tech::MET4, Rect::new(exit.x, y0, right_edge, y0 + unit::WIRE));
            cell.add_pin(&exit.net, tech::M4, Rect::new(right_edge - unit::PIN_LENGTH, y0, right_edge, y0 + unit::WIRE))?;
        }
        for exit in &self.top_exits {
            cell.add(tech::MET4, Rect::new(exit.x, exit.y, exit.x + unit::WIRE, pin_top));
            cell.add_pin(&exit.net, tech::M4, Rect::new(exit.x, pin_top - unit::PIN_LENGTH, exit.x + unit::WIRE, pin_top))?;
        }
        for port in &array.ports {
            if cell.pin(port).is_none() {
                return Err(Error::Layout(format!("port {port} of {} is not on any plate", array.name)));
            }
        }

        // outline and keep-out, then the origin to the lower-left corner
        let bbox = cell.bbox().expect("an array has shapes");
        cell.add(tech::BOUNDARY, bbox);
        cell.keepouts.push(outer);
        cell.translate(Point::new(-bbox.x0, -bbox.y0));
        cell.validate()?;
        Ok(self.cell)
    }
}

fn snap(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}
