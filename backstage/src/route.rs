use binrez::cell::{Cell, Direction, Port, Usage};
use binrez::geom::{Nm, Orientation, Placement, Point, Rect, GRID};
use binrez::guard;
use binrez::mos::{row, Finger};
use binrez::tech::{self, rule, Layer, Metal};
use binrez::Error;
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

/// Space between neighbouring rows of one line.
pub(crate) const GAP: Nm = 1500;
/// A channel's outer lines keep this far from the rows beside it.
pub(crate) const CLEAR: Nm = 600;
pub(crate) const LINE_PITCH: Nm = 800;
/// Width of the met2 lines and the met3 stubs of the outputs.
pub(crate) const WIRE: Nm = 300;
/// met2 and met3 round a via2.
pub(crate) const LANDING: Nm = rule::VIA2_SIZE + 2 * rule::M2_VIA2_ENCLOSURE;
/// Height of the supply straps in met3 over the guard rings' outer sides.
pub(crate) const STRAP: Nm = 1000;
/// The cell's edge lies this far outside its rows and channels, and each
/// signal pin reaches this far in from it.
pub(crate) const EDGE: Nm = 1000;
/// A gate pad's via stack sits this far below the pad's centre, so that its
/// met2 keeps 180 nm from the track above the pad.
pub(crate) const PAD_DROP: Nm = 50;
pub(crate) const RING_VIA_PITCH: Nm = 1000;
/// Ring vias keep this far from the ends of a side.
pub(crate) const RING_VIA_INSET: Nm = 500;
/// Step of the search for a free place along a track.
pub(crate) const STEP: Nm = 50;
/// met3 and met4 round a via3.
pub(crate) const VIA3_LANDING: Nm = rule::VIA3_SIZE + 2 * rule::M3_VIA3_ENCLOSURE;
/// Side of the met3 pad under stacked vias, the least square of m3.6.
pub(crate) const STACK_PAD: Nm = 490;

const _: () = assert!(LANDING >= rule::VIA2_SIZE + 2 * rule::M3_VIA2_ENCLOSURE);
const _: () = assert!(LANDING >= rule::VIA1_SIZE + 2 * rule::M2_VIA1_ENCLOSURE);
const _: () = assert!(WIRE >= rule::M3_WIDTH);
const _: () = assert!(LINE_PITCH - LANDING >= rule::M2_SPACE);
const _: () = assert!(GAP >= LANDING + 2 * rule::M3_SPACE);
const _: () = assert!(VIA3_LANDING >= rule::VIA3_SIZE + 2 * rule::M4_VIA3_ENCLOSURE && VIA3_LANDING >= rule::M4_WIDTH);
const _: () = assert!(STACK_PAD as i128 * STACK_PAD as i128 >= rule::M3_AREA && STACK_PAD >= VIA3_LANDING);

