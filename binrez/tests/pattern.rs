use binrez::pattern::{Pattern, Pin, Site};
use binrez::Error;

fn check_centred(pattern: &Pattern) {
    for (group, name) in pattern.groups().iter().enumerate() {
        assert_eq!(pattern.moment(Some(group)), (0, 0), "group {name} is off centre");
    }
    assert_eq!(pattern.moment(None), (0, 0), "the spare sites are off centre");
}

#[test]
fn every_group_is_centred_with_one_odd_group() {
    let pattern = Pattern::common_centroid(5, 5, &[("a", 1), ("b", 8), ("c", 16)], &[]).unwrap();
    check_centred(&pattern);
    assert_eq!(pattern.at(Site { row: 2, col: 2 }), Some(0));
}

#[test]
fn three_odd_groups_use_the_centre_and_two_triplets() {
    let pattern = Pattern::common_centroid(9, 9, &[("p", 37), ("n", 37)], &[]).unwrap();
    check_centred(&pattern);
    assert_eq!(pattern.count(0), 37);
    assert_eq!(pattern.count(1), 37);
    assert_eq!(pattern.at(Site { row: 4, col: 4 }), Some(0));

    let centre = vec![Pin { group: None, site: Site { row: 4, col: 4 } }];
    let pattern = Pattern::common_centroid(9, 9, &[("p", 37), ("n", 37)], &centre).unwrap();
    check_centred(&pattern);
    assert_eq!(pattern.at(Site { row: 4, col: 4 }), None);
}

#[test]
fn an_odd_set_of_spares_takes_the_outermost_triplet() {
    let centre = vec![Pin { group: Some("a".to_string()), site: Site { row: 5, col: 5 } }];
    let pattern = Pattern::common_centroid(11, 11, &[("a", 1), ("b", 71), ("c", 38)], &centre).unwrap();
    check_centred(&pattern);
    let spares = pattern.sites_of(None);
    assert_eq!(spares.len(), 11);
    assert!(spares.iter().all(|site| site.row == 0 || site.row == 10 || site.col == 0 || site.col == 10));
}

#[test]
fn even_groups_centre_on_an_even_grid() {
    let pattern = Pattern::common_centroid(4, 6, &[("a", 2), ("b", 6), ("c", 12)], &[]).unwrap();
    check_centred(&pattern);
    assert_eq!(pattern.sites_of(None).len(), 4);
}

#[test]
fn spares_take_the_outermost_sites() {
    let pattern = Pattern::common_centroid(5, 5, &[("a", 21)], &[]).unwrap();
    for corner in [Site { row: 0, col: 0 }, Site { row: 0, col: 4 }, Site { row: 4, col: 0 }, Site { row: 4, col: 4 }] {
        assert_eq!(pattern.at(corner), None);
    }
}

#[test]
fn pinned_sites_are_kept() {
    let pins = vec![
        Pin { group: Some("b".to_string()), site: Site { row: 0, col: 0 } },
        Pin { group: Some("b".to_string()), site: Site { row: 4, col: 4 } },
        Pin { group: None, site: Site { row: 0, col: 4 } },
        Pin { group: None, site: Site { row: 4, col: 0 } },
    ];
    let pattern = Pattern::common_centroid(5, 5, &[("a", 1), ("b", 4), ("c", 18)], &pins).unwrap();
    check_centred(&pattern);
    assert_eq!(pattern.at(Site { row: 0, col: 0 }), Some(1));
    assert_eq!(pattern.at(Site { row: 0, col: 4 }), None);
}

#[test]
fn two_single_units_cannot_share_a_centroid() {
    let error = Pattern::common_centroid(5, 5, &[("a", 1), ("b", 1), ("c", 1), ("d", 2)], &[]).unwrap_err();
    assert!(matches!(error, Error::NotCommonCentroid(_)), "{error}");
}

#[test]
fn an_odd_group_on_an_even_grid_is_refused() {
    let error = Pattern::common_centroid(4, 4, &[("a", 3), ("b", 13)], &[]).unwrap_err();
    assert!(matches!(error, Error::NotCommonCentroid(_)), "{error}");
    assert!(error.to_string().contains("group a"));
}

#[test]
fn a_pinned_site_without_its_mirror_is_refused() {
    let pins = vec![Pin { group: Some("b".to_string()), site: Site { row: 0, col: 0 } }];
    let error = Pattern::common_centroid(5, 5, &[("a", 1), ("b", 2), ("c", 22)], &pins).unwrap_err();
    assert!(matches!(error, Error::NotCommonCentroid(_)), "{error}");
}

#[test]
fn bad_counts_and_names_are_refused() {
    assert!(matches!(Pattern::common_centroid(3, 3, &[("a", 0)], &[]), Err(Error::BadCount { .. })));
    assert!(matches!(Pattern::common_centroid(3, 3, &[("a", -2)], &[]), Err(Error::BadCount { .. })));
    assert!(matches!(Pattern::common_centroid(3, 3, &[("a", 2), ("a", 2)], &[]), Err(Error::DuplicateGroup(_))));
    assert!(matches!(Pattern::common_centroid(3, 3, &[("a", 10)], &[]), Err(Error::Pattern(_))));
}

