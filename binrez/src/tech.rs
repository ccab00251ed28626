use crate::cell::{Cell, Device};
use crate::error::Error;
use crate::geom::Nm;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub purpose: &'static str,
    pub number: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, purpose: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, purpose, number, datatype }
}

pub const NWELL: Layer = layer("nwell", "drawing", 64, 20);
pub const DIFF: Layer = layer("diff", "drawing", 65, 20);
pub const TAP: Layer = layer("tap", "drawing", 65, 44);
pub const POLY: Layer = layer("poly", "drawing", 66, 20);
pub const NPC: Layer = layer("npc", "drawing", 95, 20);
pub const PSDM: Layer = layer("psdm", "drawing", 94, 20);
pub const NSDM: Layer = layer("nsdm", "drawing", 93, 44);
pub const LICON: Layer = layer("licon1", "drawing", 66, 44);
pub const LI: Layer = layer("li1", "drawing", 67, 20);
pub const MCON: Layer = layer("mcon", "drawing", 67, 44);
pub const MET1: Layer = layer("met1", "drawing", 68, 20);
pub const VIA1: Layer = layer("via", "drawing", 68, 44);
pub const MET2: Layer = layer("met2", "drawing", 69, 20);
pub const VIA2: Layer = layer("via2", "drawing", 69, 44);
pub const MET3: Layer = layer("met3", "drawing", 70, 20);
pub const VIA3: Layer = layer("via3", "drawing", 70, 44);
pub const MET4: Layer = layer("met4", "drawing", 71, 20);
pub const MET5: Layer = layer("met5", "drawing", 72, 20);
pub const CAPM: Layer = layer("capm", "drawing", 89, 44);
pub const BOUNDARY: Layer = layer("prBoundary", "boundary", 235, 4);

/// A routing metal with its label and pin datatypes and its LEF name.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Metal {
    pub drawing: Layer,
    pub label: Layer,
    pub pin: Layer,
    pub lef_name: &'static str,
}

pub const LI_METAL: Metal =
    Metal { drawing: LI, label: layer("li1", "label", 67, 5), pin: layer("li1", "pin", 67, 16), lef_name: "li1" };
pub const M1: Metal =
    Metal { drawing: MET1, label: layer("met1", "label", 68, 5), pin: layer("met1", "pin", 68, 16), lef_name: "met1" };
pub const M2: Metal =
    Metal { drawing: MET2, label: layer("met2", "label", 69, 5), pin: layer("met2", "pin", 69, 16), lef_name: "met2" };
pub const M3: Metal =
    Metal { drawing: MET3, label: layer("met3", "label", 70, 5), pin: layer("met3", "pin", 70, 16), lef_name: "met3" };
pub const M4: Metal =
    Metal { drawing: MET4, label: layer("met4", "label", 71, 5), pin: layer("met4", "pin", 71, 16), lef_name: "met4" };

pub const M5: Metal =
    Metal { drawing: MET5, label: layer("met5", "label", 72, 5), pin: layer("met5", "pin", 72, 16), lef_name: "met5" };

pub const METALS: [Metal; 6] = [LI_METAL, M1, M2, M3, M4, M5];

pub fn all_layers() -> Vec<Layer> {
    let mut layers = vec![NWELL, DIFF, TAP, POLY, NPC, PSDM, NSDM, LICON, MCON, VIA1, VIA2, VIA3, CAPM, BOUNDARY];
    for metal in METALS {
        layers.extend([metal.drawing, metal.label, metal.pin]);
    }
    layers
}

/// Rule values in nm, named as in the kit's DRC decks. Where Magic's full
/// rules are stricter than the KLayout deck, the stricter value is taken.
pub mod rule {
    use super::Nm;

    pub const CAPM_WIDTH: Nm = 1000;
    pub const CAPM_PLATE_SPACE: Nm = 1200;
    pub const CAPM_M3_ENCLOSURE: Nm = 140;
    pub const CAPM_VIA3_ENCLOSURE: Nm = 140;
    pub const CAPM_VIA3_SPACE: Nm = 140;
    /// Magic's capm.11: unrelated metal3 keeps 1.34 um from a MiM cap.
    pub const CAPM_UNRELATED_M3_SPACE: Nm = 1340;
    /// Magic's capm.8: via2 keeps 0.1 um from a MiM cap.
    pub const CAPM_VIA2_SPACE: Nm = 100;

