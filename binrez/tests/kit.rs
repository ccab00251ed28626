mod common;

use binrez::tech::{self, Kit};
use binrez::Error;
use common::pdk_root;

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

#[test]
fn the_kit_names_the_terminals_of_each_device_model() {
    let kit = common::kit();
    let names = |model: &str| kit.terminals(model).map(|terminals| terminals.join(" "));
    assert_eq!(names("sky130_fd_pr__cap_mim_m3_1").as_deref(), Some("c0 c1"));
    assert_eq!(names("sky130_fd_pr__nfet_01v8").as_deref(), Some("d g s b"));
    assert_eq!(names("sky130_fd_pr__pfet_01v8").as_deref(), Some("d g s b"));
    assert_eq!(names("sky130_fd_pr__res_high_po_0p35").as_deref(), Some("r0 r1 b"));
    assert_eq!(names("sky130_fd_pr__pnp_05v5_W0p68L0p68").as_deref(), Some("collector base emitter"));
    assert_eq!(names("nokit_cap"), None);
}

#[test]
fn subcircuit_lines_read_with_their_continuations() {
    let text = ".SUBCKT Cap A B w=1\n+ l=2\n.subckt wide d g\n+ s b\n+ params: w=1\n* .subckt commented x y\n.subckt\n";
    let found = tech::parse_subcircuits(text);
    assert_eq!(
        found,
        vec![
            ("cap".to_string(), vec!["a".to_string(), "b".to_string()]),
            ("wide".to_string(), ["d", "g", "s", "b"].iter().map(|t| t.to_string()).collect()),
        ]
    );
    assert!(tech::parse_subcircuits("\u{fffd}\u{fffd}garbled .subckt").is_empty());
}

#[test]
fn a_kit_without_device_models_fails() {
    let folder = common::scratch("nokit");
    let lyp = Kit::layer_file(&folder, "nokit");
    std::fs::create_dir_all(lyp.parent().unwrap()).unwrap();
    std::fs::copy(Kit::layer_file(&pdk_root(), "sky130A"), &lyp).unwrap();
    let error = Kit::open(&folder, "nokit").unwrap_err();
    assert!(matches!(error, Error::KitNotFound { .. }), "{error}");
    assert!(error.to_string().contains("spice"), "{error}");

    std::fs::create_dir_all(Kit::model_folder(&folder, "nokit")).unwrap();
    std::fs::write(Kit::model_folder(&folder, "nokit").join("empty.spice"), "* nothing here\n").unwrap();
    let error = Kit::open(&folder, "nokit").unwrap_err();
    assert!(matches!(error, Error::KitMismatch(_)), "{error}");
}
