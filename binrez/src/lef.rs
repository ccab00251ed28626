use crate::cell::{Cell, Direction, Usage};
use crate::error::Error;
use crate::geom::{Nm, Rect};
use crate::tech::METALS;
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rectangle(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

/// The cell's abstract: its size, a pin for every port, and as obstructions
/// each keep-out area on every metal and the metal outside the keep-outs and
/// the pins.
pub fn library(cell: &Cell) -> Result<LefLibrary, Error> {
    cell.validate()?;
    let bbox = cell.bbox().ok_or_else(|| Error::Lef(format!("cell {} is empty", cell.name)))?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(Error::Lef(format!("cell {} does not start at the origin", cell.name)));
    }
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    block.size = Some((decimal(bbox.width()), decimal(bbox.height())));

    for port in &cell.ports {
        let mut layers = Vec::new();
        for metal in METALS {
            let geometries: Vec<LefGeometry> = cell
                .pins
                .iter()
                .filter(|pin| pin.port == port.name && pin.metal == metal)
                .map(|pin| rectangle(&pin.rect))
                .collect();
            if !geometries.is_empty() {
                layers.push(LefLayerGeometries { layer_name: metal.lef_name.to_string(), geometries, ..Default::default() });
            }
        }
        block.pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match port.usage {
                Usage::Signal => LefPinUse::Signal,
                Usage::Power => LefPinUse::Power,
                Usage::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }

    // every metal over each keep-out, then the metal outside them and off the pins
    let keepouts = cell.flat_keepouts();
    let shapes = cell.flat_shapes();
    for metal in METALS {
        let mut cuts = keepouts.clone();
        cuts.extend(cell.pins.iter().filter(|pin| pin.metal == metal).map(|pin| pin.rect));
        let mut rects: Vec<Rect> = Vec::new();
        for shape in shapes.iter().filter(|shape| shape.layer == metal.drawing) {
            let mut parts = vec![shape.rect];
            for cut in &cuts {
                parts = parts.iter().flat_map(|part| part.minus(cut)).collect();
            }
            rects.extend(parts);
        }
        rects.extend(&keepouts);
        rects.sort();
        rects.dedup();
        let inside = |rect: &Rect| rects.iter().any(|other| other != rect && other.contains(rect));
        let rects: Vec<Rect> = rects.iter().copied().filter(|rect| !inside(rect)).collect();
        if !rects.is_empty() {
            block.obs.push(LefLayerGeometries {
                layer_name: metal.lef_name.to_string(),
                geometries: rects.iter().map(rectangle).collect(),
                ..Default::default()
            });
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    Ok(library)
}

pub fn text(cell: &Cell) -> Result<String, Error> {
    let text = library(cell)?.to_string().map_err(|error| Error::Lef(format!("{error:?}")))?;

    // lef21 writes `MACRO name ;`, which its own reader and the LEF grammar refuse
    let wrong = format!("MACRO {} ; ", cell.name);
    if !text.lines().any(|line| line == wrong) {
        return Err(Error::Lef(format!("no MACRO line for {} in lef21's output", cell.name)));
    }
    let lines: Vec<String> =
        text.lines().map(|line| if line == wrong { format!("MACRO {}", cell.name) } else { line.to_string() }).collect();
    Ok(lines.join("\n") + "\n")
}
