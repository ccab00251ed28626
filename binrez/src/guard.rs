use crate::cell::Cell;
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

/// A closed tap ring around a box, strapped in li1 and met1.
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub kind: Kind,
    pub inner: Rect,
    pub width: Nm,
}

pub const DEFAULT_WIDTH: Nm = 410;

impl GuardRing {
    pub fn new(kind: Kind, inner: Rect) -> Self {
        GuardRing { kind, inner, width: DEFAULT_WIDTH }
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

    pub fn draw(&self, cell: &mut Cell) -> Result<(), Error> {
        let needed = rule::LICON_SIZE + 2 * rule::TAP_LICON_ENCLOSURE;
        if self.width < needed {
            return Err(Error::Layout(format!("a guard ring {} nm wide is narrower than {needed} nm", self.width)));
        }
        self.inner.check_grid("the guard ring's box")?;
        let implant = match self.kind {
            Kind::PTap => tech::PSDM,
            Kind::NTap => tech::NSDM,
        };
        for side in self.sides(0) {
            cell.add(tech::TAP, side);
            cell.add(tech::LI, side);
            cell.add(tech::MET1, side);
        }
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
        let clear = 250;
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
        Ok(())
    }
}

fn snap(value: Nm) -> Nm {
    value.div_euclid(crate::geom::GRID) * crate::geom::GRID
}
