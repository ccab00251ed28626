use crate::error::Error;

/// Coordinates are integer nanometres.
pub type Nm = i64;

pub const GRID: Nm = 5;

pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Self {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn translate(&self, by: Point) -> Self {
        Rect::new(self.x0 + by.x, self.y0 + by.y, self.x1 + by.x, self.y1 + by.y)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// The parts of this rectangle outside another, as up to four rectangles.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        if !self.overlaps(other) {
            return vec![*self];
        }
        let mut parts = Vec::new();
        if self.y0 < other.y0 {
            parts.push(Rect::new(self.x0, self.y0, self.x1, other.y0));
        }
        if other.y1 < self.y1 {
            parts.push(Rect::new(self.x0, other.y1, self.x1, self.y1));
        }
        let (y0, y1) = (self.y0.max(other.y0), self.y1.min(other.y1));
        if self.x0 < other.x0 {
            parts.push(Rect::new(self.x0, y0, other.x0, y1));
        }
        if other.x1 < self.x1 {
            parts.push(Rect::new(other.x1, y0, self.x1, y1));
        }
        parts
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(GRID) == 0)
    }

    pub fn check_grid(&self, what: &str) -> Result<(), Error> {
        if self.on_grid() {
            Ok(())
        } else {
            Err(Error::OffGrid { what: what.to_string(), rect: *self })
        }
    }
}

/// The eight placements of a child cell. The names read as GDS builds them:
/// a mirror about the x axis first where there is one, then a turn
/// counter-clockwise. `MirrorY` is the image about the y axis.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    MirrorX,
    MirrorXR90,
    MirrorY,
    MirrorYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MirrorX,
        Orientation::MirrorXR90,
        Orientation::MirrorY,
        Orientation::MirrorYR90,
    ];

    /// Reflection about the x axis, applied first, and the turn in degrees.
    pub fn strans(&self) -> (bool, i64) {
        match self {
            Orientation::R0 => (false, 0),
            Orientation::R90 => (false, 90),
            Orientation::R180 => (false, 180),
            Orientation::R270 => (false, 270),
            Orientation::MirrorX => (true, 0),
            Orientation::MirrorXR90 => (true, 90),
            Orientation::MirrorY => (true, 180),
            Orientation::MirrorYR90 => (true, 270),
        }
    }

    pub fn from_strans(reflected: bool, degrees: i64) -> Option<Orientation> {
        Orientation::ALL.into_iter().find(|orientation| orientation.strans() == (reflected, degrees.rem_euclid(360)))
    }

    pub fn apply(&self, point: Point) -> Point {
        let (reflected, degrees) = self.strans();
        let (x, y) = if reflected { (point.x, -point.y) } else { (point.x, point.y) };
        match degrees {
            90 => Point::new(-y, x),
            180 => Point::new(-x, -y),
            270 => Point::new(y, -x),
            _ => Point::new(x, y),
        }
    }
}

/// Where a child cell sits in its parent: turned or mirrored about its own
/// origin, then moved by `at`.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Placement {
    pub at: Point,
    pub orientation: Orientation,
}

impl Placement {
    pub fn new(at: Point, orientation: Orientation) -> Self {
        Placement { at, orientation }
    }

    pub fn at(at: Point) -> Self {
        Placement { at, orientation: Orientation::R0 }
    }

    pub fn point(&self, point: Point) -> Point {
        let turned = self.orientation.apply(point);
        Point::new(turned.x + self.at.x, turned.y + self.at.y)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let a = self.point(Point::new(rect.x0, rect.y0));
        let b = self.point(Point::new(rect.x1, rect.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}
