use crate::error::Error;
use std::collections::BTreeSet;

/// A site of a unit array, counted from the bottom-left corner.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Site {
    pub row: usize,
    pub col: usize,
}

/// Units of each named group placed on a grid of sites. A site holds a group
/// index or nothing (a spare site, drawn as a dummy). Every constructor
/// checks that the sites fill the grid and name declared groups only.
#[derive(Clone, Debug, PartialEq)]
pub struct Pattern {
    rows: usize,
    cols: usize,
    groups: Vec<String>,
    sites: Vec<Option<usize>>,
}

/// A site given to a group (or left spare with `None`) before the rest is filled.
#[derive(Clone, Debug)]
pub struct Pin {
    pub group: Option<String>,
    pub site: Site,
}

impl Pattern {
    /// A pattern of `rows` by `cols` sites, bottom row first and each row
    /// from the left, each holding an index into `groups` or `None` when spare.
    pub fn new(rows: usize, cols: usize, groups: &[&str], sites: Vec<Option<usize>>) -> Result<Pattern, Error> {
        distinct(groups)?;
        if rows == 0 || cols == 0 {
            return Err(Error::Pattern(format!("a pattern needs at least one row and one column, not {rows} by {cols}")));
        }
        if rows.checked_mul(cols) != Some(sites.len()) {
            return Err(Error::Pattern(format!("{} sites do not fill {rows} rows of {cols} columns", sites.len())));
        }
        for (index, site) in sites.iter().enumerate() {
            if let Some(group) = *site {
                if group >= groups.len() {
                    return Err(Error::Pattern(format!(
                        "the site at row {} column {} holds group {group}, but the pattern has only {} groups",
                        index / cols,
                        index % cols,
                        groups.len()
                    )));
                }
            }
        }
        Ok(Pattern { rows, cols, groups: groups.iter().map(|name| name.to_string()).collect(), sites })
    }

    pub fn rows(&self) -> usize {
        self.rows
    }

    pub fn cols(&self) -> usize {
        self.cols
    }

    pub fn groups(&self) -> &[String] {
        &self.groups
    }

    pub fn at(&self, site: Site) -> Option<usize> {
        self.sites[site.row * self.cols + site.col]
    }

    pub fn group_index(&self, name: &str) -> Option<usize> {
        self.groups.iter().position(|group| group == name)
    }

    pub fn count(&self, group: usize) -> usize {
        self.sites.iter().filter(|site| **site == Some(group)).count()
    }

    pub fn sites_of(&self, group: Option<usize>) -> Vec<Site> {
        (0..self.rows)
            .flat_map(|row| (0..self.cols).map(move |col| Site { row, col }))
            .filter(|site| self.at(*site) == group)
            .collect()
    }

    /// Sum of the doubled coordinates of a group's units about the array's
    /// centre. A group is centred when both sums are zero.
    pub fn moment(&self, group: Option<usize>) -> (i64, i64) {
        self.sites_of(group)
            .iter()
            .fold((0, 0), |(x, y), site| (x + doubled(site.col, self.cols), y + doubled(site.row, self.rows)))
    }

    pub fn is_common_centroid(&self) -> bool {
        (0..self.groups.len()).all(|group| self.moment(Some(group)) == (0, 0))
    }

    /// The sites as text, top row first, each as its group's name padded to
    /// the longest name or as dots when spare, then the units of each group.
    pub fn to_text(&self) -> String {
        let width = self.groups.iter().map(|name| name.chars().count()).max().unwrap_or(1);
        let spare = ".".repeat(width);
        let mut text = String::new();

        // sites, top row first
        for row in (0..self.rows).rev() {
            let names: Vec<String> = (0..self.cols)
                .map(|col| match self.at(Site { row, col }) {
                    Some(group) => format!("{:width$}", self.groups[group]),
                    None => spare.clone(),
                })
                .collect();
            text.push_str(names.join(" ").trim_end());
            text.push('\n');
        }

        // legend
        let counts: Vec<usize> = (0..self.groups.len()).map(|group| self.count(group)).collect();
        let spares = self.sites_of(None).len();
        let digits = counts.iter().chain([&spares]).max().unwrap().to_string().len();
        text.push('\n');
        for (name, count) in self.groups.iter().zip(&counts) {
            let noun = if *count == 1 { "unit" } else { "units" };
            text.push_str(&format!("{name:width$} {count:>digits$} {noun}\n"));
        }
        let noun = if spares == 1 { "spare site" } else { "spare sites" };
        text.push_str(&format!("{spare} {spares:>digits$} {noun}\n"));
        text
    }

