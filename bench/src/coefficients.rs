use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use crate::command::{greatest, least, open, plain, write, Inputs};
pub use crate::command::{Error, Result};
use crate::netlist::{self, Subcircuit};
use crate::ngspice::{self, Deck};

/// The cell that the bench measures, as the extracted netlist names it.
pub const CELL: &str = "intcap";

pub const PORTS: [&str; 27] = [
    "S1P", "S1N", "X4P", "X4N", "R1P", "R1N", "L1P", "L1N", "L2P", "L2N", "S2P", "S2N", "I2P", "I2N", "R2P", "R2N", "L3P", "L3N",
    "CM1", "CM2", "RT1", "RT2", "RB1P", "RB1N", "RB2P", "RB2N", "VSS",
];

/// The kit's unit capacitor. Its first terminal is the top plate.
pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";

/// The net of both plates of a dummy unit.
pub const DUMMY_NET: &str = "VSS";

/// The AC analysis runs at one frequency, far below the corner of the
/// extracted wire resistance with the array's capacitance, so the current
/// into a held net is that of the capacitance alone.
pub const FREQUENCY_HZ: f64 = 1e6;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Group {
    pub name: &'static str,
    pub top: &'static str,
    pub bottom: &'static str,
}

const fn group(name: &'static str, top: &'static str, bottom: &'static str) -> Group {
    Group { name, top, bottom }
}

/// The groups of the array, top plate first.
pub const GROUPS: [Group; 18] = [
    group("ci1p", "S1P", "X4P"),
    group("ci1n", "S1N", "X4N"),
    group("cu1p", "R1P", "L1P"),
    group("cu1n", "R1N", "L1N"),
    group("cd1p", "R1P", "L2P"),
    group("cd1n", "R1N", "L2N"),
    group("ci2p", "S2P", "I2P"),
    group("ci2n", "S2N", "I2N"),
    group("cu2p", "R2P", "L3P"),
    group("cu2n", "R2N", "L3N"),
    group("cs1p", "CM1", "X4P"),
    group("cs1n", "CM1", "X4N"),
    group("cr1p", "RB1P", "RT1"),
    group("cr1n", "RB1N", "RT1"),
    group("cs2p", "CM2", "I2P"),
    group("cs2n", "CM2", "I2N"),
    group("cr2p", "RB2P", "RT2"),
    group("cr2n", "RB2N", "RT2"),
];

/// An integrator coefficient: the capacitance of an input group over that
/// of the integrating capacitor of the same integrator and side. In PH2 the
/// input's top net joins the summing node, so the output's coupling to it
/// counts with the integrating capacitor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Coefficient {
    pub name: &'static str,
    pub input: &'static str,
    pub integrating: &'static str,
    pub integrator: u32,
}

const fn coefficient(name: &'static str, input: &'static str, integrating: &'static str, integrator: u32) -> Coefficient {
    Coefficient { name, input, integrating, integrator }
}

pub const COEFFICIENTS: [Coefficient; 6] = [
    coefficient("a1p", "cu1p", "ci1p", 1),
    coefficient("a1n", "cu1n", "ci1n", 1),
    coefficient("b1p", "cd1p", "ci1p", 1),
    coefficient("b1n", "cd1n", "ci1n", 1),
    coefficient("a2p", "cu2p", "ci2p", 2),
    coefficient("a2n", "cu2n", "ci2n", 2),
];

/// A coefficient of the integrator as it runs, with its halves in antiphase,
/// from the per-half coefficients of its P and N sides.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Differential {
    pub name: &'static str,
    pub positive: &'static str,
    pub negative: &'static str,
}

const fn differential(name: &'static str, positive: &'static str, negative: &'static str) -> Differential {
    Differential { name, positive, negative }
}

pub const DIFFERENTIALS: [Differential; 3] =
    [differential("a1", "a1p", "a1n"), differential("b1", "b1p", "b1n"), differential("a2", "a2p", "a2n")];

/// The antiphase reading may differ from the superposition of the single
/// drives by this fraction of it, for the rounding of the printed readings.
pub const SUPERPOSITION_TOLERANCE: f64 = 1e-6;

fn group_named(name: &str) -> &'static Group {
    GROUPS.iter().find(|group| group.name == name).expect("every coefficient names groups of the table")
}

/// The groups whose capacitance the AC runs measure, in the order of the
/// table: the inputs and integrating capacitors of the coefficients.
pub fn measured() -> Vec<&'static Group> {
    GROUPS
        .iter()
        .filter(|group| COEFFICIENTS.iter().any(|coefficient| [coefficient.input, coefficient.integrating].contains(&group.name)))
        .collect()
}

