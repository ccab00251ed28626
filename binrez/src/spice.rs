use crate::cell::{Cell, Device};
use crate::geom::Nm;

fn microns(value: Nm) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn subcircuit(cell: &Cell, out: &mut String) {
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    out.push_str(&format!(".subckt {} {}\n", cell.name, ports.join(" ")));
    for device in &cell.devices {
        match device {
            Device::Mim { name, top, bottom, width, length } => out.push_str(&format!(
                "X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={} L={} m=1\n",
                microns(*width),
                microns(*length)
            )),
        }
    }
    for instance in &cell.instances {
        out.push_str(&format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell.name));
    }
    out.push_str(&format!(".ends {}\n", cell.name));
}

/// The cell's subcircuit after those of its children.
pub fn write(cell: &Cell, generator: &str) -> String {
    let mut out = format!("* {} netlist written by {generator}\n", cell.name);
    for part in cell.hierarchy() {
        out.push('\n');
        subcircuit(part, &mut out);
    }
    out
}