    /// A pattern given as text, top row first, as the groups' names
    /// separated by spaces and dots for a spare site. Nothing is checked but
    /// the names and the shape, so the pattern need not be common-centroid.
    pub fn from_rows(groups: &[&str], rows: &[&str]) -> Result<Pattern, Error> {
        distinct(groups)?;
        let cols = rows.first().map(|row| row.split_whitespace().count()).unwrap_or(0);
        if cols == 0 {
            return Err(Error::Pattern("a pattern needs at least one row and one column".to_string()));
        }
        let mut sites = vec![None; rows.len() * cols];
        for (line, text) in rows.iter().enumerate() {
            let row = rows.len() - 1 - line;
            let words: Vec<&str> = text.split_whitespace().collect();
            if words.len() != cols {
                return Err(Error::Pattern(format!("row {row} has {} sites and the top row {cols}", words.len())));
            }
            for (col, word) in words.iter().enumerate() {
                if word.chars().all(|c| c == '.') {
                    continue;
                }
                let group = groups
                    .iter()
                    .position(|name| name == word)
                    .ok_or_else(|| Error::Pattern(format!("row {row} column {col} names {word}, which is not a group")))?;
                sites[row * cols + col] = Some(group);
            }
        }
        Pattern::new(rows.len(), cols, groups, sites)
    }