/// The held nets whose current a drive of a group's bottom plates is read
/// at: the group's top net, then every other port for the record.
pub fn senses(group: &Group) -> Vec<&'static str> {
    let mut senses = vec![group.top];
    senses.extend(PORTS.iter().copied().filter(|port| ![group.top, group.bottom].contains(port)));
    senses
}

fn coefficient_named(name: &str) -> &'static Coefficient {
    COEFFICIENTS.iter().find(|coefficient| coefficient.name == name).expect("every differential names coefficients of the table")
}

/// A branch of both halves as the integrator sees it in PH2: the bottom nets
/// of its P and N groups driven in antiphase, and the charge into the
/// summing set of the P side less that into the summing set of the N side.
/// The summing set of an input is its top net, and that of an integrating
/// capacitor is its top net and the input's top net that joins it.
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub name: &'static str,
    pub drive: [&'static str; 2],
    pub summing: [Vec<&'static str>; 2],
}

fn pair(positive: &'static str, negative: &'static str, joined: [Option<&'static str>; 2]) -> Pair {
    let name = positive.strip_suffix('p').expect("the P group of a pair ends in p");
    let groups = [group_named(positive), group_named(negative)];
    let summing = [0, 1].map(|side| {
        let mut nets = vec![groups[side].top];
        nets.extend(joined[side].map(|input| group_named(input).top));
        nets
    });
    Pair { name, drive: groups.map(|group| group.bottom), summing }
}

/// The pairs that the differential coefficients divide, in the order of the
/// table, each once.
pub fn pairs() -> Vec<Pair> {
    let mut pairs: Vec<Pair> = Vec::new();
    for differential in DIFFERENTIALS {
        let sides = [coefficient_named(differential.positive), coefficient_named(differential.negative)];
        let input = pair(sides[0].input, sides[1].input, [None, None]);
        let integrating = pair(sides[0].integrating, sides[1].integrating, sides.map(|side| Some(side.input)));
        for found in [input, integrating] {
            if !pairs.iter().any(|listed| listed.name == found.name) {
                pairs.push(found);
            }
        }
    }
    pairs
}

fn input_pair(differential: &Differential) -> &'static str {
    let group = coefficient_named(differential.positive).input;
    group.strip_suffix('p').unwrap_or(group)
}

fn integrating_pair(differential: &Differential) -> &'static str {
    let group = coefficient_named(differential.positive).integrating;
    group.strip_suffix('p').unwrap_or(group)
}

pub fn antiphase_measure(pair: &str) -> String {
    format!("c_diff_{}", net(pair))
}

fn net(name: &str) -> String {
    name.to_ascii_lowercase()
}

pub fn measure(drive: &str, sense: &str) -> String {
    format!("c_{}_{}", net(drive), net(sense))
}

/// The ports of the netlist must be those of the bench, each once, in any
/// order.
pub fn check_ports(ports: &[String]) -> Result<()> {
    let missing: Vec<&str> =
        PORTS.iter().copied().filter(|port| !ports.iter().any(|given| given.eq_ignore_ascii_case(port))).collect();
    if !missing.is_empty() {
        return Err(Error::Ports(format!("{CELL} lacks the ports {}", missing.join(" "))));
    }
    let unknown: Vec<&str> =
        ports.iter().map(String::as_str).filter(|given| !PORTS.iter().any(|port| given.eq_ignore_ascii_case(port))).collect();
    if !unknown.is_empty() {
        return Err(Error::Ports(format!("{CELL} has the ports {}, which the bench does not know", unknown.join(" "))));
    }
    if ports.len() != PORTS.len() {
        return Err(Error::Ports(format!("{CELL} names a port twice among {}", ports.join(" "))));
    }
    Ok(())
}

