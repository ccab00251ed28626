use crate::cell::Cell;
use crate::error::Error;
use crate::geom::Placement;
use crate::geom::Rect;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn strans(placement: &Placement) -> Option<GdsStrans> {
    let (reflected, degrees) = placement.orientation.strans();
    if !reflected && degrees == 0 {
        return None;
    }
    Some(GdsStrans { reflected, angle: (degrees != 0).then_some(degrees as f64), ..Default::default() })
}

fn structure(cell: &Cell) -> GdsStruct {
    let mut gds = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        gds.elems.push(boundary(shape.layer.number, shape.layer.datatype, &shape.rect));
    }
    for pin in &cell.pins {
        gds.elems.push(boundary(pin.metal.pin.number, pin.metal.pin.datatype, &pin.rect));
        let centre = pin.rect.centre();
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.port.clone(),
            layer: pin.metal.label.number,
            texttype: pin.metal.label.datatype,
            xy: GdsPoint::new(centre.x as i32, centre.y as i32),
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(instance.placement.at.x as i32, instance.placement.at.y as i32),
            strans: strans(&instance.placement),
            ..Default::default()
        }));
    }
    gds
}

/// One library holding the cell and everything below it, in nm.
pub fn library(cell: &Cell) -> Result<GdsLibrary, Error> {
    cell.validate()?;
    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    for part in cell.hierarchy()? {
        library.structs.push(structure(part));
    }

    // gds21 stamps the time of writing, so a fixed epoch keeps builds byte-identical
    library.set_all_dates(&[1970, 1, 1, 0, 0, 0]);
    Ok(library)
}

pub fn bytes(cell: &Cell) -> Result<Vec<u8>, Error> {
    let library = library(cell)?;
    let mut out = Vec::new();
    library.write(&mut out).map_err(|error| Error::Gds(format!("{error:?}")))?;
    Ok(out)
}
