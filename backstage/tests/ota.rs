use backstage::ota::{Bias, Ota, OTA, OTA_BIAS};
use backstage::route::Row;
use binrez::cell::{Cell, Primitive, Value};
use binrez::geom::{um, Nm, Rect};
use binrez::tech;
use std::collections::BTreeMap;

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET: &str = "sky130_fd_pr__pfet_01v8";

/// Model, W and L in nm, and the nets on d, g, s and b.
type Kind = (String, Nm, Nm, [String; 4]);

fn length(device: &binrez::cell::Device, name: &str) -> Nm {
    match device.parameters.iter().find(|(parameter, _)| parameter == name) {
        Some((_, Value::Length(value))) => *value,
        other => panic!("{} has {name} = {other:?}", device.name),
    }
}

/// Every device below a cell counted by kind, with the nets of the top cell.
fn devices(cell: &Cell) -> BTreeMap<Kind, usize> {
    fn visit(cell: &Cell, nets: &BTreeMap<String, String>, found: &mut BTreeMap<Kind, usize>) {
        let net = |name: &str| nets.get(name).cloned().unwrap_or_else(|| name.to_string());
        for device in &cell.devices {
            let terminal = |name: &str| {
                let (_, local) = device.terminals.iter().find(|(terminal, _)| terminal == name).expect("a terminal");
                net(local)
            };
            let kind = (
                device.model.clone(),
                length(device, "W"),
                length(device, "L"),
                [terminal("d"), terminal("g"), terminal("s"), terminal("b")],
            );
            *found.entry(kind).or_default() += 1;
        }
        for instance in &cell.instances {
            let inner =
                instance.cell.ports.iter().zip(&instance.nets).map(|(port, outer)| (port.name.clone(), net(outer))).collect();
            visit(&instance.cell, &inner, found);
        }
    }
    let mut found = BTreeMap::new();
    visit(cell, &BTreeMap::new(), &mut found);
    found
}

/// Rows of the schematic as model, W and L in µm, count, and d, g, s, b.
fn table(rows: &[(&str, f64, f64, usize, [&str; 4])]) -> BTreeMap<Kind, usize> {
    let mut expected = BTreeMap::new();
    for &(model, width, length, count, nets) in rows {
        *expected.entry((model.to_string(), um(width), um(length), nets.map(str::to_string))).or_default() += count;
    }
    expected
}

fn placed_diffusion(cell: &Cell, instance: &str) -> Rect {
    let instance = cell.instances.iter().find(|child| child.name == instance).expect("the instance");
    let shape = instance.cell.shapes.iter().find(|shape| shape.layer == tech::DIFF).expect("a diffusion");
    instance.placement.rect(&shape.rect)
}

#[test]
fn the_ota_holds_the_devices_of_its_schematic() {
    let expected = table(&[
        (NFET, 9.0, 0.5, 8, ["X1", "INP", "TAIL", "VSS"]),
        (NFET, 9.0, 0.5, 8, ["X2", "INN", "TAIL", "VSS"]),
        (NFET, 5.0, 0.5, 2, ["ITAIL", "ITAIL", "VSS", "VSS"]),
        (NFET, 5.0, 0.5, 52, ["TAIL", "ITAIL", "VSS", "VSS"]),
        (NFET, 9.0, 0.5, 4, ["OUTN", "VCASN", "X1", "VSS"]),
        (NFET, 9.0, 0.5, 4, ["OUTP", "VCASN", "X2", "VSS"]),
        (PFET, 9.0, 0.5, 8, ["OUTN", "VCASP", "Y1", "VDD"]),
        (PFET, 9.0, 0.5, 8, ["OUTP", "VCASP", "Y2", "VDD"]),
        (PFET, 9.0, 0.5, 8, ["Y1", "CMFB", "VDD", "VDD"]),
        (PFET, 9.0, 0.5, 8, ["Y2", "CMFB", "VDD", "VDD"]),
    ]);
    assert_eq!(devices(&OTA.cell().unwrap()), expected);
}