/// The ngspice deck of the bench, around the ports that the netlist gives.
/// Every port is held at 0 V. The control block drives one bottom net at a
/// time with 1 V of AC and reads the current into every other port, then
/// drives each pair's bottom nets with 1 V in antiphase and reads the
/// differential charge into its summing sets.
pub fn deck(header: &Path, netlist: &Path, ports: &[String]) -> Result<String> {
    check_ports(ports)?;

    let mut deck = Deck::new("intcap: capacitance of each integrator branch");
    deck.include(header);
    deck.include(netlist);
    deck.blank();
    deck.line(format!("xarray {} {CELL}", ports.iter().map(|port| net(port)).collect::<Vec<_>>().join(" ")));
    deck.blank();

    // held ports
    let groups = measured();
    for port in PORTS {
        let ac = if groups.iter().any(|group| group.bottom == port) { " ac 0" } else { "" };
        deck.line(format!("v{0} {0} 0 dc 0{ac}", net(port)));
    }

    // The capacitance is the current over j 2 pi f times the drive, and its
    // real part keeps the sign that a reversed connection would give.
    let mut commands = vec!["set numdgt=10".to_string()];
    for group in groups {
        let drive = net(group.bottom);
        commands.push(format!("alter @v{drive}[acmag]=1"));
        commands.push(format!("ac lin 1 {FREQUENCY_HZ:e} {FREQUENCY_HZ:e}"));
        for sense in senses(group) {
            let name = measure(group.bottom, sense);
            let sense = net(sense);
            commands.push(format!("let {name} = real(i(v{sense})/j(2*pi*{FREQUENCY_HZ:e}*v({drive})))"));
            commands.push(format!("print {name}"));
        }
        commands.push(format!("alter @v{drive}[acmag]=0"));
    }

    // pairs in antiphase
    for pair in pairs() {
        let [positive, negative] = pair.drive.map(net);
        commands.push(format!("alter @v{positive}[acmag]=1"));
        commands.push(format!("alter @v{negative}[acmag]=1"));
        commands.push(format!("alter @v{negative}[acphase]=180"));
        commands.push(format!("ac lin 1 {FREQUENCY_HZ:e} {FREQUENCY_HZ:e}"));
        let current = |sense: &&str| format!("i(v{})", net(sense));
        let positive_charge = pair.summing[0].iter().map(current).collect::<Vec<_>>().join("+");
        let negative_charge: String = pair.summing[1].iter().map(|sense| format!("-{}", current(sense))).collect();
        let charge = positive_charge + &negative_charge;
        let name = antiphase_measure(pair.name);
        commands.push(format!("let {name} = real(({charge})/j(2*pi*{FREQUENCY_HZ:e}*(v({positive})-v({negative}))))"));
        commands.push(format!("print {name}"));
        commands.push(format!("alter @v{positive}[acmag]=0"));
        commands.push(format!("alter @v{negative}[acmag]=0"));
        commands.push(format!("alter @v{negative}[acphase]=0"));
    }

    // analysis time, for the record
    commands.push("rusage time".to_string());
    Ok(deck.control(&["klu"], &commands))
}

/// The drawn plates between one pair of nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Plates {
    pub group: String,
    pub top: String,
    pub bottom: String,
    pub units: u32,
    pub area_um2: f64,
    pub perimeter_um: f64,
}

/// The port that a node is a piece of, or its net where it is no port.
fn port_of(node: &str) -> String {
    let net = netlist::net_of(node);
    PORTS.iter().find(|port| port.eq_ignore_ascii_case(net)).map_or_else(|| net.to_string(), |port| port.to_string())
}

fn bad_plates<T>(problem: String) -> Result<T> {
    Err(Error::Cell(problem))
}

/// The MiM units of the netlist gathered by their pair of nets, the groups
/// of the table first, then the dummies and then any other pair, which is
/// named "other". A group without units is an error.
pub fn plates(cell: &Subcircuit) -> Result<Vec<Plates>> {
    let mut pairs: BTreeMap<(String, String), Plates> = BTreeMap::new();
    for instance in cell.instances.iter().filter(|instance| instance.cell.eq_ignore_ascii_case(MIM)) {
        let [top, bottom] = instance.nodes.as_slice() else {
            return bad_plates(format!("{} has {} terminals, and {MIM} has two", instance.name, instance.nodes.len()));
        };
        let size = |key: &str| match instance.parameter(key) {
            Some(value) if value > 0.0 => Ok(value),
            Some(value) => bad_plates(format!("{} has {key}={value}", instance.name)),
            None => bad_plates(format!("{} has no {key}", instance.name)),
        };
        let (width, length) = (size("w")?, size("l")?);
        let units = instance.parameter("m").unwrap_or(1.0);
        if units < 1.0 || units.fract() != 0.0 || units > f64::from(u32::MAX) {
            return bad_plates(format!("{} has m={units}, which is no whole number of units", instance.name));
        }

        let (top, bottom) = (port_of(top), port_of(bottom));
        let entry = pairs.entry((top.clone(), bottom.clone())).or_insert_with(|| Plates {
            group: "other".to_string(),
            top,
            bottom,
            units: 0,
            area_um2: 0.0,
            perimeter_um: 0.0,
        });
        entry.units += units as u32;
        entry.area_um2 += width * length * units;
        entry.perimeter_um += 2.0 * (width + length) * units;
    }

    let mut list = Vec::new();
    for group in GROUPS {
        let Some(found) = pairs.remove(&(group.top.to_string(), group.bottom.to_string())) else {
            return bad_plates(format!(
                "group {} has no units: no {MIM} has its top plate on {} and its bottom plate on {}",
                group.name, group.top, group.bottom
            ));
        };
        list.push(Plates { group: group.name.to_string(), ..found });
    }
    if let Some(dummies) = pairs.remove(&(DUMMY_NET.to_string(), DUMMY_NET.to_string())) {
        list.push(Plates { group: "dummy".to_string(), ..dummies });
    }
    list.extend(pairs.into_values());
    Ok(list)
}