    pub const LICON_SIZE: Nm = 170;
    pub const LICON_SPACE: Nm = 170;
    pub const TAP_LICON_ENCLOSURE: Nm = 120;
    pub const LI_LICON_ENCLOSURE: Nm = 80;
    pub const IMPLANT_TAP_ENCLOSURE: Nm = 125;
    pub const NWELL_TAP_ENCLOSURE: Nm = 180;
    pub const MCON_SIZE: Nm = 170;
    pub const MCON_SPACE: Nm = 190;
    pub const M1_MCON_ENCLOSURE: Nm = 60;

    pub const M1_WIDTH: Nm = 140;
    pub const M1_SPACE: Nm = 140;
    pub const VIA1_SIZE: Nm = 150;
    pub const VIA1_SPACE: Nm = 170;
    pub const M2_VIA1_ENCLOSURE: Nm = 85;
    pub const M2_SPACE: Nm = 140;
    pub const VIA2_SIZE: Nm = 200;
    pub const VIA2_SPACE: Nm = 200;
    pub const M2_VIA2_ENCLOSURE: Nm = 85;
    pub const M3_VIA2_ENCLOSURE: Nm = 85;
    pub const M3_WIDTH: Nm = 300;
    pub const M3_SPACE: Nm = 300;
    /// m3.6: least area of a met3 shape, in nm².
    pub const M3_AREA: i128 = 240_000;
    pub const VIA3_SIZE: Nm = 200;
    pub const VIA3_SPACE: Nm = 200;
    pub const M3_VIA3_ENCLOSURE: Nm = 90;
    pub const M4_VIA3_ENCLOSURE: Nm = 65;
    pub const M4_WIDTH: Nm = 300;
    /// m4.5ab asks 0.4 um beside metal4 wider than 3 um; every met4 space keeps it.
    pub const M4_SPACE: Nm = 400;
}

/// The kit's library of primitive devices, whose SPICE models name every device.
pub const DEVICE_LIBRARY: &str = "sky130_fd_pr";

/// A kit found under PDK_ROOT whose layer table agrees with this module, with
/// the terminals of every device model that it has.
#[derive(Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    models: BTreeMap<String, Vec<String>>,
}

impl Kit {
    pub fn layer_file(pdk_root: &Path, name: &str) -> PathBuf {
        pdk_root.join(name).join("libs.tech/klayout/tech").join(format!("{name}.lyp"))
    }

    pub fn model_folder(pdk_root: &Path, name: &str) -> PathBuf {
        pdk_root.join(name).join("libs.ref").join(DEVICE_LIBRARY).join("spice")
    }

    pub fn drc_deck(&self) -> PathBuf {
        self.root.join("libs.tech/klayout/drc").join(format!("{}_mr.drc", self.name))
    }

    /// Opens a kit, checks every layer that the generators use against the
    /// kit's KLayout layer table and reads the subcircuit of every model.
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit, Error> {
        let path = Kit::layer_file(pdk_root, name);
        let text = std::fs::read_to_string(&path)
            .map_err(|_| Error::KitNotFound { kit: name.to_string(), path: path.display().to_string() })?;
        let table = parse_layer_table(&text)?;
        for layer in all_layers() {
            let key = format!("{}.{}", layer.name, layer.purpose);
            match table.get(&key) {
                Some(&(number, datatype)) if number == layer.number && datatype == layer.datatype => {}
                Some(&(number, datatype)) => {
                    return Err(Error::KitMismatch(format!(
                        "{key} is {number}/{datatype} in the kit and {}/{} here",
                        layer.number, layer.datatype
                    )))
                }
                None => return Err(Error::KitMismatch(format!("{key} is not in {}", path.display()))),
            }
        }
        let models = read_models(&Kit::model_folder(pdk_root, name), name)?;
        Ok(Kit { name: name.to_string(), root: pdk_root.join(name), models })
    }

    /// The terminals of a model, in the order of its subcircuit.
    pub fn terminals(&self, model: &str) -> Option<&[String]> {
        self.models.get(&model.to_ascii_lowercase()).map(|terminals| terminals.as_slice())
    }