#[test]
fn the_bias_holds_the_devices_of_its_schematic() {
    let expected = table(&[
        (NFET, 1.3, 0.5, 4, ["IBIAS", "IBIAS", "VSS", "VSS"]),
        (NFET, 1.3, 0.5, 4, ["VBP", "IBIAS", "VSS", "VSS"]),
        (NFET, 1.3, 0.5, 4, ["VCASP", "IBIAS", "VSS", "VSS"]),
        (PFET, 1.65, 0.5, 4, ["VBP", "VBP", "VDD", "VDD"]),
        (PFET, 1.65, 0.5, 4, ["ITAIL1", "VBP", "VDD", "VDD"]),
        (PFET, 1.65, 0.5, 4, ["ITAIL2", "VBP", "VDD", "VDD"]),
        (PFET, 1.65, 0.5, 4, ["VCASN", "VBP", "VDD", "VDD"]),
        (NFET, 1.65, 0.5, 2, ["VCASN", "VCASN", "NMID", "VSS"]),
        (NFET, 0.42, 1.2, 1, ["NMID", "VCASN", "VSS", "VSS"]),
        (PFET, 1.65, 0.5, 4, ["VCASP", "VCASP", "PMID", "VDD"]),
        (PFET, 0.8, 0.5, 1, ["PMID", "VCASP", "VDD", "VDD"]),
    ]);
    assert_eq!(devices(&OTA_BIAS.cell().unwrap()), expected);
}

#[test]
fn the_ports_are_those_of_the_schematic_with_pins_at_the_edge() {
    let ota = OTA.cell().unwrap();
    assert_eq!(ota.port_names(), ["INP", "INN", "OUTP", "OUTN", "CMFB", "ITAIL", "VCASN", "VCASP", "VDD", "VSS"]);
    let bias = OTA_BIAS.cell().unwrap();
    assert_eq!(bias.port_names(), ["IBIAS", "ITAIL1", "ITAIL2", "VBP", "VCASN", "VCASP", "VDD", "VSS"]);
    for cell in [ota, bias] {
        let bbox = cell.bbox().unwrap();
        for pin in &cell.pins {
            let Rect { x0, y0, x1, y1 } = pin.rect;
            let edge = x0 == bbox.x0 || x1 == bbox.x1 || y0 == bbox.y0 || y1 == bbox.y1;
            assert!(edge, "pin {} of {} at {:?} is inside the cell {bbox:?}", pin.port, cell.name, pin.rect);
        }
    }
}

#[test]
fn the_pair_and_the_tail_are_common_centroid_on_one_axis() {
    assert!(OTA.pair().pattern().unwrap().is_common_centroid());
    assert!(OTA.tail().pattern().unwrap().is_common_centroid());
    assert!(OTA.load().pattern().unwrap().is_common_centroid());

    // centred on one axis, each cascode the image of its twin
    let cell = OTA.cell().unwrap();
    let axis = |name: &str| {
        let diffusion = placed_diffusion(&cell, name);
        diffusion.x0 + diffusion.x1
    };
    assert_eq!(axis("TAIL"), axis("PAIR"));
    assert_eq!(axis("LOAD"), axis("PAIR"));
    assert_eq!(axis("NCASL") + axis("NCASR"), 2 * axis("PAIR"));
    assert_eq!(axis("PCASL") + axis("PCASR"), 2 * axis("PAIR"));
}

#[test]
fn a_finger_under_the_kit_width_is_refused_by_cell() {
    let message = Ota { pair: Row::new(415, 500, 8), ..OTA }.cell().unwrap_err().to_string();
    assert!(message.contains("ota_pair") && message.contains("415 nm wide") && message.contains("420 nm"), "{message}");
    Ota { pair: Row::new(420, 500, 8), ..OTA }.cell().unwrap();

    let message = Bias { vcasn_bottom: Row::new(415, 1200, 1), ..OTA_BIAS }.cell().unwrap_err().to_string();
    assert!(message.contains("ota_bias_nbottom") && message.contains("415 nm wide"), "{message}");
}

#[test]
fn a_row_the_primitives_cannot_draw_is_refused() {
    let message = Ota { pair: Row::new(9000, 500, 6), ..OTA }.cell().unwrap_err().to_string();
    assert!(message.contains("ota_pair") && message.contains("fours"), "{message}");
    let message = Ota { tail_ratio: 0, ..OTA }.cell().unwrap_err().to_string();
    assert!(message.contains("ota_tail") && message.contains("ratio"), "{message}");
    let message = Bias { source: Row::new(1650, 500, 0), ..OTA_BIAS }.cell().unwrap_err().to_string();
    assert!(message.contains("ota_bias_source") && message.contains("at least one finger"), "{message}");
}
