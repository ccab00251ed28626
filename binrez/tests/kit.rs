use binrez::tech::{self, Kit};
use binrez::Error;
use std::path::PathBuf;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder"))
}

#[test]
fn every_layer_matches_the_kit() {
    let kit = Kit::open(&pdk_root(), "sky130A").unwrap();
    let text = std::fs::read_to_string(Kit::layer_file(&pdk_root(), "sky130A")).unwrap();
    let table = tech::parse_layer_table(&text).unwrap();
    for layer in tech::all_layers() {
        let key = format!("{}.{}", layer.name, layer.purpose);
        assert_eq!(table[&key], (layer.number, layer.datatype), "{key}");
    }
    assert_eq!(kit.name, "sky130A");
}

#[test]
fn rule_values_match_the_kit_deck() {
    let kit = Kit::open(&pdk_root(), "sky130A").unwrap();
    let rules = tech::parse_deck_rules(&std::fs::read_to_string(kit.drc_deck()).unwrap());
    let expected = [
        ("capm.1", tech::rule::CAPM_WIDTH),
        ("capm.2b", tech::rule::CAPM_PLATE_SPACE),
        ("capm.3", tech::rule::CAPM_M3_ENCLOSURE),
        ("capm.4", tech::rule::CAPM_VIA3_ENCLOSURE),
        ("capm.5", tech::rule::CAPM_VIA3_SPACE),
        ("via2.1a_a", tech::rule::VIA2_SIZE),
        ("via2.2", tech::rule::VIA2_SPACE),
        ("via3.1_a", tech::rule::VIA3_SIZE),
        ("via3.2", tech::rule::VIA3_SPACE),
        ("m4.3", tech::rule::M4_VIA3_ENCLOSURE),
        ("m4.1", tech::rule::M4_WIDTH),
        ("m3.1", tech::rule::M3_WIDTH),
        ("licon.3", tech::rule::LICON_SIZE),
        ("ct.1_a", tech::rule::MCON_SIZE),
        ("via.1a_a", tech::rule::VIA1_SIZE),
    ];
    for (name, value) in expected {
        assert_eq!(rules.get(name), Some(&value), "{name}");
    }
    assert_eq!(rules.get("m4.5ab"), Some(&tech::rule::M4_SPACE));
}

#[test]
fn a_kit_that_is_not_here_fails_cleanly() {
    let error = Kit::open(&pdk_root(), "nokit").unwrap_err();
    assert!(matches!(error, Error::KitNotFound { .. }), "{error}");
    assert!(error.to_string().contains("nokit"));
}

#[test]
fn a_garbled_layer_table_fails() {
    assert!(tech::parse_layer_table("<name>met1.drawing - 68/x</name>").is_err());
    assert!(tech::parse_layer_table("nothing here").is_err());
}
