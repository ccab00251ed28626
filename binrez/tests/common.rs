use binrez::mim::{Group, MimArray, TopRouting};

pub fn small_array() -> MimArray {
    MimArray {
        name: "probe".to_string(),
        unit_width: 3000,
        unit_length: 3000,
        rows: 5,
        cols: 5,
        groups: vec![Group::new("a", 9, "TOP", "A"), Group::new("b", 8, "TOP", "B"), Group::new("c", 4, "TOP", "C")],
        pinned: Vec::new(),
        routing: TopRouting::Grid { net: "TOP".to_string(), corner: None },
        ground: "VSS".to_string(),
        ports: ["TOP", "A", "B", "C", "VSS"].iter().map(|p| p.to_string()).collect(),
    }
}

pub fn scratch(name: &str) -> std::path::PathBuf {
    let path = std::env::temp_dir().join(format!("binrez-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}