    /// Places every group about the array's centre. Units of each group go in
    /// point-symmetric pairs, from the centre outwards and interleaved with
    /// the other groups. An odd group takes the centre site or one of two
    /// mirrored triplets whose centroid is the centre. Spare sites take the
    /// outermost pairs.
    pub fn common_centroid(rows: usize, cols: usize, groups: &[(&str, i64)], pins: &[Pin]) -> Result<Pattern, Error> {
        let mut names = BTreeSet::new();
        for (name, count) in groups {
            if !names.insert(*name) {
                return Err(Error::DuplicateGroup(name.to_string()));
            }
            if *count <= 0 {
                return Err(Error::BadCount { group: name.to_string(), count: *count });
            }
        }
        if rows == 0 || cols == 0 {
            return Err(Error::Pattern("an array needs at least one row and one column".to_string()));
        }
        let total: i64 = groups.iter().map(|(_, count)| count).sum();
        let capacity = (rows * cols) as i64;
        if total > capacity {
            return Err(Error::Pattern(format!("{total} units do not fit {rows} by {cols} sites")));
        }

        let mut pattern = Pattern {
            rows,
            cols,
            groups: groups.iter().map(|(name, _)| name.to_string()).collect(),
            sites: vec![None; rows * cols],
        };
        let mut taken = vec![false; rows * cols];
        let mut left: Vec<i64> = groups.iter().map(|(_, count)| *count).collect();
        let mut spares = capacity - total;
        let index = |site: Site| site.row * cols + site.col;

        // pinned sites
        for pin in pins {
            if pin.site.row >= rows || pin.site.col >= cols {
                return Err(Error::Pattern(format!("pinned site {:?} is outside the array", pin.site)));
            }
            if taken[index(pin.site)] {
                return Err(Error::Pattern(format!("site {:?} is pinned twice", pin.site)));
            }
            taken[index(pin.site)] = true;
            match &pin.group {
                Some(name) => {
                    let group = pattern
                        .group_index(name)
                        .ok_or_else(|| Error::Pattern(format!("pinned group {name} is not declared")))?;
                    pattern.sites[index(pin.site)] = Some(group);
                    left[group] -= 1;
                    if left[group] < 0 {
                        return Err(Error::Pattern(format!("group {name} has more pinned sites than units")));
                    }
                }
                None => {
                    spares -= 1;
                    if spares < 0 {
                        return Err(Error::Pattern("more spare sites are pinned than the array has".to_string()));
                    }
                }
            }
        }

        // odd groups
        let centre = Site { row: rows / 2, col: cols / 2 };
        let mut odd: Vec<Option<usize>> = (0..groups.len()).filter(|g| left[*g] % 2 == 1).map(Some).collect();
        if spares % 2 == 1 {
            odd.push(None);
        }
        if !odd.is_empty() && (rows.is_multiple_of(2) || cols.is_multiple_of(2)) {
            return Err(Error::NotCommonCentroid(format!(
                "{} has an odd count, which needs an odd number of rows and of columns",
                describe(&pattern, odd[0])
            )));
        }
        let mut take = |site: Site, group: Option<usize>, pattern: &mut Pattern, taken: &mut Vec<bool>| {
            taken[index(site)] = true;
            pattern.sites[index(site)] = group;
            match group {
                Some(g) => left[g] -= 1,
                None => spares -= 1,
            }
        };
        if !odd.is_empty() && !taken[index(centre)] {
            let group = odd.remove(0);
            take(centre, group, &mut pattern, &mut taken);
        }
        match odd.len() {
            0 => {}
            2 => {
                // Spares take the outermost triplet and leave its mirror to
                // the group, while two groups take the innermost pair.
                let (first, second) = match odd.iter().position(Option::is_none) {
                    Some(spare) => (None, odd[1 - spare]),
                    None => (odd[0], odd[1]),
                };
                let outer = first.is_none();
                let triplet = triplet(rows, cols, &taken, outer).ok_or_else(|| {
                    Error::NotCommonCentroid(format!(
                        "no free triplet centres {} and {}",
                        describe(&pattern, first),
                        describe(&pattern, second)
                    ))
                })?;
                for site in triplet {
                    take(site, first, &mut pattern, &mut taken);
                    take(Site { row: rows - 1 - site.row, col: cols - 1 - site.col }, second, &mut pattern, &mut taken);
                }
            }
            count => {
                return Err(Error::NotCommonCentroid(format!(
                    "{} groups have odd counts; a centre site and two triplets hold at most three",
                    count + 1
                )))
            }
        }
        if left.iter().any(|count| *count < 0) || spares < 0 {
            return Err(Error::NotCommonCentroid("a triplet needs more units than an odd group has".to_string()));
        }

        // free point-symmetric pairs, innermost first
        let mut pairs = Vec::new();
        for row in 0..rows {
            for col in 0..cols {
                let site = Site { row, col };
                let mirror = Site { row: rows - 1 - row, col: cols - 1 - col };
                if site >= mirror || taken[index(site)] || taken[index(mirror)] {
                    continue;
                }
                let x = doubled(col, cols);
                let y = doubled(row, rows);
                pairs.push((x * x + y * y, row, col, site, mirror));
            }
        }
        pairs.sort();

        // spares outermost
        let spare_pairs = (spares / 2) as usize;
        if spare_pairs > pairs.len() {
            return Err(Error::NotCommonCentroid("pinned sites leave no symmetric room".to_string()));
        }
        let inner = pairs.len() - spare_pairs;
        for pair in &pairs[inner..] {
            taken[index(pair.3)] = true;
            taken[index(pair.4)] = true;
        }

        // groups interleaved from the centre
        let wanted: Vec<i64> = left.iter().map(|count| count / 2).collect();
        let mut given = vec![0i64; groups.len()];
        if wanted.iter().sum::<i64>() as usize != inner {
            return Err(Error::NotCommonCentroid(
                "the free sites do not pair up with the units left; a pinned site has no mirror".to_string(),
            ));
        }
        for pair in &pairs[..inner] {
            let group = (0..groups.len())
                .filter(|g| given[*g] < wanted[*g])
                .min_by(|a, b| {
                    let share = |g: usize| (given[g] as f64 + 0.5) / wanted[g] as f64;
                    share(*a).partial_cmp(&share(*b)).unwrap().then(a.cmp(b))
                })
                .expect("pairs and units agree");
            given[group] += 1;
            pattern.sites[index(pair.3)] = Some(group);
            pattern.sites[index(pair.4)] = Some(group);
        }

        for (group, (name, count)) in groups.iter().enumerate() {
            if pattern.count(group) as i64 != *count {
                return Err(Error::Pattern(format!("group {name} got {} units of {count}", pattern.count(group))));
            }
        }
        if !pattern.is_common_centroid() {
            let off: Vec<&str> = (0..groups.len()).filter(|g| pattern.moment(Some(*g)) != (0, 0)).map(|g| groups[g].0).collect();
            return Err(Error::NotCommonCentroid(format!(
                "groups {} are off centre; a pinned site has no mirror",
                off.join(", ")
            )));
        }
        Ok(pattern)
    }
}

