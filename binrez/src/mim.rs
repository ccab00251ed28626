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
    /// Any number of nets on met4 lanes in the row gaps, each unit reaching
    /// the gap on the side of the centre (`inner`) or away from it (`outer`).
    /// The lanes leave on the left for met3 collectors. A row that sends two
    /// nets into one gap must hold them in separate blocks of columns, the
    /// net of the nearest lane on the left.
    Channels { inner: Vec<String>, outer: Vec<String> },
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
    /// Lanes of the row gaps are wide enough for a via3 where they meet their collector.
    pub const LANE: Nm = 340;
    pub const LANE_SPACE: Nm = rule::M4_SPACE;
    /// The met3 collectors of the lanes keep clear of every MiM cap.
    pub const LANE_COLLECTOR_SETBACK: Nm = 1500;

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
    const _: () = assert!(LANE >= rule::VIA3_SIZE + 2 * rule::M4_VIA3_ENCLOSURE && LANE >= rule::M4_WIDTH);
    const _: () = assert!(LANE_COLLECTOR_SETBACK >= rule::CAPM_UNRELATED_M3_SPACE);
    const _: () = assert!(LANE_COLLECTOR_SETBACK - EXTENSION >= rule::M3_SPACE);
    const _: () = assert!(COLLECTOR >= rule::VIA3_SIZE + 2 * rule::M3_VIA3_ENCLOSURE);
    const _: () = assert!(COLLECTOR_PITCH - COLLECTOR >= rule::M3_SPACE);
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Unit(usize),
    Dummy,
}

/// The side of a unit's cap on which its met3 plate extends to hold the vias.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Extension {
    Up,
    Down,
    Left,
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
    pub extension: Extension,
}

impl Site {
    /// A via on the extension, `from_cap` beyond the cap. Along the cap's
    /// edge it lies VIA_INSET from the left or lower end, or from the right
    /// or upper end when `far` is set.
    fn extension_point(&self, from_cap: Nm, size: Nm, far: bool) -> Rect {
        let cap = self.cap;
        let along = |low: Nm, high: Nm| if far { high - unit::VIA_INSET - size } else { low + unit::VIA_INSET };
        match self.extension {
            Extension::Up => {
                let x = along(cap.x0, cap.x1);
                Rect::new(x, cap.y1 + from_cap, x + size, cap.y1 + from_cap + size)
            }
            Extension::Down => {
                let x = along(cap.x0, cap.x1);
                Rect::new(x, cap.y0 - from_cap - size, x + size, cap.y0 - from_cap)
            }
            Extension::Left => {
                let y = along(cap.y0, cap.y1);
                Rect::new(cap.x0 - from_cap - size, y, cap.x0 - from_cap, y + size)
            }
        }
    }

    fn via2(&self) -> Rect {
        self.extension_point(unit::VIA2_FROM_CAP, rule::VIA2_SIZE, false)
    }

    fn via3(&self) -> Rect {
        self.extension_point(unit::VIA3_FROM_CAP, rule::VIA3_SIZE, true)
    }

    /// The met3 plate, the cap's enclosure with the extension.
    fn plate(&self) -> Rect {
        let cap = self.cap;
        let edge = rule::CAPM_M3_ENCLOSURE;
        match self.extension {
            Extension::Up => Rect::new(cap.x0 - edge, cap.y0 - edge, cap.x1 + edge, cap.y1 + unit::EXTENSION),
            Extension::Down => Rect::new(cap.x0 - edge, cap.y0 - unit::EXTENSION, cap.x1 + edge, cap.y1 + edge),
            Extension::Left => Rect::new(cap.x0 - unit::EXTENSION, cap.y0 - edge, cap.x1 + edge, cap.y1 + edge),
        }
    }
}