/// The least and greatest of some values.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub min: f64,
    pub max: f64,
}

pub fn range(values: &[f64]) -> Result<Range> {
    Ok(Range { min: least(values.iter().copied())?, max: greatest(values.iter().copied())? })
}

/// One reading: the capacitance in farads from a driven net to a held one.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub drive: String,
    pub sense: String,
    pub farads: f64,
}

/// A pair's differential capacitance in farads, as the antiphase drive read
/// it and as the single drives give it by superposition.
#[derive(Clone, Debug, PartialEq)]
pub struct PairReading {
    pub name: &'static str,
    pub antiphase: f64,
    pub superposed: f64,
}

impl PairReading {
    /// The difference as a fraction of the superposition, which is infinite
    /// where only the superposition is zero.
    pub fn difference(&self) -> f64 {
        if self.antiphase == self.superposed {
            return 0.0;
        }
        ((self.antiphase - self.superposed) / self.superposed).abs()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub coefficients: Vec<(&'static str, f64)>,
    pub differential: Vec<(&'static str, f64)>,
    pub coefficient1: Range,
    pub coefficient2: Range,
    pub branches: Vec<(&'static str, f64)>,
    pub pairs: Vec<PairReading>,
    pub superposition_ppm: f64,
    pub readings: Vec<Reading>,
    pub plates: Vec<Plates>,
}

fn no_integrating<T>(name: &str, integrating: f64, what: String) -> Result<T> {
    Err(Error::Figure(format!("{what} reads {} fF, so {name} has no integrating capacitor", plain(integrating * 1e15))))
}

/// The figures from the values that ngspice printed and the plates of the
/// netlist. Each branch is the capacitance from a group's bottom net to its
/// top net, and a coefficient keeps its sign. The differential coefficients
/// divide the antiphase readings of their pairs.
pub fn figures(values: &HashMap<String, f64>, plates: Vec<Plates>) -> Result<Figures> {
    let mut readings = Vec::new();
    let mut branches = Vec::new();
    for group in measured() {
        for (index, sense) in senses(group).into_iter().enumerate() {
            let farads = ngspice::value(values, &measure(group.bottom, sense))?;
            if index == 0 {
                branches.push((group.name, farads));
            }
            readings.push(Reading { drive: group.bottom.to_string(), sense: sense.to_string(), farads });
        }
    }
    let branch = |name: &str| branches.iter().find(|(group, _)| *group == name).map(|(_, farads)| *farads);
    let reading = |drive: &str, sense: &str| {
        readings.iter().find(|reading: &&Reading| reading.drive == drive && reading.sense == sense).map(|reading| reading.farads)
    };

    // per half
    let mut coefficients = Vec::new();
    for coefficient in COEFFICIENTS {
        let output = group_named(coefficient.integrating).bottom;
        let joined = group_named(coefficient.input).top;
        let (Some(input), Some(feedback), Some(coupling)) =
            (branch(coefficient.input), branch(coefficient.integrating), reading(output, joined))
        else {
            return Err(Error::Figure(format!("no branch readings for {}", coefficient.name)));
        };
        let integrating = feedback + coupling;
        if integrating <= 0.0 {
            let group = group_named(coefficient.integrating);
            let what = format!("{} from {} to {}", group.name, group.bottom, group.top);
            return no_integrating(coefficient.name, integrating, what);
        }
        coefficients.push((coefficient.name, input / integrating));
    }

    // The drive of +1 V and -1 V is 2 V between the bottom nets, so the
    // superposition of the single drives is half their differential charge.
    let mut pairs = Vec::new();
    for pair in self::pairs() {
        let antiphase = ngspice::value(values, &antiphase_measure(pair.name))?;
        let mut charge = 0.0;
        for (drive, drive_sign) in pair.drive.iter().zip([1.0, -1.0]) {
            for (nets, sense_sign) in pair.summing.iter().zip([1.0, -1.0]) {
                for sense in nets {
                    let Some(farads) = reading(drive, sense) else {
                        return Err(Error::Figure(format!("no reading from {drive} to {sense} for the pair {}", pair.name)));
                    };
                    charge += drive_sign * sense_sign * farads;
                }
            }
        }
        pairs.push(PairReading { name: pair.name, antiphase, superposed: charge / 2.0 });
    }
    let superposition_ppm = greatest(pairs.iter().map(|pair| pair.difference() * 1e6))?;

    // both halves in antiphase
    let antiphase = |name: &str| pairs.iter().find(|pair| pair.name == name).map(|pair| pair.antiphase);
    let mut differential = Vec::new();
    for spec in DIFFERENTIALS {
        let (Some(input), Some(integrating)) = (antiphase(input_pair(&spec)), antiphase(integrating_pair(&spec))) else {
            return Err(Error::Figure(format!("no antiphase readings for {}", spec.name)));
        };
        if integrating <= 0.0 {
            let name = integrating_pair(&spec);
            return no_integrating(spec.name, integrating, format!("{name} in antiphase"));
        }
        differential.push((spec.name, input / integrating));
    }

    let of = |integrator: u32| -> Vec<f64> {
        DIFFERENTIALS
            .iter()
            .zip(&differential)
            .filter(|(spec, _)| coefficient_named(spec.positive).integrator == integrator)
            .map(|(_, (_, value))| *value)
            .collect()
    };
    Ok(Figures {
        coefficient1: range(&of(1))?,
        coefficient2: range(&of(2))?,
        coefficients,
        differential,
        branches,
        pairs,
        superposition_ppm,
        readings,
        plates,
    })
}

/// The antiphase reading of every pair must agree with the superposition of
/// the single drives, or the drive or the summing set of the deck is wrong.
pub fn agreement(figures: &Figures) -> Result<()> {
    for pair in &figures.pairs {
        if pair.difference().is_nan() || pair.difference() > SUPERPOSITION_TOLERANCE {
            return Err(Error::Figure(format!(
                "{} reads {} fF with its halves in antiphase and {} fF by superposition of the single drives, \
                 {} ppm apart, beyond {} ppm",
                pair.name,
                plain(pair.antiphase * 1e15),
                plain(pair.superposed * 1e15),
                plain(pair.difference() * 1e6),
                plain(SUPERPOSITION_TOLERANCE * 1e6)
            )));
        }
    }
    Ok(())
}

/// The figures as signoff reads them, by name.
pub fn report(figures: &Figures) -> Vec<(String, f64)> {
    let mut lines = vec![
        ("coefficient1_min".to_string(), figures.coefficient1.min),
        ("coefficient1_max".to_string(), figures.coefficient1.max),
        ("coefficient2_min".to_string(), figures.coefficient2.min),
        ("coefficient2_max".to_string(), figures.coefficient2.max),
    ];
    lines.extend(figures.differential.iter().map(|(name, value)| (name.to_string(), *value)));
    lines.extend(figures.coefficients.iter().map(|(name, value)| (name.to_string(), *value)));
    lines.extend(figures.pairs.iter().map(|pair| (format!("c_ff_{}", pair.name), pair.antiphase * 1e15)));
    lines.extend(figures.branches.iter().map(|(name, farads)| (format!("c_ff_{name}"), farads * 1e15)));
    lines.push(("superposition_ppm".to_string(), figures.superposition_ppm));

    let mut other = 0;
    for plates in &figures.plates {
        if plates.group == "other" {
            other += plates.units;
            continue;
        }
        lines.push((format!("units_{}", plates.group), f64::from(plates.units)));
        lines.push((format!("area_um2_{}", plates.group), plates.area_um2));
        lines.push((format!("perimeter_um_{}", plates.group), plates.perimeter_um));
    }
    lines.push(("units_other".to_string(), f64::from(other)));
    lines
}

/// The whole bench: read the netlist and its plates, write the deck in the
/// folder, run it, work out the figures, keep the tables beside them and
/// hold the antiphase readings to the superposition of the single drives.
pub fn run(header: &Path, netlist: &Path, folder: &Path) -> Result<Figures> {
    let Inputs { header, netlist, folder, cell } = open(header, netlist, folder, CELL)?;
    check_ports(&cell.ports)?;
    let plates = plates(&cell)?;

    let path = folder.join("intcap.sp");
    ngspice::write(&path, &deck(&header, &netlist, &cell.ports)?)?;
    let output = ngspice::run(&path, &folder.join("intcap.log"))?;
    let figures = figures(&ngspice::printed(&output)?, plates)?;

    // plates and readings, for the record
    let mut table = String::from("group,top,bottom,units,area_um2,perimeter_um\n");
    for plates in &figures.plates {
        table.push_str(&format!(
            "{},{},{},{},{},{}\n",
            plates.group,
            plates.top,
            plates.bottom,
            plates.units,
            plain(plates.area_um2),
            plain(plates.perimeter_um)
        ));
    }
    write(folder.join("intcap_plates.csv"), table)?;
    let mut table = String::from("drive,sense,capacitance_ff\n");
    for reading in &figures.readings {
        table.push_str(&format!("{},{},{}\n", reading.drive, reading.sense, plain(reading.farads * 1e15)));
    }
    write(folder.join("intcap_capacitances.csv"), table)?;
    let mut table = String::from("pair,drive_p,drive_n,summing_p,summing_n,antiphase_ff,superposed_ff\n");
    for (pair, reading) in pairs().iter().zip(&figures.pairs) {
        table.push_str(&format!(
            "{},{},{},{},{},{},{}\n",
            pair.name,
            pair.drive[0],
            pair.drive[1],
            pair.summing[0].join(" "),
            pair.summing[1].join(" "),
            plain(reading.antiphase * 1e15),
            plain(reading.superposed * 1e15)
        ));
    }
    write(folder.join("intcap_pairs.csv"), table)?;

    agreement(&figures)?;
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn range_in_both_orders() {
        for values in [[0.998, 1.004, 1.001], [1.004, 0.998, 1.001], [1.001, 1.004, 0.998]] {
            assert_eq!(range(&values).unwrap(), Range { min: 0.998, max: 1.004 });
        }
        assert!(range(&[]).is_err());
        assert!(range(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn ports_are_checked_by_name() {
        let mut ports: Vec<String> = PORTS.iter().rev().map(|port| port.to_ascii_lowercase()).collect();
        assert!(check_ports(&ports).is_ok());
        ports.push("S1P".to_string());
        assert!(check_ports(&ports).unwrap_err().to_string().contains("twice"));
        ports.pop();
        ports.retain(|port| port != "rb2n");
        assert!(check_ports(&ports).unwrap_err().to_string().contains("lacks the ports RB2N"));
        ports.push("RB2X".to_string());
        let error = check_ports(&ports).unwrap_err().to_string();
        assert!(error.contains("RB2N") && !error.contains("RB2X"), "{error}");
        ports.push("RB2N".to_string());
        assert!(check_ports(&ports).unwrap_err().to_string().contains("RB2X"));
    }

    #[test]
    fn every_port_but_the_drive_is_read_top_net_first() {
        for group in measured() {
            let senses = senses(group);
            assert_eq!(senses[0], group.top);
            assert_eq!(senses.len(), PORTS.len() - 1);
            assert!(!senses.contains(&group.bottom) && senses[1..].iter().all(|sense| *sense != group.top));
        }
    }

    #[test]
    fn every_measured_group_has_its_own_drive() {
        let groups = measured();
        assert_eq!(groups.len(), 10);
        for (index, group) in groups.iter().enumerate() {
            assert!(groups[index + 1..].iter().all(|other| other.bottom != group.bottom), "{}", group.name);
        }
    }

    #[test]
    fn pairs_drive_both_halves_and_sum_where_ph2_joins() {
        let pairs = pairs();
        let expected = [
            ("cu1", ["L1P", "L1N"], [vec!["R1P"], vec!["R1N"]]),
            ("ci1", ["X4P", "X4N"], [vec!["S1P", "R1P"], vec!["S1N", "R1N"]]),
            ("cd1", ["L2P", "L2N"], [vec!["R1P"], vec!["R1N"]]),
            ("cu2", ["L3P", "L3N"], [vec!["R2P"], vec!["R2N"]]),
            ("ci2", ["I2P", "I2N"], [vec!["S2P", "R2P"], vec!["S2N", "R2N"]]),
        ]
        .map(|(name, drive, summing)| Pair { name, drive, summing });
        assert_eq!(pairs, expected);

        // b1 sums the same nets for ci1 as a1 does
        let b1 = coefficient_named("b1p");
        assert_eq!(pair(b1.integrating, "ci1n", [Some(b1.input), Some("cd1n")]), pairs[1]);
    }

    #[test]
    fn deck_drives_each_pair_in_antiphase() {
        let ports: Vec<String> = PORTS.iter().map(|port| port.to_string()).collect();
        let text = deck(Path::new("header.spice"), Path::new("intcap.spice"), &ports).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let at = lines.iter().position(|line| *line == "alter @vx4n[acphase]=180").unwrap();
        assert_eq!(&lines[at - 2..at], ["alter @vx4p[acmag]=1", "alter @vx4n[acmag]=1"]);
        assert_eq!(lines[at + 2], "let c_diff_ci1 = real((i(vs1p)+i(vr1p)-i(vs1n)-i(vr1n))/j(2*pi*1e6*(v(x4p)-v(x4n))))");
        assert_eq!(&lines[at + 4..at + 7], ["alter @vx4p[acmag]=0", "alter @vx4n[acmag]=0", "alter @vx4n[acphase]=0"]);
        assert!(lines.contains(&"let c_diff_cu2 = real((i(vr2p)-i(vr2n))/j(2*pi*1e6*(v(l3p)-v(l3n))))"));
        assert_eq!(lines.iter().filter(|line| line.ends_with("[acphase]=180")).count(), 5);
        assert_eq!(lines[lines.len() - 3..], ["rusage time", ".endc", ".end"]);
    }

    /// Printed values of an array whose branches are 160 fF times the scale
    /// of each group, with no coupling off the branches, so that each pair
    /// reads the mean of its halves in antiphase.
    fn values(scale: [f64; 10]) -> HashMap<String, f64> {
        let mut values = HashMap::new();
        for (group, scale) in measured().into_iter().zip(scale) {
            for sense in senses(group) {
                let farads = if sense == group.top { 160e-15 * scale } else { 0.0 };
                values.insert(measure(group.bottom, sense), farads);
            }
        }
        for pair in pairs() {
            let halves = [0, 1].map(|side| values[&measure(pair.drive[side], pair.summing[side][0])]);
            values.insert(antiphase_measure(pair.name), (halves[0] + halves[1]) / 2.0);
        }
        values
    }

    fn by_name(list: &[(&'static str, f64)]) -> HashMap<&'static str, f64> {
        list.iter().copied().collect()
    }

    #[test]
    fn coefficients_keep_their_sign_and_order() {
        // ci1p ci1n cu1p cu1n cd1p cd1n ci2p ci2n cu2p cu2n
        let found = figures(&values([1.0, 1.0, 1.002, 0.999, 1.0, 1.003, 1.0, 2.0, -1.0, 2.01]), Vec::new()).unwrap();
        let halves = by_name(&found.coefficients);
        assert!((halves["a1p"] - 1.002).abs() < 1e-12);
        assert!((halves["b1n"] - 1.003).abs() < 1e-12);
        assert!((halves["a2p"] + 1.0).abs() < 1e-12);
        assert!((halves["a2n"] - 1.005).abs() < 1e-12);
        let differential = by_name(&found.differential);
        assert!((differential["a1"] - 1.0005).abs() < 1e-12);
        assert!((differential["b1"] - 1.0015).abs() < 1e-12);
        assert!((differential["a2"] - 1.01 / 3.0).abs() < 1e-12);
        assert_eq!(found.coefficient1, Range { min: differential["a1"], max: differential["b1"] });
        assert_eq!(found.coefficient2, Range { min: differential["a2"], max: differential["a2"] });
        assert_eq!(found.readings.len(), 10 * (PORTS.len() - 1));
        assert!(agreement(&found).is_ok());

        // b1 below a1
        let found = figures(&values([1.0, 1.0, 1.0, 1.003, 1.002, 0.999, 1.0, 1.0, 1.0, 1.0]), Vec::new()).unwrap();
        let differential = by_name(&found.differential);
        assert_eq!(found.coefficient1, Range { min: differential["b1"], max: differential["a1"] });

        let error = figures(&values([1.0, -1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]), Vec::new()).unwrap_err();
        assert!(error.to_string().contains("ci1n from X4N to S1N reads -160"), "{error}");
        let mut values = values([1.0; 10]);
        values.insert(antiphase_measure("ci2"), -1e-18);
        let error = figures(&values, Vec::new()).unwrap_err();
        assert!(error.to_string().contains("ci2 in antiphase reads -0.001"), "{error}");
    }

    #[test]
    fn the_output_coupling_to_the_input_plate_counts_with_c_i() {
        let mut values = values([1.0; 10]);
        values.insert(measure("X4P", "R1P"), 1.6e-15);
        values.insert(measure("L1P", "S1P"), 5.0e-15);
        values.insert(antiphase_measure("ci1"), 160.8e-15);
        let found = figures(&values, Vec::new()).unwrap();
        let halves = by_name(&found.coefficients);
        assert!((halves["a1p"] - 160.0 / 161.6).abs() < 1e-12, "{}", halves["a1p"]);
        assert!((halves["b1p"] - 160.0 / 161.6).abs() < 1e-12, "{}", halves["b1p"]);
        assert!((halves["a1n"] - 1.0).abs() < 1e-12);
        assert!((by_name(&found.differential)["a1"] - 160.0 / 160.8).abs() < 1e-12);
        assert!(agreement(&found).is_ok());
    }

    #[test]
    fn couplings_between_the_halves_enter_the_differential_alone() {
        let mut values = values([1.0; 10]);
        values.insert(measure("X4P", "S1N"), 1.6e-15);
        values.insert(measure("X4N", "R1P"), 1.2e-15);
        values.insert(measure("L1N", "R1P"), 0.6e-15);
        values.insert(measure("L1N", "S1P"), 0.9e-15);

        // halves of (160 - 1.6) - (1.2 - 160) and of 160 - (0.6 - 160)
        values.insert(antiphase_measure("ci1"), 158.6e-15);
        values.insert(antiphase_measure("cu1"), 159.7e-15);
        let found = figures(&values, Vec::new()).unwrap();
        assert!(agreement(&found).is_ok(), "{:?}", found.pairs);
        assert!((by_name(&found.differential)["a1"] - 159.7 / 158.6).abs() < 1e-12);
        assert!((by_name(&found.differential)["b1"] - 160.0 / 158.6).abs() < 1e-12);
        assert_eq!(by_name(&found.coefficients)["a1p"], 1.0);

        // the cross terms added, or left out
        for wrong in [161.4e-15, 160.0e-15] {
            values.insert(antiphase_measure("ci1"), wrong);
            let error = agreement(&figures(&values, Vec::new()).unwrap()).unwrap_err();
            assert!(
                error.to_string().contains("ci1 reads") && error.to_string().contains("158.6000 fF by superposition"),
                "{error}"
            );
        }
    }

    #[test]
    fn antiphase_and_superposition_just_inside_and_just_past_the_tolerance() {
        for (factor, agrees) in [(1.0 + 0.8e-6, true), (1.0 - 0.8e-6, true), (1.0 + 1.2e-6, false), (1.0 - 1.2e-6, false)] {
            let mut values = values([1.0; 10]);
            values.insert(antiphase_measure("cu2"), 160e-15 * factor);
            let found = figures(&values, Vec::new()).unwrap();
            assert!((found.superposition_ppm - (factor - 1.0).abs() * 1e6).abs() < 1e-6, "{factor}: {}", found.superposition_ppm);
            assert_eq!(agreement(&found).is_ok(), agrees, "{factor}");
        }
        let error = agreement(
            &figures(&values([1.0; 10]), Vec::new())
                .map(|mut found| {
                    found.pairs[3].antiphase = -found.pairs[3].superposed;
                    found
                })
                .unwrap(),
        )
        .unwrap_err();
        assert!(error.to_string().contains("cu2 reads -160.0000 fF"), "{error}");
    }

    #[test]
    fn the_greatest_difference_in_both_orders() {
        for (ci1, cu2) in [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)] {
            let mut values = values([1.0; 10]);
            values.insert(antiphase_measure("ci1"), 160e-15 * (1.0 + ci1));
            values.insert(antiphase_measure("cu2"), 160e-15 * (1.0 - cu2));
            let found = figures(&values, Vec::new()).unwrap();
            assert!((found.superposition_ppm - 0.5).abs() < 1e-6, "{}", found.superposition_ppm);
        }
    }

    #[test]
    fn a_missing_or_garbled_reading_is_an_error() {
        for name in ["c_l3n_r2n".to_string(), antiphase_measure("ci2")] {
            let mut missing = values([1.0; 10]);
            missing.remove(&name);
            assert!(figures(&missing, Vec::new()).unwrap_err().to_string().contains(&name));
        }
        for name in ["c_x4p_s1p".to_string(), antiphase_measure("cd1")] {
            let mut garbled = values([1.0; 10]);
            garbled.insert(name.clone(), f64::NAN);
            assert!(figures(&garbled, Vec::new()).unwrap_err().to_string().contains(&name));
            garbled.insert(name.clone(), f64::INFINITY);
            assert!(figures(&garbled, Vec::new()).unwrap_err().to_string().contains(&name));
        }
    }
}