#[test]
fn text_shows_the_top_row_first_and_a_legend() {
    let sites = vec![Some(1), Some(0), None, Some(0), Some(0), Some(0), None, Some(0), Some(1)];
    let pattern = Pattern::new(3, 3, &["x", "ref"], sites).unwrap();
    assert!(pattern.is_common_centroid());

    // The padded x at the end of the middle row is trimmed.
    let expected = "\
... x   ref
x   x   x
ref x   ...

x   5 units
ref 2 units
... 2 spare sites
";
    assert_eq!(pattern.to_text(), expected);
}

#[test]
fn rows_read_top_first_with_dots_for_spares() {
    let pattern = Pattern::from_rows(&["a", "b"], &["a b ..", ". b a"]).unwrap();
    assert_eq!((pattern.rows(), pattern.cols()), (2, 3));
    assert_eq!(pattern.at(Site { row: 1, col: 0 }), Some(0));
    assert_eq!(pattern.at(Site { row: 1, col: 2 }), None);
    assert_eq!(pattern.at(Site { row: 0, col: 0 }), None);
    assert_eq!(pattern.at(Site { row: 0, col: 1 }), Some(1));
    assert!(pattern.is_common_centroid());
}

#[test]
fn rows_off_centre_are_read_as_they_stand() {
    let pattern = Pattern::from_rows(&["a", "b"], &["a a", "b b"]).unwrap();
    assert!(!pattern.is_common_centroid());
}

#[test]
fn ragged_rows_and_unknown_names_are_refused() {
    let cases: [(&[&str], &str); 4] = [
        (&["a b", "b"], "row 0 has 1 sites and the top row 2"),
        (&["a c", "b a"], "row 1 column 1 names c"),
        (&[], "at least one row"),
        (&["", ""], "at least one row"),
    ];
    for (rows, says) in cases {
        let error = Pattern::from_rows(&["a", "b"], rows).unwrap_err();
        assert!(matches!(error, Error::Pattern(_)), "{error}");
        assert!(error.to_string().contains(says), "{error}");
    }
    assert!(matches!(Pattern::from_rows(&["a", "a"], &["a"]), Err(Error::DuplicateGroup(_))));
}

fn refused_pattern(rows: usize, cols: usize, groups: &[&str], sites: Vec<Option<usize>>) -> String {
    let error = Pattern::new(rows, cols, groups, sites).unwrap_err();
    assert!(matches!(error, Error::Pattern(_)), "{error}");
    error.to_string()
}

#[test]
fn sites_must_fill_the_grid() {
    let groups = ["a", "b", "c"];
    for count in [21, 24, 26] {
        let message = refused_pattern(5, 5, &groups, vec![Some(0); count]);
        assert!(message.contains(&format!("{count} sites do not fill 5 rows of 5 columns")), "{message}");
    }
    let message = refused_pattern(usize::MAX, 2, &groups, vec![Some(0); 4]);
    assert!(message.contains("4 sites do not fill"), "{message}");

    let pattern = Pattern::new(5, 5, &groups, vec![Some(0); 25]).unwrap();
    assert_eq!(pattern.count(0), 25);
}

#[test]
fn a_site_names_only_a_declared_group() {
    let mut sites = vec![Some(0), Some(1), Some(2), None];
    for group in [7, 3] {
        sites[2] = Some(group);
        let message = refused_pattern(2, 2, &["a", "b", "c"], sites.clone());
        assert!(
            message.contains(&format!("the site at row 1 column 0 holds group {group}, but the pattern has only 3 groups")),
            "{message}"
        );
    }
    let message = refused_pattern(1, 1, &[], vec![Some(0)]);
    assert!(message.contains("only 0 groups"), "{message}");

    sites[2] = Some(2);
    let pattern = Pattern::new(2, 2, &["a", "b", "c"], sites).unwrap();
    assert_eq!(pattern.at(Site { row: 1, col: 0 }), Some(2));
    assert_eq!(pattern.to_text().lines().next(), Some("c ."));
}

#[test]
fn a_pattern_of_no_rows_or_no_columns_is_refused() {
    for (rows, cols) in [(0, 5), (5, 0), (0, 0)] {
        let message = refused_pattern(rows, cols, &["a"], Vec::new());
        assert!(message.contains(&format!("at least one row and one column, not {rows} by {cols}")), "{message}");
    }
    let pattern = Pattern::new(1, 1, &["a"], vec![None]).unwrap();
    assert_eq!(pattern.sites_of(None), vec![Site { row: 0, col: 0 }]);
}

#[test]
fn a_group_named_twice_is_refused() {
    for groups in [["a", "b", "a"], ["b", "a", "a"]] {
        let error = Pattern::new(1, 3, &groups, vec![Some(0), Some(1), Some(2)]).unwrap_err();
        assert!(matches!(&error, Error::DuplicateGroup(name) if name == "a"), "{error}");
        assert!(error.to_string().contains("group name a is used twice"), "{error}");
    }
    Pattern::new(1, 3, &["a", "b", "c"], vec![Some(0), Some(1), Some(2)]).unwrap();
}
