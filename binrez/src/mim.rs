use crate::cell::{Cell, Device, Direction, Usage};
use crate::error::Error;
use crate::geom::{Nm, Point, Rect};
use crate::guard::{GuardRing, Kind};
use crate::pattern::{self, Pattern};
use crate::tech::{self, rule};
use std::collections::{BTreeMap, BTreeSet};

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

/// How the top plates (met4) are joined.
#[derive(Clone, Debug)]
pub enum TopRouting {
    /// One net as a met4 grid over its own units, leaving the array on the
    /// right. Units whose top plate is `corner` sit at the four corners of the
    /// array and reach a bus that runs round the dummy ring on the left.
    Grid { net: String, corner: Option<String> },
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

/// Geometry of one unit, relative to the lower-left corner of its MiM cap.
pub mod unit {
    use super::Nm;

    /// met3 beyond the cap on the side that holds the plate's vias
    pub const EXTENSION: Nm = 550;
    pub const VIA2_FROM_CAP: Nm = 150;
    pub const VIA3_FROM_CAP: Nm = 250;
    pub const VIA_INSET: Nm = 300;
    pub const STRAP: Nm = 1000;
    pub const WIRE: Nm = 500;
    pub const TRACK: Nm = 300;
    pub const TRACK_PITCH: Nm = 500;
    pub const COLLECTOR: Nm = 400;
    pub const COLLECTOR_PITCH: Nm = 800;
    /// Extra space in the two row gaps beside the centre row, for the grid's exit.
    pub const EXIT_GAP: Nm = 600;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Unit(usize),
    Dummy,
}

struct Site {
    role: Role,
    row: usize,
    col: usize,
    cap: Rect,
    pad: Rect,
    extension_down: bool,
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

impl MimArray {
    fn check(&self) -> Result<(), Error> {
        if self.unit_width < rule::CAPM_WIDTH || self.unit_length < rule::CAPM_WIDTH {
            return Err(Error::UnitTooSmall { width: self.unit_width, length: self.unit_length, minimum: rule::CAPM_WIDTH });
        }
        Rect::new(0, 0, self.unit_width, self.unit_length).check_grid("the MiM unit")?;
        let mut names = BTreeSet::new();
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
        if let TopRouting::Grid { .. } = self.routing {
            if self.rows % 2 == 0 {
                return Err(Error::Layout("a grid-routed array needs an odd number of rows".to_string()));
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

    fn sites(&self, pattern: &Pattern) -> Vec<Site> {
        let (pitch_x, pitch_y) = self.pitch();
        let rows = self.rows + 2;
        let cols = self.cols + 2;
        let centre = rows / 2;
        let exit = matches!(self.routing, TopRouting::Grid { .. });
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

    fn via_count(length: Nm) -> Nm {
        let pitch = rule::VIA3_SIZE + rule::VIA3_SPACE;
        (length - 2 * rule::CAPM_VIA3_ENCLOSURE - rule::VIA3_SIZE) / pitch + 1
    }

    fn via_span(&self) -> (Nm, Nm) {
        let span = |length: Nm| {
            let count = Self::via_count(length);
            let raw = count * rule::VIA3_SIZE + (count - 1) * rule::VIA3_SPACE;
            // keep the centred array on the 5 nm grid
            raw + (length - raw) % 10
        };
        (span(self.unit_width), span(self.unit_length))
    }

    fn top(&self, role: Role) -> &str {
        match role {
            Role::Unit(group) => &self.groups[group].top,
            Role::Dummy => &self.ground,
        }
    }

    fn bottom(&self, role: Role) -> &str {
        match role {
            Role::Unit(group) => &self.groups[group].bottom,
            Role::Dummy => &self.ground,
        }
    }

    pub fn build(&self) -> Result<Cell, Error> {
        let pattern = self.pattern()?;
        let mut cell = Cell::new(&self.name);
        for port in &self.ports {
            let usage = if *port == self.ground { Usage::Ground } else { Usage::Signal };
            cell.add_port(port, Direction::Inout, usage)?;
        }
        let sites = self.sites(&pattern);
        let cols = self.cols + 2;
        let at = |row: usize, col: usize| &sites[row * cols + col];
        let grid_net = match &self.routing {
            TopRouting::Grid { net, .. } => Some(net.as_str()),
            TopRouting::Tracks { .. } => None,
        };

        // units
        let via_span = self.via_span();
        for (index, site) in sites.iter().enumerate() {
            let top = self.top(site.role).to_string();
            let bottom = self.bottom(site.role).to_string();
            cell.add(tech::CAPM, site.cap);
            let edge = rule::CAPM_M3_ENCLOSURE;
            let plate = if site.extension_down {
                Rect::new(site.cap.x0 - edge, site.cap.y0 - unit::EXTENSION, site.cap.x1 + edge, site.cap.y1 + edge)
            } else {
                Rect::new(site.cap.x0 - edge, site.cap.y0 - edge, site.cap.x1 + edge, site.cap.y1 + unit::EXTENSION)
            };
            cell.add(tech::MET3, plate);
            let count_x = Self::via_count(self.unit_width);
            let count_y = Self::via_count(self.unit_length);
            let x0 = site.cap.x0 + (self.unit_width - via_span.0) / 2;
            let y0 = site.cap.y0 + (self.unit_length - via_span.1) / 2;
            let pitch = rule::VIA3_SIZE + rule::VIA3_SPACE;
            for i in 0..count_x {
                for j in 0..count_y {
                    let x = x0 + i * pitch;
                    let y = y0 + j * pitch;
                    cell.add(tech::VIA3, Rect::new(x, y, x + rule::VIA3_SIZE, y + rule::VIA3_SIZE));
                }
            }
            cell.add(tech::MET4, site.pad);

            let dummy = site.role == Role::Dummy;
            if dummy || Some(bottom.as_str()) == grid_net {
                let via = site.via3();
                cell.add(tech::VIA3, via);
                let piece = via.grow(rule::M4_VIA3_ENCLOSURE);
                cell.add(tech::MET4, piece);
                if dummy {
                    cell.add(tech::MET4, piece.union(&Rect::new(piece.x0, site.pad.y0, piece.x1, site.pad.y1)));
                }
            }
            if dummy || Some(bottom.as_str()) != grid_net {
                let via = site.via2();
                cell.add(tech::VIA2, via);
                cell.add(tech::MET2, via.grow(rule::M2_VIA2_ENCLOSURE));
            }
            cell.devices.push(Device::Mim {
                name: format!("C{index}"),
                top,
                bottom,
                width: self.unit_width,
                length: self.unit_length,
            });
        }

        // bottom-plate tracks, one per net in each row
        let order: BTreeMap<&str, usize> = self.ports.iter().enumerate().map(|(i, p)| (p.as_str(), i)).collect();
        let mut row_nets: Vec<Vec<&str>> = Vec::new();
        for row in 0..self.rows + 2 {
            let mut nets: Vec<&str> = (0..cols)
                .map(|col| at(row, col))
                .filter(|site| site.role == Role::Dummy || Some(self.bottom(site.role)) != grid_net)
                .map(|site| self.bottom(site.role))
                .collect();
            nets.sort_by_key(|net| order[net]);
            nets.dedup();
            let room = (self.unit_length - 2 * 150) / unit::TRACK_PITCH + 1;
            if nets.len() as Nm > room {
                return Err(Error::Layout(format!("row {row} needs {} tracks and has room for {room}", nets.len())));
            }
            row_nets.push(nets);
        }
        let track_y = |row: usize, net: &str| -> Nm {
            let nets = &row_nets[row];
            let k = nets.iter().position(|n| *n == net).unwrap() as Nm;
            let n = nets.len() as Nm;
            let centre = at(row, 0).cap.centre().y;
            centre - (n - 1) * unit::TRACK_PITCH / 2 + k * unit::TRACK_PITCH
        };
        let ring_right = at(0, cols - 1).cap.x1 + rule::CAPM_M3_ENCLOSURE;
        let mut collector_nets: Vec<&str> = row_nets.iter().flatten().copied().collect();
        collector_nets.sort_by_key(|net| order[net]);
        collector_nets.dedup();
        let collector_x = |net: &str| -> Nm {
            let k = collector_nets.iter().position(|n| *n == net).unwrap() as Nm;
            ring_right + 1500 + k * unit::COLLECTOR_PITCH
        };
        let mut collector_low: BTreeMap<&str, Nm> = BTreeMap::new();
        for row in 0..self.rows + 2 {
            for net in &row_nets[row] {
                let y = snap(track_y(row, net));
                let stubs: Vec<&Site> = (0..cols)
                    .map(|col| at(row, col))
                    .filter(|site| self.bottom(site.role) == *net && (site.role == Role::Dummy || Some(*net) != grid_net))
                    .collect();
                let start = stubs.iter().map(|site| site.via2().x0).min().unwrap() - 300;
                let end = collector_x(net) + unit::COLLECTOR / 2 + 300;
                cell.add(tech::MET1, Rect::new(start, y - unit::TRACK / 2, end, y + unit::TRACK / 2));
                for site in stubs {
                    let via = site.via2();
                    let x = via.centre().x;
                    let landing = via.grow(rule::M2_VIA2_ENCLOSURE);
                    let stub = Rect::new(landing.x0, landing.y0.min(y - 300), landing.x1, landing.y1.max(y + 300));
                    cell.add(tech::MET2, stub);
                    cell.add(tech::VIA1, Rect::centred(x, y, rule::VIA1_SIZE, rule::VIA1_SIZE));
                }
                let cx = collector_x(net) + unit::COLLECTOR / 2;
                cell.add(tech::VIA1, Rect::centred(cx, y, rule::VIA1_SIZE, rule::VIA1_SIZE));
                let low = collector_low.entry(net).or_insert(y);
                *low = (*low).min(y);
            }
        }

        // top plates
        let mut wires: Vec<Rect> = Vec::new();
        let mut exits: Vec<(String, Nm, Nm)> = Vec::new();
        let mut top_exits: Vec<(String, Nm, Nm)> = Vec::new();
        match &self.routing {
            TopRouting::Grid { net, corner } => {
                let on_grid = |site: &Site| site.role != Role::Dummy && self.top(site.role) == net.as_str();
                for row in 1..=self.rows {
                    for col in 1..=self.cols {
                        let site = at(row, col);
                        if !on_grid(site) {
                            continue;
                        }
                        let right = at(row, col + 1);
                        if on_grid(right) {
                            let y = site.pad.centre().y;
                            wires.push(Rect::new(site.pad.x1, y - unit::STRAP / 2, right.pad.x0, y + unit::STRAP / 2));
                        }
                        let up = at(row + 1, col);
                        if on_grid(up) {
                            let x = site.pad.centre().x;
                            wires.push(Rect::new(x - unit::STRAP / 2, site.pad.y1, x + unit::STRAP / 2, up.pad.y0));
                        }
                    }
                }

                // bottom plates on the grid reach the neighbour towards the centre row
                for site in sites.iter().filter(|s| s.role != Role::Dummy && self.bottom(s.role) == net.as_str()) {
                    let inner = if site.extension_down { at(site.row - 1, site.col) } else { at(site.row + 1, site.col) };
                    if !on_grid(inner) {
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
                let centre = (self.rows + 2) / 2;
                let last = at(centre, self.cols);
                if !on_grid(last) {
                    return Err(Error::Layout(format!("the grid exit needs {net} at the right end of the centre row")));
                }
                let above = at(centre + 1, self.cols);
                let band_low = last.pad.y1;
                let band_high = above.cap.y0 - unit::VIA3_FROM_CAP - rule::VIA3_SIZE - rule::M4_VIA3_ENCLOSURE;
                let y = snap((band_low + band_high) / 2);
                let x = last.pad.centre().x;
                wires.push(Rect::new(x - unit::WIRE / 2, last.pad.y1 - 10, x + unit::WIRE / 2, y + unit::WIRE / 2));
                exits.push((net.clone(), x - unit::WIRE / 2, y));

                if let Some(corner) = corner {
                    let corners = [(1, 1), (1, self.cols), (self.rows, 1), (self.rows, self.cols)];
                    for site in sites.iter().filter(|s| s.role != Role::Dummy && self.top(s.role) == corner.as_str()) {
                        if !corners.contains(&(site.row, site.col)) {
                            return Err(Error::Layout(format!("units on {corner} must sit at the array's corners")));
                        }
                    }
                    let (pitch_x, _) = self.pitch();
                    let gap = pitch_x - self.unit_width;
                    let top_bus = at(self.rows + 1, 0).cap.y1 + 400;
                    let bottom_bus = at(0, 0).cap.y0 - 400 - unit::WIRE;
                    let riser = at(0, 0).cap.x0 - rule::CAPM_M3_ENCLOSURE - 1000 - unit::WIRE;
                    let mut right_end = riser;
                    for &(row, col) in &corners {
                        let site = at(row, col);
                        if self.top(site.role) != corner.as_str() {
                            continue;
                        }
                        // Leave the pad outwards before turning, so that the
                        // summing node crosses no bottom-plate track of its row.
                        let x = if col == 1 { site.cap.x0 - gap / 2 } else { site.cap.x1 + gap / 2 };
                        let middle = site.pad.centre().x;
                        let jog = if row == self.rows {
                            Rect::new(middle, site.cap.y1 + 400, x, site.cap.y1 + 400 + unit::WIRE)
                        } else {
                            Rect::new(middle, site.cap.y0 - 400 - unit::WIRE, x, site.cap.y0 - 400)
                        };
                        let jog =
                            Rect::new(jog.x0.min(jog.x1) - unit::WIRE / 2, jog.y0, jog.x1.max(jog.x0) + unit::WIRE / 2, jog.y1);
                        wires.push(jog);
                        let stem = if row == self.rows {
                            Rect::new(middle - unit::WIRE / 2, site.pad.y1 - 10, middle + unit::WIRE / 2, jog.y1)
                        } else {
                            Rect::new(middle - unit::WIRE / 2, jog.y0, middle + unit::WIRE / 2, site.pad.y0 + 10)
                        };
                        wires.push(stem);
                        let (from, to) = if row == self.rows { (jog.y0, top_bus + unit::WIRE) } else { (bottom_bus, jog.y1) };
                        wires.push(Rect::new(x - unit::WIRE / 2, from, x + unit::WIRE / 2, to));
                        right_end = right_end.max(x + unit::WIRE / 2);
                    }
                    wires.push(Rect::new(riser, top_bus, right_end, top_bus + unit::WIRE));
                    wires.push(Rect::new(riser, bottom_bus, right_end, bottom_bus + unit::WIRE));
                    wires.push(Rect::new(riser, bottom_bus, riser + unit::WIRE, top_bus + unit::WIRE));
                    top_exits.push((corner.clone(), riser, top_bus));
                }
            }
            TopRouting::Tracks { up, down } => {
                let (pitch_x, _) = self.pitch();
                let gap = pitch_x - self.unit_width;
                let mut spans: BTreeMap<usize, (Nm, Nm, bool)> = BTreeMap::new();
                for site in sites.iter().filter(|s| s.role != Role::Dummy) {
                    let net = self.top(site.role);
                    let goes_up = if net == up.as_str() {
                        true
                    } else if net == down.as_str() {
                        false
                    } else {
                        return Err(Error::Layout(format!("top net {net} is neither {up} nor {down}")));
                    };
                    let left_gap = site.col - 1;
                    let gap_index = if (left_gap % 2 == 0) == goes_up { left_gap } else { left_gap + 1 };
                    let x = if gap_index == left_gap { site.cap.x0 - gap / 2 } else { site.cap.x1 + gap / 2 };
                    let y = site.pad.centre().y;
                    wires.push(Rect::new(
                        (x - unit::WIRE / 2).min(site.pad.x0 + 10),
                        y - unit::WIRE / 2,
                        (x + unit::WIRE / 2).max(site.pad.x1 - 10),
                        y + unit::WIRE / 2,
                    ));
                    let span = spans.entry(gap_index).or_insert((y, y, goes_up));
                    span.0 = span.0.min(y);
                    span.1 = span.1.max(y);
                }
                let top_bus = at(self.rows + 1, 0).cap.y1 + 400;
                let bottom_bus = at(0, 0).cap.y0 - 400 - unit::WIRE;
                let mut ends: BTreeMap<bool, (Nm, Nm)> = BTreeMap::new();
                for (gap_index, (low, high, goes_up)) in &spans {
                    let x = at(1, gap_index + 1).cap.x0 - gap / 2;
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
                let riser = at(0, 0).cap.x0 - rule::CAPM_M3_ENCLOSURE - 1000 - unit::WIRE;
                for (goes_up, (x0, x1)) in ends {
                    if goes_up {
                        wires.push(Rect::new(x0, top_bus, x1, top_bus + unit::WIRE));
                        top_exits.push((up.clone(), x0, top_bus));
                    } else {
                        wires.push(Rect::new(riser, bottom_bus, x1, bottom_bus + unit::WIRE));
                        top_exits.push((down.clone(), riser, bottom_bus));
                    }
                }
            }
        }
        for wire in &wires {
            cell.add(tech::MET4, *wire);
        }

        // guard ring round everything drawn so far, collectors included
        let collectors_right = collector_x(collector_nets.last().unwrap()) + unit::COLLECTOR;
        let mut drawn = cell.bbox().unwrap();
        drawn = drawn.union(&Rect::new(drawn.x0, drawn.y0, collectors_right, drawn.y1));
        let ring = GuardRing::new(Kind::PTap, drawn.grow(1000));
        ring.draw(&mut cell)?;
        let outer = ring.outer();

        // collectors out through the top of the ring
        let pin_top = outer.y1 + 1300;
        for net in &collector_nets {
            let x = collector_x(net);
            let low = collector_low[net] - 300;
            let rect = Rect::new(x, low, x + unit::COLLECTOR, pin_top);
            cell.add(tech::MET2, rect);
            cell.add_pin(net, tech::M2, Rect::new(x, pin_top - 1000, x + unit::COLLECTOR, pin_top))?;
            if *net == self.ground {
                let y = ring.inner.y1 + ring.width / 2;
                cell.add(tech::VIA1, Rect::centred(x + unit::COLLECTOR / 2, y, rule::VIA1_SIZE, rule::VIA1_SIZE));
            }
        }
        let right_edge = outer.x1 + 1300;
        for (net, x, y) in exits {
            cell.add(tech::MET4, Rect::new(x, y - unit::WIRE / 2, right_edge, y + unit::WIRE / 2));
            cell.add_pin(&net, tech::M4, Rect::new(right_edge - 1000, y - unit::WIRE / 2, right_edge, y + unit::WIRE / 2))?;
        }
        for (net, x, y) in top_exits {
            cell.add(tech::MET4, Rect::new(x, y, x + unit::WIRE, pin_top));
            cell.add_pin(&net, tech::M4, Rect::new(x, pin_top - 1000, x + unit::WIRE, pin_top))?;
        }
        for port in &self.ports {
            if !cell.pins.iter().any(|pin| pin.port == *port) {
                return Err(Error::Layout(format!("port {port} of {} is not on any plate", self.name)));
            }
        }

        let bbox = cell.bbox().unwrap();
        cell.add(tech::BOUNDARY, bbox);
        cell.translate(Point::new(-bbox.x0, -bbox.y0));
        cell.validate()?;
        Ok(cell)
    }
}

fn snap(value: Nm) -> Nm {
    value.div_euclid(crate::geom::GRID) * crate::geom::GRID
}