pub(crate) fn ports(list: &[(&str, Direction)]) -> Vec<Port> {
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

pub(crate) fn snap(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

pub(crate) fn square(at: Point, side: Nm) -> Rect {
    Rect::centred(at.x, at.y, side, side)
}

pub(crate) fn middle(rect: &Rect) -> Nm {
    snap((rect.y0 + rect.y1) / 2)
}

/// Centres of `count` equal parts of a span, mirror images about its middle.
pub(crate) fn spread(span: Rect, count: usize) -> Vec<Nm> {
    let centre = snap((span.x0 + span.x1) / 2);
    let parts = 2 * count as Nm;
    (0..count as Nm).map(|index| centre + (2 * index + 1 - count as Nm) * span.width() / parts / GRID * GRID).collect()
}

/// Points along a side at a fixed pitch, centred on it.
pub(crate) fn along(x0: Nm, x1: Nm, pitch: Nm) -> Vec<Nm> {
    if x1 < x0 {
        return Vec::new();
    }
    let count = (x1 - x0) / pitch + 1;
    let first = x0 + snap((x1 - x0 - (count - 1) * pitch) / 2);
    (0..count).map(|index| first + index * pitch).collect()
}

/// Where a gate pad's via stack sits.
pub(crate) fn pad_point(pad: Rect) -> Point {
    Point::new(pad.centre().x, pad.centre().y - PAD_DROP)
}

/// One placed row.
pub(crate) struct Placed {
    pub(crate) cell: Rc<Cell>,
    pub(crate) placement: Placement,
}

impl Placed {
    pub(crate) fn pin(&self, port: &str) -> Result<Rect, Error> {
        let pin =
            self.cell.pin(port).ok_or_else(|| Error::UnknownPort { cell: self.cell.name.clone(), port: port.to_string() })?;
        Ok(self.placement.rect(&pin.rect))
    }

    pub(crate) fn bbox(&self) -> Rect {
        self.placement.rect(&extent(&self.cell))
    }

    pub(crate) fn layer(&self, layer: Layer) -> Result<Rect, Error> {
        let found =
            self.cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).reduce(|a, b| a.union(&b));
        let rect = found.ok_or_else(|| Error::Layout(format!("{} has no {} shape", self.cell.name, layer.name)))?;
        Ok(self.placement.rect(&rect))
    }

    pub(crate) fn diffusion(&self) -> Result<Rect, Error> {
        self.layer(tech::DIFF)
    }

    /// The guard ring's outer box, which is the extent of its tap.
    pub(crate) fn ring(&self) -> Result<Rect, Error> {
        self.layer(tech::TAP)
    }

    pub(crate) fn ring_top(&self) -> Result<Rect, Error> {
        let ring = self.ring()?;
        Ok(Rect::new(ring.x0, ring.y1 - guard::DEFAULT_WIDTH, ring.x1, ring.y1))
    }

    /// Where a gate pad's via stack sits, PAD_DROP from the pad's centre
    /// away from the row's tracks, in either orientation of the row.
    pub(crate) fn pad_point(&self, port: &str) -> Result<Point, Error> {
        let pad = self.pin(port)?;
        let tracks_above = self.layer(tech::MET2)?.centre().y > pad.centre().y;
        let drop = if tracks_above { -PAD_DROP } else { PAD_DROP };
        Ok(Point::new(pad.centre().x, pad.centre().y + drop))
    }

    pub(crate) fn ring_bottom(&self) -> Result<Rect, Error> {
        let ring = self.ring()?;
        Ok(Rect::new(ring.x0, ring.y0, ring.x1, ring.y0 + guard::DEFAULT_WIDTH))
    }
}

pub(crate) fn extent(cell: &Cell) -> Rect {
    cell.bbox().unwrap_or(Rect::new(0, 0, 0, 0))
}

/// A row placed at height y with its diffusion centred on x = 0.
pub(crate) fn centred(cell: &Cell, y: Nm) -> Result<Placement, Error> {
    let diffusion = cell
        .shapes
        .iter()
        .find(|shape| shape.layer == tech::DIFF)
        .ok_or_else(|| Error::Layout(format!("{} has no diffusion", cell.name)))?;
    Ok(Placement::at(Point::new(-snap((diffusion.rect.x0 + diffusion.rect.x1) / 2), y)))
}

/// A row left of a centred one at height y, and its mirror image on the
/// right. `reach` is the centred row's greater distance from the axis.
pub(crate) fn flanks(cell: &Cell, reach: Nm, y: Nm) -> (Placement, Placement) {
    let width = extent(cell).width();
    let left = Placement::at(Point::new(-reach - GAP - width, y));
    let right = Placement::new(Point::new(reach + GAP + width, y), Orientation::MirrorY);
    (left, right)
}

pub(crate) fn reach(row: &Placed) -> Nm {
    let bbox = row.bbox();
    (-bbox.x0).max(bbox.x1)
}

/// Centre of line `index` of a channel that starts at `bottom`.
pub(crate) fn line(bottom: Nm, index: usize) -> Nm {
    bottom + CLEAR + LANDING / 2 + index as Nm * LINE_PITCH
}

pub(crate) fn channel_top(bottom: Nm, lines: usize) -> Nm {
    line(bottom, lines - 1) + LANDING / 2 + CLEAR
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Edge {
    Left,
    Right,
}

/// The cell under construction with the metal of every net that it holds,
/// the rows' pins included. A wire that would come nearer another net's
/// metal than the layer's spacing is refused, so a change of size that
/// crowds the routing fails the build instead of DRC.
pub(crate) struct Router {
    pub(crate) cell: Cell,
    wires: Vec<(Layer, Rect, String)>,
    cuts: Vec<(Layer, Rect)>,
}

impl Router {
    pub(crate) fn new(cell: Cell) -> Router {
        Router { cell, wires: Vec::new(), cuts: Vec::new() }
    }

    pub(crate) fn place(
        &mut self,
        name: &str,
        child: &Rc<Cell>,
        placement: Placement,
        nets: &[(&str, &str)],
    ) -> Result<Placed, Error> {
        self.cell.add_instance(name, child.clone(), placement, nets)?;
        for pin in &child.pins {
            let net = nets.iter().find(|(port, _)| *port == pin.port).map(|(_, net)| net.to_string());
            let net = net.ok_or_else(|| Error::PortLeftOpen { instance: name.to_string(), port: pin.port.clone() })?;
            self.wires.push((pin.metal.drawing, placement.rect(&pin.rect), net));
        }
        Ok(Placed { cell: child.clone(), placement })
    }

    fn space(&self, layer: Layer) -> Nm {
        if layer == tech::MET1 {
            rule::M1_SPACE
        } else if layer == tech::MET2 {
            rule::M2_SPACE
        } else if layer == tech::MET4 {
            rule::M4_SPACE
        } else {
            rule::M3_SPACE
        }
    }

    pub(crate) fn clash(&self, layer: Layer, rect: Rect, net: &str) -> Option<&str> {
        let near = rect.grow(self.space(layer));
        self.wires
            .iter()
            .find(|(other, wire, owner)| *other == layer && owner != net && near.overlaps(wire))
            .map(|(_, _, owner)| owner.as_str())
    }

    pub(crate) fn check(&self, layer: Layer, rect: Rect, net: &str) -> Result<(), Error> {
        match self.clash(layer, rect, net) {
            Some(other) => Err(Error::Layout(format!(
                "{}: {net} on {} at ({}, {}) nm comes nearer {other} than the spacing",
                self.cell.name, layer.name, rect.x0, rect.y0
            ))),
            None => Ok(()),
        }
    }

    pub(crate) fn add(&mut self, layer: Layer, rect: Rect, net: &str) -> Result<(), Error> {
        self.check(layer, rect, net)?;
        self.cell.add(layer, rect);
        self.wires.push((layer, rect, net.to_string()));
        Ok(())
    }

    pub(crate) fn pin(&mut self, metal: Metal, rect: Rect, net: &str) -> Result<(), Error> {
        self.check(metal.drawing, rect, net)?;
        self.cell.add_pin(net, metal, rect)?;
        self.wires.push((metal.drawing, rect, net.to_string()));
        Ok(())
    }

    /// A via1 with its met1 landing, under a via2 whose met2 landing it shares.
    /// Whether a via of one layer at a point keeps its spacing from the
    /// vias already drawn, which may be of any net. A via drawn twice in
    /// one place is one via.
    pub(crate) fn cut_free(&self, layer: Layer, at: Point) -> bool {
        let (size, space) = if layer == tech::VIA1 {
            (rule::VIA1_SIZE, rule::VIA1_SPACE)
        } else if layer == tech::VIA2 {
            (rule::VIA2_SIZE, rule::VIA2_SPACE)
        } else {
            (rule::VIA3_SIZE, rule::VIA3_SPACE)
        };
        let cut = square(at, size);
        let near = cut.grow(space);
        !self.cuts.iter().any(|(other, rect)| *other == layer && *rect != cut && near.overlaps(rect))
    }

    fn cut(&mut self, layer: Layer, at: Point, size: Nm) -> Result<(), Error> {
        if !self.cut_free(layer, at) {
            return Err(Error::Layout(format!(
                "{}: a {} at ({}, {}) nm comes nearer another than the spacing",
                self.cell.name, layer.name, at.x, at.y
            )));
        }
        self.cell.add(layer, square(at, size));
        self.cuts.push((layer, square(at, size)));
        Ok(())
    }

    pub(crate) fn via1(&mut self, at: Point, net: &str) -> Result<(), Error> {
        self.add(tech::MET1, Rect::centred(at.x, at.y, row::LANDING_WIDTH, row::LANDING_HEIGHT), net)?;
        self.cut(tech::VIA1, at, rule::VIA1_SIZE)
    }

    pub(crate) fn via2(&mut self, at: Point, net: &str) -> Result<(), Error> {
        self.add(tech::MET2, square(at, LANDING), net)?;
        self.cut(tech::VIA2, at, rule::VIA2_SIZE)?;
        self.add(tech::MET3, square(at, LANDING), net)
    }

    pub(crate) fn via3(&mut self, at: Point, net: &str) -> Result<(), Error> {
        self.add(tech::MET3, square(at, VIA3_LANDING), net)?;
        self.cut(tech::VIA3, at, rule::VIA3_SIZE)?;
        self.add(tech::MET4, square(at, VIA3_LANDING), net)
    }

    /// A met3 pad of the least area under stacked vias that no met3 wire
    /// leaves.
    pub(crate) fn pad(&mut self, at: Point, net: &str) -> Result<(), Error> {
        self.add(tech::MET3, square(at, STACK_PAD), net)
    }

    /// A met3 wire at x from a via2 at `from` to a via3 into the met4 bus at `to`.
    pub(crate) fn riser_to_bus(&mut self, x: Nm, from: Nm, to: Nm, net: &str) -> Result<(), Error> {
        self.via2(Point::new(x, from), net)?;
        self.add(tech::MET3, Router::vertical(x, from, to), net)?;
        self.via3(Point::new(x, to), net)
    }

    /// Whether a wire of `riser_to_bus` at x is clear and its vias keep their spacing.
    pub(crate) fn free_to_bus(&self, x: Nm, from: Nm, to: Nm, net: &str) -> bool {
        let (start, end) = (Point::new(x, from), Point::new(x, to));
        self.clear(tech::MET2, square(start, LANDING), net)
            && self.clear(tech::MET3, square(start, LANDING), net)
            && self.clear(tech::MET3, Router::vertical(x, from, to), net)
            && self.clear(tech::MET3, square(end, VIA3_LANDING), net)
            && self.clear(tech::MET4, square(end, VIA3_LANDING), net)
            && self.cut_free(tech::VIA2, start)
            && self.cut_free(tech::VIA3, end)
    }

    /// A met3 wire as wide as the landings, so that a short one leaves no notch.
    pub(crate) fn vertical(x: Nm, from: Nm, to: Nm) -> Rect {
        Rect::new(x - LANDING / 2, from, x + LANDING / 2, to)
    }

    /// A met3 wire at x between via2s at two heights. Landings nearer than
    /// the met2 spacing are filled between.
    pub(crate) fn riser(&mut self, x: Nm, from: Nm, to: Nm, net: &str) -> Result<(), Error> {
        self.via2(Point::new(x, from), net)?;
        self.via2(Point::new(x, to), net)?;
        if (to - from).abs() < LANDING + rule::M2_SPACE {
            self.add(tech::MET2, Router::vertical(x, from, to), net)?;
        }
        self.add(tech::MET3, Router::vertical(x, from, to), net)
    }

    /// A met3 wire from a via2 at `from` into a strap at `to`.
    pub(crate) fn drop(&mut self, x: Nm, from: Nm, to: Nm, net: &str) -> Result<(), Error> {
        self.via2(Point::new(x, from), net)?;
        self.add(tech::MET3, Router::vertical(x, from, to), net)
    }

    pub(crate) fn free(&self, x: Nm, from: Nm, to: Nm, net: &str) -> bool {
        let ends = [Point::new(x, from), Point::new(x, to)];
        ends.iter().all(|&end| {
            self.clash(tech::MET2, square(end, LANDING), net).is_none()
                && self.clash(tech::MET3, square(end, LANDING), net).is_none()
        }) && self.clash(tech::MET3, Router::vertical(x, from, to), net).is_none()
    }

    /// Whether a wire keeps its spacing from every other net and, unless it
    /// lies within a wire of its own net, either touches or keeps its
    /// spacing from its own net's metal, so that it leaves no notch.
    pub(crate) fn clear(&self, layer: Layer, rect: Rect, net: &str) -> bool {
        let own = |wire: &(Layer, Rect, String)| wire.0 == layer && wire.2 == net;
        if self.clash(layer, rect, net).is_some() {
            return false;
        }
        if self.wires.iter().any(|wire| own(wire) && wire.1.contains(&rect)) {
            return true;
        }
        let touches = |wire: &Rect| rect.x0 <= wire.x1 && wire.x0 <= rect.x1 && rect.y0 <= wire.y1 && wire.y0 <= rect.y1;
        let near = rect.grow(self.space(layer));
        !self.wires.iter().any(|wire| own(wire) && near.overlaps(&wire.1) && !touches(&wire.1))
    }

    /// Whether a wire of `riser` at x is clear and its vias keep their spacing.
    pub(crate) fn free_riser(&self, x: Nm, from: Nm, to: Nm, net: &str) -> bool {
        [Point::new(x, from), Point::new(x, to)].iter().all(|&end| {
            self.clear(tech::MET2, square(end, LANDING), net)
                && self.clear(tech::MET3, square(end, LANDING), net)
                && self.cut_free(tech::VIA2, end)
        }) && self.clear(tech::MET3, Router::vertical(x, from, to), net)
    }

    /// The place nearest `prefer` along [x0, x1] where a riser from `from`
    /// to `to` meets no other net.
    pub(crate) fn search(&self, x0: Nm, x1: Nm, prefer: Nm, from: Nm, to: Nm, net: &str) -> Result<Nm, Error> {
        self.search_by(x0, x1, prefer, net, |x| self.free(x, from, to, net))
    }

    /// The place nearest `prefer` along [x0, x1] that `free` takes.
    pub(crate) fn search_by(&self, x0: Nm, x1: Nm, prefer: Nm, net: &str, free: impl Fn(Nm) -> bool) -> Result<Nm, Error> {
        let mut offset = 0;
        while prefer - offset >= x0 || prefer + offset <= x1 {
            for x in [prefer - offset, prefer + offset] {
                if (x0..=x1).contains(&x) && free(x) {
                    return Ok(x);
                }
            }
            offset += STEP;
        }
        Err(Error::Layout(format!("{}: no room for a riser of {net} between x = {x0} and {x1} nm", self.cell.name)))
    }

    /// A riser from a row's track to a line, placed along the row's
    /// diffusion as near its middle as the wiring allows. Returns its x.
    pub(crate) fn track_to_line(&mut self, row: &Placed, port: &str, to: Nm, net: &str) -> Result<Nm, Error> {
        let track = row.pin(port)?;
        let span = row.diffusion()?;
        let (x0, x1) = (span.x0 + LANDING / 2, span.x1 - LANDING / 2);
        let x = self.search(x0, x1, snap((span.x0 + span.x1) / 2), middle(&track), to, net)?;
        self.riser(x, middle(&track), to, net)?;
        Ok(x)
    }

    /// A gate pad joined by a via stack and a riser to a line. Returns its x.
    pub(crate) fn pad_to_line(&mut self, row: &Placed, port: &str, to: Nm, net: &str) -> Result<Nm, Error> {
        let at = pad_point(row.pin(port)?);
        self.via1(at, net)?;
        self.riser(at.x, at.y, to, net)?;
        Ok(at.x)
    }

    /// A track drawn on in met2 to reach x.
    pub(crate) fn extend(&mut self, track: Rect, x: Nm, net: &str) -> Result<(), Error> {
        let rect = Rect::new(track.x0.min(x - LANDING / 2), track.y0, track.x1.max(x + LANDING / 2), track.y1);
        self.add(tech::MET2, rect, net)
    }

    /// Two tracks of neighbouring rows joined in the gap between them, by a
    /// riser where they lie at different heights.
    pub(crate) fn jog(&mut self, a: Rect, b: Rect, x: Nm, net: &str) -> Result<(), Error> {
        self.extend(a, x, net)?;
        self.extend(b, x, net)?;
        match middle(&a) == middle(&b) {
            true => Ok(()),
            false => self.riser(x, middle(&a), middle(&b), net),
        }
    }

    /// A met2 line over the risers' xs, drawn on to a pin at one edge.
    pub(crate) fn line(&mut self, y: Nm, xs: &[Nm], net: &str, edge: Edge, at: Nm) -> Result<(), Error> {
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
    pub(crate) fn ring_vias(&mut self, side: Rect, net: &str) -> Result<(), Error> {
        let y = middle(&side);
        for x in along(side.x0 + RING_VIA_INSET, side.x1 - RING_VIA_INSET, RING_VIA_PITCH) {
            self.via1(Point::new(x, y), net)?;
            self.via2(Point::new(x, y), net)?;
        }
        Ok(())
    }

    /// Moves the cell to the origin and marks its boundary.
    pub(crate) fn finish(mut self) -> Result<Cell, Error> {
        let bbox = self.cell.bbox().ok_or_else(|| Error::Layout(format!("{} is empty", self.cell.name)))?;
        self.cell.translate(Point::new(-bbox.x0, -bbox.y0));
        let bbox = self.cell.bbox().ok_or_else(|| Error::Layout(format!("{} is empty", self.cell.name)))?;
        self.cell.add(tech::BOUNDARY, bbox);
        Ok(self.cell)
    }
}

/// An n-well over the gaps of a line of PMOS rows, so that their wells merge.
pub(crate) fn merge_wells(cell: &mut Cell, rows: &[&Placed]) {
    let boxes: Vec<Rect> = rows.iter().map(|row| row.bbox()).collect();
    let x0 = boxes.iter().map(|bbox| bbox.x0).min().unwrap_or(0);
    let x1 = boxes.iter().map(|bbox| bbox.x1).max().unwrap_or(0);
    let y0 = boxes.iter().map(|bbox| bbox.y0).max().unwrap_or(0);
    let y1 = boxes.iter().map(|bbox| bbox.y1).min().unwrap_or(0);
    cell.add(tech::NWELL, Rect::new(x0, y0, x1, y1));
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
    fn met4_keeps_its_wider_spacing() {
        let mut router = Router::new(Cell::new("test"));
        router.add(tech::MET4, Rect::new(0, 0, 400, 2000), "A").unwrap();
        router.add(tech::MET4, Rect::new(800, 0, 1200, 2000), "B").unwrap();
        let error = router.add(tech::MET4, Rect::new(-705, 0, -305, 2000), "C").unwrap_err().to_string();
        assert!(error.contains("C on met4") && error.contains("nearer A"), "{error}");
    }

    #[test]
    fn a_wire_touches_its_own_net_or_keeps_the_spacing_from_it() {
        let router = blocked(200, 200);
        assert!(router.clear(tech::MET3, Rect::new(200, 0, 500, 2000), "A"));
        assert!(router.clear(tech::MET3, Rect::new(500, 0, 800, 2000), "A"));
        assert!(router.clear(tech::MET3, Rect::new(-100, 500, 100, 900), "A"));
        assert!(!router.clear(tech::MET3, Rect::new(495, 0, 795, 2000), "A"));
        assert!(!router.clear(tech::MET3, Rect::new(-795, 0, -495, 2000), "A"));
        assert!(!router.clear(tech::MET3, Rect::new(495, 0, 795, 2000), "B"));
        assert!(router.clear(tech::MET3, Rect::new(500, 0, 800, 2000), "B"));
    }

    #[test]
    fn a_via_keeps_its_spacing_from_others_or_is_the_same_via() {
        let mut router = Router::new(Cell::new("test"));
        router.via2(Point::new(0, 0), "A").unwrap();
        assert!(router.cut_free(tech::VIA2, Point::new(0, 0)));
        assert!(router.cut_free(tech::VIA2, Point::new(400, 0)));
        assert!(!router.cut_free(tech::VIA2, Point::new(395, 0)));
        assert!(!router.cut_free(tech::VIA2, Point::new(-395, 0)));
        assert!(router.cut_free(tech::VIA3, Point::new(395, 0)));
        let error = router.via2(Point::new(0, -395), "A").unwrap_err().to_string();
        assert!(error.contains("via2 at (0, -395)") && error.contains("nearer another"), "{error}");
    }

    #[test]
    fn a_second_riser_to_a_bus_leaves_no_notch_beside_the_first() {
        // The met3 of two risers of one net either merges or keeps 300 nm,
        // so the second stands 680 nm from the first, its via3 landings of
        // 380 nm 300 nm apart. Their met4 landings lie within the bus.
        let mut router = Router::new(Cell::new("test"));
        router.add(tech::MET4, Rect::new(-5000, 1800, 5000, 2200), "A").unwrap();
        router.riser_to_bus(0, 0, 2000, "A").unwrap();
        let x = router.search_by(180, 3000, 180, "A", |x| router.free_to_bus(x, 0, 2000, "A")).unwrap();
        assert_eq!(x, 680);
        let x = router.search_by(-3000, -180, -180, "A", |x| router.free_to_bus(x, 0, 2000, "A")).unwrap();
        assert_eq!(x, -680);
        assert!(!router.free_to_bus(680, 0, 2000, "B"));
    }

    #[test]
    fn a_pad_stack_stands_off_the_tracks_in_either_orientation() {
        let mos = binrez::mos::Mos::new("probe", binrez::mos::Flavour::Nfet, Finger::new(2000, 150), 2);
        let cell = Rc::new(binrez::cell::Primitive::cell(&mos).unwrap());
        let nets = [("D", "D"), ("G", "G"), ("S", "S"), ("B", "B")];
        let mut router = Router::new(Cell::new("test"));
        let upright = router.place("UP", &cell, Placement::at(Point::new(0, 0)), &nets).unwrap();
        let turned = router.place("DOWN", &cell, Placement::new(Point::new(0, 20000), Orientation::MirrorX), &nets).unwrap();
        for (row, drop) in [(&upright, -PAD_DROP), (&turned, PAD_DROP)] {
            let pad = row.pin("G").unwrap();
            assert_eq!(row.pad_point("G").unwrap(), Point::new(pad.centre().x, pad.centre().y + drop));
        }
    }

    #[test]
    fn a_span_with_no_room_is_refused() {
        let error = blocked(200, 200).search(-650, 650, 0, 0, 1000, "B").unwrap_err().to_string();
        assert!(error.contains("no room for a riser of B"), "{error}");
        blocked(200, 200).search(-700, 650, 0, 0, 1000, "B").unwrap();
    }
}