type Score = (i64, i64);
type Triplet = [(i64, i64); 3];

/// Three free sites whose centroid is the centre and whose mirrors are free
/// too, as far out (or as far in) as they go.
fn triplet(rows: usize, cols: usize, taken: &[bool], outer: bool) -> Option<[Site; 3]> {
    let free = |x: i64, y: i64| -> Option<Site> {
        let col = (x + cols as i64 - 1) / 2;
        let row = (y + rows as i64 - 1) / 2;
        if col < 0 || row < 0 || col >= cols as i64 || row >= rows as i64 {
            return None;
        }
        let site = Site { row: row as usize, col: col as usize };
        (!taken[site.row * cols + site.col]).then_some(site)
    };
    let coordinates: Vec<(i64, i64)> = (0..rows)
        .flat_map(|row| (0..cols).map(move |col| (doubled(col, cols), doubled(row, rows))))
        .filter(|&(x, y)| free(x, y).is_some() && free(-x, -y).is_some() && (x, y) != (0, 0))
        .collect();
    let edge = |(x, y): (i64, i64)| x.abs() == cols as i64 - 1 || y.abs() == rows as i64 - 1;
    let mut best: Option<(Score, Triplet)> = None;
    for (i, &a) in coordinates.iter().enumerate() {
        for &b in &coordinates[i + 1..] {
            let c = (-a.0 - b.0, -a.1 - b.1);
            let mut points = [a, b, c];
            if !coordinates.contains(&c) || c == a || c == b {
                continue;
            }
            if points.iter().any(|p| points.contains(&(-p.0, -p.1))) {
                continue;
            }
            points.sort();
            let radius = points.iter().map(|(x, y)| x * x + y * y).min().unwrap();
            let on_edge = points.iter().filter(|p| edge(**p)).count() as i64;
            let score = if outer { (on_edge, radius) } else { (0, -points.iter().map(|(x, y)| x * x + y * y).max().unwrap()) };
            if best.is_none_or(|(value, found)| score > value || (score == value && points < found)) {
                best = Some((score, points));
            }
        }
    }
    best.map(|(_, points)| points.map(|(x, y)| free(x, y).unwrap()))
}

fn distinct(groups: &[&str]) -> Result<(), Error> {
    let mut names = BTreeSet::new();
    for name in groups {
        if !names.insert(*name) {
            return Err(Error::DuplicateGroup(name.to_string()));
        }
    }
    Ok(())
}

fn doubled(index: usize, size: usize) -> i64 {
    2 * index as i64 - (size as i64 - 1)
}

fn describe(pattern: &Pattern, group: Option<usize>) -> String {
    match group {
        Some(g) => format!("group {}", pattern.groups[g]),
        None => "the set of spare sites".to_string(),
    }
}
