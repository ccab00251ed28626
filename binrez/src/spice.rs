use crate::cell::{Cell, Value};
use crate::error::Error;
use crate::geom::Nm;

fn microns(value: Nm) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn value(value: &Value) -> String {
    match value {
        Value::Length(length) => microns(*length),
        Value::Count(count) => count.to_string(),
        Value::Number(number) => number.to_string(),
    }
}

fn subcircuit(cell: &Cell, out: &mut String) {
    out.push_str(&format!(".subckt {} {}\n", cell.name, cell.port_names().join(" ")));
    for device in &cell.devices {
        let mut words = vec![format!("X{}", device.name)];
        words.extend(device.terminals.iter().map(|(_, net)| net.clone()));
        words.push(device.model.clone());
        words.extend(device.parameters.iter().map(|(name, number)| format!("{name}={}", value(number))));
        out.push_str(&words.join(" "));
        out.push('\n');
    }
    for instance in &cell.instances {
        out.push_str(&format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell.name));
    }
    out.push_str(&format!(".ends {}\n", cell.name));
}

/// The cell's subcircuit after those of its children.
pub fn write(cell: &Cell, generator: &str) -> Result<String, Error> {
    let mut out = format!("* {} netlist written by {generator}\n", cell.name);
    for part in cell.hierarchy()? {
        out.push('\n');
        subcircuit(part, &mut out);
    }
    Ok(out)
}