    pub fn check_device(&self, device: &Device) -> Result<(), Error> {
        let kit = self
            .terminals(&device.model)
            .ok_or_else(|| Error::UnknownModel { kit: self.name.clone(), model: device.model.clone() })?;
        let found: Vec<String> = device.terminals.iter().map(|(terminal, _)| terminal.to_ascii_lowercase()).collect();
        if found != kit {
            return Err(Error::Terminals { model: device.model.clone(), found, kit: kit.to_vec() });
        }
        Ok(())
    }

    /// Checks every device of a cell and its children against the kit.
    pub fn check(&self, cell: &Cell) -> Result<(), Error> {
        for part in cell.hierarchy()? {
            for device in &part.devices {
                self.check_device(device)?;
            }
        }
        Ok(())
    }
}

fn read_models(folder: &Path, kit: &str) -> Result<BTreeMap<String, Vec<String>>, Error> {
    let missing = || Error::KitNotFound { kit: kit.to_string(), path: folder.display().to_string() };
    let mut models = BTreeMap::new();
    for entry in std::fs::read_dir(folder).map_err(|_| missing())? {
        let path = entry.map_err(|_| missing())?.path();
        if path.extension().and_then(|extension| extension.to_str()) != Some("spice") {
            continue;
        }
        let text =
            std::fs::read(&path).map_err(|error| Error::KitMismatch(format!("cannot read {}: {error}", path.display())))?;
        for (model, terminals) in parse_subcircuits(&String::from_utf8_lossy(&text)) {
            models.entry(model).or_insert(terminals);
        }
    }
    if models.is_empty() {
        return Err(Error::KitMismatch(format!("no device subcircuit in {}", folder.display())));
    }
    Ok(models)
}

/// Reads the name and terminals of every `.subckt` line, continuation lines
/// included, in lower case.
pub fn parse_subcircuits(text: &str) -> Vec<(String, Vec<String>)> {
    let mut found = Vec::new();
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let line = line.trim_start();
        if !line.get(..7).is_some_and(|head| head.eq_ignore_ascii_case(".subckt")) {
            continue;
        }
        let mut words: Vec<String> = line.split_whitespace().map(str::to_ascii_lowercase).collect();
        while let Some(rest) = lines.peek().and_then(|next| next.trim_start().strip_prefix('+')) {
            words.extend(rest.split_whitespace().map(str::to_ascii_lowercase));
            lines.next();
        }
        if words[0] != ".subckt" || words.len() < 2 {
            continue;
        }
        let terminals = words[2..].iter().take_while(|word| !word.contains('=') && *word != "params:").cloned().collect();
        found.push((words[1].clone(), terminals));
    }
    found
}

/// Reads entries such as `<name>capm.drawing - 89/44</name>` from a .lyp file.
pub fn parse_layer_table(text: &str) -> Result<BTreeMap<String, (i16, i16)>, Error> {
    let mut table = BTreeMap::new();
    for piece in text.split("<name>").skip(1) {
        let Some(entry) = piece.split("</name>").next() else { continue };
        let Some((key, numbers)) = entry.split_once(" - ") else { continue };
        let Some((number, datatype)) = numbers.trim().split_once('/') else { continue };
        let (Ok(number), Ok(datatype)) = (number.parse::<i16>(), datatype.parse::<i16>()) else {
            return Err(Error::KitMismatch(format!("unreadable layer entry {entry}")));
        };
        table.insert(key.trim().to_string(), (number, datatype));
    }
    if table.is_empty() {
        return Err(Error::KitMismatch("the layer table has no entries".to_string()));
    }
    Ok(table)
}

/// Reads `output("NAME", "NAME : text : 0.14um")` rule values from a KLayout deck, in nm.
pub fn parse_deck_rules(text: &str) -> BTreeMap<String, Nm> {
    let mut rules = BTreeMap::new();
    for line in text.lines() {
        let Some(start) = line.find(".output(\"") else { continue };
        let rest = &line[start + 9..];
        let Some((name, rest)) = rest.split_once('"') else { continue };
        let Some(value) = rest.rsplit(':').next() else { continue };
        let value = value.trim().trim_end_matches([')', '"']).trim();
        let Some(number) = value.strip_suffix("um").or_else(|| value.strip_suffix("um²")) else { continue };
        if let Ok(microns) = number.trim().parse::<f64>() {
            rules.insert(name.to_string(), (microns * 1000.0).round() as Nm);
        }
    }
    rules
}