/// The top nets of one row gap, each on a lane: those of the row below,
/// nearest to it first, and those of the row above, nearest to it first.
#[derive(Clone, Debug, Default)]
struct Channel {
    below: Vec<String>,
    above: Vec<String>,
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
    lane_collectors: Vec<(String, Nm, Nm)>,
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
        if let TopRouting::Channels { inner, outer } = &self.routing {
            if !self.rows.is_multiple_of(2) {
                return Err(Error::Layout("an array routed in channels needs an even number of rows".to_string()));
            }
            for net in inner.iter().chain(outer) {
                if !self.groups.iter().any(|group| group.top == *net) {
                    return Err(Error::Layout(format!("{net} is given a channel side but is the top net of no group")));
                }
                if inner.contains(net) && outer.contains(net) {
                    return Err(Error::Layout(format!("{net} is given both channel sides")));
                }
            }
            for group in &self.groups {
                if !inner.contains(&group.top) && !outer.contains(&group.top) {
                    return Err(Error::Layout(format!(
                        "group {} has top net {}, which is given no channel side",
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
            TopRouting::Tracks { .. } | TopRouting::Channels { .. } => None,
        }
    }

    /// Whether a unit of a top net reaches the row gap on the centre's side.
    fn inner(&self, net: &str) -> bool {
        match &self.routing {
            TopRouting::Channels { inner, .. } => inner.iter().any(|name| name == net),
            _ => false,
        }
    }

    /// The lanes of every row gap, gap g lying between drawn rows g and g + 1.
    fn plan_channels(&self, pattern: &Pattern) -> Result<Vec<Channel>, Error> {
        let mut channels: Vec<Channel> = (0..=self.rows).map(|_| Channel::default()).collect();
        for row in 0..self.rows {
            let below_centre = row < self.rows / 2;
            let mut sides: [BTreeMap<&str, (usize, usize)>; 2] = [BTreeMap::new(), BTreeMap::new()];
            for col in 0..self.cols {
                let Some(group) = pattern.at(pattern::Site { row, col }) else {
                    return Err(Error::Layout(format!(
                        "the spare site at row {row} column {col} would put a dummy's tie across the lanes"
                    )));
                };
                let net = self.groups[group].top.as_str();
                let up = self.inner(net) == below_centre;
                let span = sides[up as usize].entry(net).or_insert((col, col));
                span.0 = span.0.min(col);
                span.1 = span.1.max(col);
            }
            for (up, nets) in sides.iter().enumerate() {
                let mut order: Vec<(&str, (usize, usize))> = nets.iter().map(|(net, span)| (*net, *span)).collect();
                order.sort_by_key(|(_, (_, last))| *last);
                for pair in order.windows(2) {
                    let ((near, (_, near_last)), (far, (far_first, _))) = (pair[0], pair[1]);
                    if far_first <= near_last {
                        return Err(Error::Layout(format!(
                            "row {row} sends {near} and {far} into one gap, but their columns overlap"
                        )));
                    }
                }
                let nets: Vec<String> = order.iter().map(|(net, _)| net.to_string()).collect();
                if up == 1 {
                    channels[row + 1].below = nets;
                } else {
                    channels[row].above = nets;
                }
            }
        }
        Ok(channels)
    }

    /// Extra height of each row gap over the pitch, for the grid's exit beside
    /// the centre row or for the lanes of the channels.
    fn gap_extra(&self, channels: &[Channel]) -> Vec<Nm> {
        let centre = (self.rows + 2) / 2;
        match &self.routing {
            TopRouting::Grid { .. } => {
                (0..=self.rows).map(|gap| if gap + 1 == centre || gap == centre { unit::EXIT_GAP } else { 0 }).collect()
            }
            TopRouting::Tracks { .. } => vec![0; self.rows + 1],
            TopRouting::Channels { .. } => {
                let (_, pitch_y) = self.pitch();
                let (_, via_span) = self.via_span();
                let pad_inset = (self.unit_length - via_span) / 2 - rule::M4_VIA3_ENCLOSURE;
                let reach = |extension: bool| if extension { unit::EXTENSION } else { -pad_inset };
                channels
                    .iter()
                    .enumerate()
                    .map(|(gap, channel)| {
                        let below = reach(self.extension(gap, 1) == Extension::Up);
                        let above = reach(self.extension(gap + 1, 1) == Extension::Down);
                        let room = pitch_y - self.unit_length - below - above - 2 * rule::M4_SPACE;
                        let lanes = (channel.below.len() + channel.above.len()) as Nm;
                        let need = lanes * unit::LANE + (lanes - 1).max(0) * unit::LANE_SPACE;
                        snap_up((need - room).max(0))
                    })
                    .collect()
            }
        }
    }

    /// The side of a drawn site's cap that holds its plate's extension. The
    /// extensions face the centre row. With channels they face outwards,
    /// so that a row's bottom plates lie beside the lanes of its outer side
    /// and the inner lanes run clear of every plate, and those of the dummy
    /// ring's left column face left, so that no dummy's tie lies across a
    /// lane.
    fn extension(&self, row: usize, col: usize) -> Extension {
        let rows = self.rows + 2;
        let centre = rows / 2;
        match self.routing {
            TopRouting::Channels { .. } if col == 0 && row != 0 && row != rows - 1 => Extension::Left,
            TopRouting::Channels { .. } if row >= centre => Extension::Up,
            TopRouting::Channels { .. } => Extension::Down,
            _ if row >= centre => Extension::Down,
            _ => Extension::Up,
        }
    }

    /// Sites of the pattern inside a ring of dummies, each row gap widened by
    /// its extra height.
    fn place(&self, pattern: &Pattern, extra: &[Nm]) -> Vec<Site> {
        let (pitch_x, pitch_y) = self.pitch();
        let rows = self.rows + 2;
        let cols = self.cols + 2;
        let via_span = self.via_span();
        let mut sites = Vec::new();
        for row in 0..rows {
            let y = row as Nm * pitch_y + extra[..row].iter().sum::<Nm>();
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
                sites.push(Site { role, row, col, cap, pad, extension: self.extension(row, col) });
            }
        }
        sites
    }

    /// Draws the array up to its top routing, with the common-centroid
    /// pattern of its groups and pinned sites.
    pub fn draw(&self) -> Result<Drawing<'_>, Error> {
        self.draw_with(self.pattern()?)
    }

    /// Draws the array with a pattern of the caller's. The pattern is drawn
    /// as it stands, so a pattern that is not common-centroid gives an array
    /// that is not, and only a check of the layout finds it.
    pub fn draw_with(&self, pattern: Pattern) -> Result<Drawing<'_>, Error> {
        self.check()?;
        let names: Vec<&str> = self.groups.iter().map(|group| group.name.as_str()).collect();
        if pattern.rows() != self.rows || pattern.cols() != self.cols || pattern.groups() != names {
            return Err(Error::Pattern(format!(
                "the pattern has {} by {} sites of groups {}, and {} needs {} by {} of {}",
                pattern.rows(),
                pattern.cols(),
                pattern.groups().join(", "),
                self.name,
                self.rows,
                self.cols,
                names.join(", ")
            )));
        }
        for (index, group) in self.groups.iter().enumerate() {
            if pattern.count(index) as i64 != group.count {
                return Err(Error::Pattern(format!(
                    "the pattern holds {} units of group {}, which has {}",
                    pattern.count(index),
                    group.name,
                    group.count
                )));
            }
        }
        let channels = match self.routing {
            TopRouting::Channels { .. } => self.plan_channels(&pattern)?,
            _ => Vec::new(),
        };
        let sites = self.place(&pattern, &self.gap_extra(&channels));
        let cell = Cell::with_ports(&self.name, &self.ports())?;
        let reached = vec![false; sites.len()];
        let mut drawing = Drawing {
            array: self,
            cell,
            sites,
            reached,
            collectors: Vec::new(),
            lane_collectors: Vec::new(),
            right_exits: Vec::new(),
            top_exits: Vec::new(),
        };
        drawing.draw_units();
        drawing.collect_bottom_plates()?;
        match &self.routing {
            TopRouting::Grid { net, .. } => drawing.route_grid(net)?,
            TopRouting::Tracks { up, down } => drawing.route_tracks(up, down)?,
            TopRouting::Channels { .. } => drawing.route_channels(&channels)?,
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
        for (index, site) in self.sites.iter().enumerate() {
            let cell = &mut self.cell;
            cell.add(tech::CAPM, site.cap);
            cell.add(tech::MET3, site.plate());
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
                    let tie = match site.extension {
                        Extension::Left => Rect::new(site.pad.x0, piece.y0, site.pad.x1, piece.y1),
                        Extension::Up | Extension::Down => Rect::new(piece.x0, site.pad.y0, piece.x1, site.pad.y1),
                    };
                    cell.add(tech::MET4, piece.union(&tie));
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
            let down = site.extension == Extension::Down;
            let inner = if down { self.site(site.row - 1, site.col) } else { self.site(site.row + 1, site.col) };
            if !self.on_top(inner, net) {
                return Err(Error::Layout(format!(
                    "the unit at row {} column {} has its bottom plate on {net} but its inner neighbour is not on {net}",
                    site.row - 1,
                    site.col - 1
                )));
            }
            let piece = site.via3().grow(rule::M4_VIA3_ENCLOSURE);
            let strap = if down {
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

    /// Each top plate to the nearest free lane of the row gap on its side, on
    /// a met4 stub, and each lane out to the left onto the met3 collector of
    /// its net.
    fn route_channels(&mut self, channels: &[Channel]) -> Result<(), Error> {
        let array = self.array;
        let order: BTreeMap<&str, usize> = array.ports.iter().enumerate().map(|(i, p)| (p.as_str(), i)).collect();
        let mut nets: Vec<&str> = channels.iter().flat_map(|c| c.below.iter().chain(&c.above)).map(String::as_str).collect();
        nets.sort_by_key(|net| order[net]);
        nets.dedup();
        let ring_left = self.site(0, 0).cap.x0;
        let collector_x = |net: &str| -> Nm {
            let k = nets.iter().position(|n| *n == net).unwrap() as Nm;
            ring_left - unit::LANE_COLLECTOR_SETBACK - unit::COLLECTOR - k * unit::COLLECTOR_PITCH
        };
        let pitch = unit::LANE + unit::LANE_SPACE;
        let mut wires: Vec<(tech::Layer, Rect)> = Vec::new();
        let mut lowest: BTreeMap<&str, Nm> = BTreeMap::new();
        for (gap, channel) in channels.iter().enumerate() {
            let (below, above) = (self.site(gap, 1), self.site(gap + 1, 1));
            let floor = if below.extension == Extension::Up { below.plate().y1 } else { below.pad.y1 } + rule::M4_SPACE;
            let ceiling =
                if above.extension == Extension::Down { above.plate().y0 } else { above.pad.y0 } - rule::M4_SPACE - unit::LANE;
            let lower_top = floor + channel.below.len() as Nm * pitch - unit::LANE_SPACE;
            let upper_bottom = ceiling + unit::LANE - channel.above.len() as Nm * pitch + unit::LANE_SPACE;
            if !channel.below.is_empty() && !channel.above.is_empty() && upper_bottom - lower_top < unit::LANE_SPACE {
                return Err(Error::Layout(format!("the lanes of gap {gap} overlap")));
            }
            let lanes: Vec<(usize, bool, &String, Nm)> = channel
                .below
                .iter()
                .enumerate()
                .map(|(k, net)| (gap, true, net, floor + k as Nm * pitch))
                .chain(channel.above.iter().enumerate().map(|(k, net)| (gap + 1, false, net, ceiling - k as Nm * pitch)))
                .collect();
            for (row, up, net, y) in lanes {
                let lane_top = y + unit::LANE;
                let mut right = None;
                for col in 1..=array.cols {
                    let site = self.site(row, col);
                    if !self.on_top(site, net) {
                        continue;
                    }
                    let x = site.pad.centre().x - unit::LANE / 2;
                    let stub = if up {
                        Rect::new(x, site.pad.y1 - unit::OVERLAP, x + unit::LANE, lane_top)
                    } else {
                        Rect::new(x, y, x + unit::LANE, site.pad.y0 + unit::OVERLAP)
                    };
                    wires.push((tech::MET4, stub));
                    right = Some(x + unit::LANE);
                    let index = self.index(row, col);
                    self.reached[index] = true;
                }
                let right = right.ok_or_else(|| Error::Layout(format!("the lane of {net} in gap {gap} reaches no unit")))?;
                let left = collector_x(net);
                wires.push((tech::MET4, Rect::new(left, y, right, lane_top)));
                let via_x = left + unit::COLLECTOR / 2;
                wires.push((tech::VIA3, Rect::centred(via_x, y + unit::LANE / 2, rule::VIA3_SIZE, rule::VIA3_SIZE)));
                let low = lowest.entry(net.as_str()).or_insert(y);
                *low = (*low).min(y);
            }
        }
        for index in 0..self.sites.len() {
            let site = &self.sites[index];
            if site.role != Role::Dummy && !self.reached[index] {
                return Err(Error::Layout(format!(
                    "the unit at row {} column {} has top net {}, which no lane carries",
                    site.row - 1,
                    site.col - 1,
                    array.top(site.role)
                )));
            }
        }
        self.lane_collectors = nets.iter().map(|net| (net.to_string(), collector_x(net), lowest[net])).collect();
        for (layer, rect) in wires {
            self.cell.add(layer, rect);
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
        if let Some(left) = self.lane_collectors.iter().map(|(_, x, _)| *x).min() {
            drawn = drawn.union(&Rect::new(left, drawn.y0, drawn.x1, drawn.y1));
        }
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

        // lane collectors out through the top of the ring
        for (net, x, lowest) in &self.lane_collectors {
            cell.add(tech::MET3, Rect::new(*x, *lowest, x + unit::COLLECTOR, pin_top));
            cell.add_pin(net, tech::M3, Rect::new(*x, pin_top - unit::PIN_LENGTH, x + unit::COLLECTOR, pin_top))?;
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

fn snap_up(value: Nm) -> Nm {
    -snap(-value)
}
