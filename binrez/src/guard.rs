use crate::cell::{Cell, Direction, Port, Primitive, Usage};
use crate::error::Error;
use crate::geom::{Nm, Rect};
use crate::tech::{self, rule};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// p+ tap in the substrate
    PTap,
    /// n+ tap in an n-well that also covers the enclosed box
    NTap,
}

/// A closed tap ring around a box, strapped in li1 and met1, on one net.
/// The cell keeps the coordinates of the box, so that a parent can draw it
/// flat in place.
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub name: String,
    pub kind: Kind,
    pub inner: Rect,
    pub width: Nm,
    pub net: String,
}

pub const DEFAULT_WIDTH: Nm = 410;

/// Contacts of the left and right sides stop this far from the box's corners.
const CORNER_CLEARANCE: Nm = 250;

const _: () = assert!(DEFAULT_WIDTH >= rule::LICON_SIZE + 2 * rule::LI_LICON_ENCLOSURE);
const _: () = assert!(DEFAULT_WIDTH >= rule::MCON_SIZE + 2 * rule::M1_MCON_ENCLOSURE);

impl GuardRing {
    pub fn new(name: &str, kind: Kind, inner: Rect, net: &str) -> Self {
        GuardRing { name: name.to_string(), kind, inner, width: DEFAULT_WIDTH, net: net.to_string() }
    }

    pub fn outer(&self) -> Rect {
        let implant = rule::IMPLANT_TAP_ENCLOSURE;
        match self.kind {
            Kind::PTap => self.inner.grow(self.width + implant),
            Kind::NTap => self.inner.grow(self.width + rule::NWELL_TAP_ENCLOSURE),
        }
    }

    fn sides(&self, grow: Nm) -> [Rect; 4] {
        let Rect { x0, y0, x1, y1 } = self.inner;
        let w = self.width;
        [
            Rect::new(x0 - w - grow, y0 - w - grow, x1 + w + grow, y0 + grow),
            Rect::new(x0 - w - grow, y1 - grow, x1 + w + grow, y1 + w + grow),
            Rect::new(x0 - w - grow, y0 - grow, x0 + grow, y1 + grow),
            Rect::new(x1 - grow, y0 - grow, x1 + w + grow, y1 + grow),
        ]
    }
}

impl Primitive for GuardRing {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Vec<Port> {
        let usage = match self.kind {
            Kind::PTap => Usage::Ground,
            Kind::NTap => Usage::Power,
        };
        vec![Port::new(&self.net, Direction::Inout, usage)]
    }

    fn build(&self) -> Result<Cell, Error> {
        let mut cell = Cell::with_ports(&self.name, &self.ports())?;
        let needed = rule::LICON_SIZE + 2 * rule::TAP_LICON_ENCLOSURE;
        if self.width < needed {
            return Err(Error::Layout(format!("a guard ring {} nm wide is narrower than {needed} nm", self.width)));
        }
        self.inner.check_grid("the guard ring's box")?;
        let implant = match self.kind {
            Kind::PTap => tech::PSDM,
            Kind::NTap => tech::NSDM,
        };
        let [bottom, ..] = self.sides(0);
        for side in self.sides(0) {
            cell.add(tech::TAP, side);
            cell.add(tech::LI, side);
            if side != bottom {
                cell.add(tech::MET1, side);
            }
        }
        cell.add_pin(&self.net, tech::M1, bottom)?;
        for side in self.sides(rule::IMPLANT_TAP_ENCLOSURE) {
            cell.add(implant, side);
        }
        if self.kind == Kind::NTap {
            let well = self.inner.grow(self.width + rule::NWELL_TAP_ENCLOSURE);
            cell.add(tech::NWELL, well);
        }

        // contacts along each side
        let Rect { x0, y0, x1, y1 } = self.inner;
        let w = self.width;
        let clear = CORNER_CLEARANCE;
        let runs = [
            (x0 - w, x1 + w, y0 - w, true),
            (x0 - w, x1 + w, y1, true),
            (y0 + clear, y1 - clear, x0 - w, false),
            (y0 + clear, y1 - clear, x1, false),
        ];
        for (start, end, across, horizontal) in runs {
            for (size, space, layer) in
                [(rule::LICON_SIZE, rule::LICON_SPACE, tech::LICON), (rule::MCON_SIZE, rule::MCON_SPACE, tech::MCON)]
            {
                let pitch = size + space;
                let margin = if horizontal { rule::TAP_LICON_ENCLOSURE } else { 0 };
                let usable = end - start - 2 * margin;
                if usable < size {
                    continue;
                }
                let count = (usable - size) / pitch + 1;
                let offset = start + margin + snap((usable - size - (count - 1) * pitch) / 2);
                let middle = across + (w - size) / 2;
                let middle = snap(middle);
                for i in 0..count {
                    let along = offset + i * pitch;
                    let rect = if horizontal {
                        Rect::new(along, middle, along + size, middle + size)
                    } else {
                        Rect::new(middle, along, middle + size, along + size)
                    };
                    cell.add(layer, rect);
                }
            }
        }
        Ok(cell)
    }
}

fn snap(value: Nm) -> Nm {
    value.div_euclid(crate::geom::GRID) * crate::geom::GRID
}
