#![allow(dead_code)]

use binrez::mim::{Group, MimArray, TopRouting};
use binrez::tech::Kit;
use std::path::PathBuf;
use std::sync::OnceLock;

pub fn small_array() -> MimArray {
    MimArray {
        name: "probe".to_string(),
        unit_width: 3000,
        unit_length: 3000,
        rows: 5,
        cols: 5,
        groups: vec![Group::new("a", 9, "TOP", "A"), Group::new("b", 8, "TOP", "B"), Group::new("c", 4, "TOP", "C")],
        pinned: Vec::new(),
        routing: TopRouting::Grid { net: "TOP".to_string(), left_to_caller: Vec::new() },
        ground: "VSS".to_string(),
        ports: ["TOP", "A", "B", "C", "VSS"].iter().map(|p| p.to_string()).collect(),
    }
}

pub fn scratch(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("binrez-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder"))
}

/// The kit, read once for all tests of a file.
pub fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| Kit::open(&pdk_root(), "sky130A").expect("sky130A is installed"))
}
