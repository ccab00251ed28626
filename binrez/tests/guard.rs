mod common;

use binrez::cell::{Cell, Primitive, Usage};
use binrez::geom::Rect;
use binrez::guard::{GuardRing, Kind};
use binrez::tech::{self, rule};

fn drawn(kind: Kind) -> (GuardRing, Cell) {
    let ring = GuardRing::new("ring", kind, Rect::new(0, 0, 10_000, 6_000), "BULK");
    let cell = ring.cell().unwrap();
    (ring, cell)
}

#[test]
fn the_tap_closes_round_the_box() {
    let (ring, cell) = drawn(Kind::PTap);
    let taps: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == tech::TAP).map(|s| s.rect).collect();
    let outer = ring.inner.grow(ring.width);
    assert_eq!(taps.iter().copied().reduce(|a, b| a.union(&b)), Some(outer));
    for side in [Rect::new(outer.x0, outer.y0, outer.x1, 0), Rect::new(outer.x0, 6_000, outer.x1, outer.y1)] {
        assert!(taps.contains(&side));
    }
    assert!(taps.iter().any(|t| t.x0 == outer.x0 && t.y0 <= 0 && t.y1 >= 6_000));
    assert!(taps.iter().any(|t| t.x1 == outer.x1 && t.y0 <= 0 && t.y1 >= 6_000));
    assert!(cell.shapes.iter().any(|s| s.layer == tech::PSDM));
    assert!(!cell.shapes.iter().any(|s| s.layer == tech::NWELL || s.layer == tech::NSDM));
}

#[test]
fn every_contact_sits_inside_the_tap_with_its_enclosure() {
    let (_, cell) = drawn(Kind::PTap);
    let taps: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == tech::TAP).map(|s| s.rect).collect();
    let contacts: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == tech::LICON).map(|s| s.rect).collect();
    assert!(contacts.len() > 40);
    for contact in &contacts {
        let needed = contact.grow(rule::TAP_LICON_ENCLOSURE);
        assert!(taps.iter().any(|tap| tap.contains(&needed)), "{contact:?}");
    }
    for (i, a) in contacts.iter().enumerate() {
        for b in &contacts[i + 1..] {
            assert!(!a.grow(rule::LICON_SPACE - 5).overlaps(b), "{a:?} and {b:?} are too close");
        }
    }
}

#[test]
fn an_n_tap_ring_sits_in_a_well_over_the_box() {
    let (ring, cell) = drawn(Kind::NTap);
    let well: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == tech::NWELL).map(|s| s.rect).collect();
    assert_eq!(well, vec![ring.inner.grow(ring.width + rule::NWELL_TAP_ENCLOSURE)]);
    assert!(cell.shapes.iter().any(|s| s.layer == tech::NSDM));
    assert!(!cell.shapes.iter().any(|s| s.layer == tech::PSDM));
}

#[test]
fn a_ring_too_narrow_for_its_contacts_is_refused() {
    let mut ring = GuardRing::new("narrow", Kind::PTap, Rect::new(0, 0, 10_000, 6_000), "BULK");
    ring.width = rule::LICON_SIZE + 2 * rule::TAP_LICON_ENCLOSURE - 5;
    assert!(ring.build().is_err());
    ring.width += 5;
    ring.build().unwrap();
}

#[test]
fn the_ring_carries_its_net_on_a_met1_pin() {
    for (kind, usage) in [(Kind::PTap, Usage::Ground), (Kind::NTap, Usage::Power)] {
        let (ring, cell) = drawn(kind);
        assert_eq!(cell.port_names(), vec!["BULK"]);
        assert_eq!(cell.ports[0].usage, usage);
        let pin = cell.pin("BULK").unwrap();
        assert_eq!(pin.metal, tech::M1);
        assert!(ring.outer().contains(&pin.rect) && !ring.inner.overlaps(&pin.rect));
    }
}

#[test]
fn a_parent_draws_the_ring_flat() {
    let (_, ring) = drawn(Kind::PTap);
    let mut parent = Cell::new("parent");
    parent.draw_flat(&ring).unwrap();
    assert_eq!(parent.shapes.len(), ring.shapes.len());
    assert!(parent.pins.is_empty() && parent.ports.is_empty());

    let array = common::small_array().cell().unwrap();
    assert!(parent.draw_flat(&array).unwrap_err().to_string().contains("holds devices"));
}
