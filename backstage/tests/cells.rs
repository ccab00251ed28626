mod common;

use common::Scratch;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// Every cell of the block, the rows of the OTA, its bias and the K bank's
/// switches included.
const BLOCK: [&str; 35] = [
    "intcap",
    "kbank",
    "kbank_far_nfet",
    "kbank_far_pfet",
    "kbank_far_reset",
    "kbank_half_switches",
    "kbank_idle",
    "kbank_input_nfet",
    "kbank_input_pfet",
    "kbank_node_reset",
    "kbank_plate_reset",
    "kbank_reference_nfet",
    "kbank_reference_pfet",
    "kbank_reference_reset",
    "kbank_reference_switches",
    "kbank_select_nfet",
    "kbank_select_pfet",
    "kcap",
    "kcap_half",
    "kcap_ref",
    "ota",
    "ota_bias",
    "ota_bias_nbottom",
    "ota_bias_ndiode",
    "ota_bias_nmirror",
    "ota_bias_pdiode",
    "ota_bias_pmirror",
    "ota_bias_ptop",
    "ota_bias_sink",
    "ota_bias_source",
    "ota_load",
    "ota_ncascode",
    "ota_pair",
    "ota_pcascode",
    "ota_tail",
];

const FOLDERS: [&str; 3] = ["gds", "spice", "lef"];

fn cells(folder: &Path, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_cells")).args(arguments).current_dir(folder).output().unwrap()
}

/// A run into OUT with PDK_ROOT on a folder without the kit, which fails
/// after any recovery of OUT and before any view is written.
fn cells_without_kit(scratch: &Scratch, out: &Path) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_cells"));
    command.arg(out).env("PDK_ROOT", scratch.0.join("nokit")).current_dir(&scratch.0);
    command.output().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Every file and folder under a folder, with the contents of the files.
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Option<Vec<u8>>> {
    let mut found = BTreeMap::new();
    let mut open = vec![folder.to_path_buf()];
    while let Some(next) = open.pop() {
        for entry in fs::read_dir(&next).unwrap() {
            let path = entry.unwrap().path();
            let relative = path.strip_prefix(folder).unwrap().to_path_buf();
            if path.is_dir() {
                found.insert(relative, None);
                open.push(path);
            } else {
                found.insert(relative, Some(fs::read(&path).unwrap()));
            }
        }
    }
    found
}

/// The snapshot without the primitive test cells' views under primitives.
fn block(snapshot: BTreeMap<PathBuf, Option<Vec<u8>>>) -> BTreeMap<PathBuf, Option<Vec<u8>>> {
    snapshot.into_iter().filter(|(path, _)| !path.starts_with("primitives")).collect()
}

/// Every view that a run writes, the block's and the primitive test cells'.
fn every_view() -> Vec<String> {
    let mut views = Vec::new();
    for cell in BLOCK {
        views.extend([format!("gds/{cell}.gds"), format!("spice/{cell}.spice"), format!("lef/{cell}.lef")]);
    }
    for cell in backstage::primitives::cells().unwrap() {
        for (folder, extension) in [("gds", "gds"), ("spice", "spice"), ("lef", "lef")] {
            views.push(format!("primitives/{folder}/{}.{extension}", cell.name));
        }
    }
    views.sort();
    views
}

fn files(folder: &Path) -> Vec<String> {
    let mut files: Vec<String> =
        snapshot(folder).into_iter().filter(|(_, bytes)| bytes.is_some()).map(|(path, _)| path.display().to_string()).collect();
    files.sort();
    files
}

fn assert_misused(output: &Output, arguments: &[&str]) {
    assert_eq!(output.status.code(), Some(2), "{arguments:?}");
    assert!(text(&output.stderr).starts_with("usage: cells [OUT]\n"), "{arguments:?}: {}", text(&output.stderr));
    assert!(output.stdout.is_empty(), "{arguments:?}");
}

#[test]
fn an_argument_that_looks_like_an_option_is_refused() {
    let scratch = Scratch::new("option");
    for arguments in [["--frobnicate"], ["-x"], ["-"], ["--"]] {
        assert_misused(&cells(&scratch.0, &arguments), &arguments);
    }
    assert!(snapshot(&scratch.0).is_empty());
}

#[test]
fn a_second_argument_is_refused() {
    let scratch = Scratch::new("second");
    for arguments in [&["one", "two"][..], &["one", "--help"], &["--help", "one"], &["one", "two", "three"]] {
        assert_misused(&cells(&scratch.0, arguments), arguments);
    }
    assert!(snapshot(&scratch.0).is_empty());
}

#[test]
fn an_empty_out_is_refused() {
    let scratch = Scratch::new("empty");
    assert_misused(&cells(&scratch.0, &[""]), &[""]);
    assert!(snapshot(&scratch.0).is_empty());
}

#[test]
fn help_prints_the_usage_and_writes_nothing() {
    let scratch = Scratch::new("help");
    for help in ["--help", "-h"] {
        let output = cells(&scratch.0, &[help]);
        assert_eq!(output.status.code(), Some(0), "{help}");
        assert!(text(&output.stdout).starts_with("usage: cells [OUT]\n"), "{help}: {}", text(&output.stdout));
        assert!(output.stderr.is_empty(), "{help}");
    }
    assert!(snapshot(&scratch.0).is_empty());
}

#[test]
fn a_run_into_an_empty_folder_writes_every_view() {
    let scratch = Scratch::new("fresh");
    let out = scratch.0.join("out");
    let output = cells(&scratch.0, &[out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert_eq!(files(&out), every_view());
    assert_eq!(fs::read_dir(&out).unwrap().count(), 4, "only gds, spice, lef and primitives are left in {}", out.display());
    assert_eq!(fs::read_dir(out.join("primitives")).unwrap().count(), 3, "only gds, spice and lef are left in primitives");
    for view in every_view() {
        assert!(fs::metadata(out.join(&view)).unwrap().len() > 0, "{view} is empty");
    }
}

#[test]
fn out_defaults_to_build() {
    let scratch = Scratch::new("default");
    let output = cells(&scratch.0, &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert_eq!(files(&scratch.0.join("build")), every_view());
}

#[test]
fn a_run_replaces_the_view_folders_and_nothing_else() {
    let scratch = Scratch::new("replace");
    let fresh = scratch.0.join("fresh");
    assert!(cells(&scratch.0, &[fresh.to_str().unwrap()]).status.success());

    let out = scratch.0.join("out");
    fs::create_dir_all(out.join("gds")).unwrap();
    fs::write(out.join("gds/stale.gds"), "stale").unwrap();
    fs::create_dir_all(out.join("signoff")).unwrap();
    fs::write(out.join("signoff/report.txt"), "kept").unwrap();
    let output = cells(&scratch.0, &[out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", text(&output.stderr));

    let mut expected = snapshot(&fresh);
    expected.insert(PathBuf::from("signoff"), None);
    expected.insert(PathBuf::from("signoff/report.txt"), Some(b"kept".to_vec()));
    assert!(snapshot(&out) == expected, "{:?}", snapshot(&out).keys().collect::<Vec<_>>());
}

#[test]
fn an_io_error_names_its_path() {
    let scratch = Scratch::new("io");
    fs::write(scratch.0.join("file"), "a file, not a folder").unwrap();
    let out = scratch.0.join("file/out");
    let output = cells(&scratch.0, &[out.to_str().unwrap()]);
    assert_eq!(output.status.code(), Some(1));
    let stderr = text(&output.stderr);
    assert!(stderr.starts_with(&format!("cells: {}: ", out.display())), "{stderr}");
}

/// A run over a plain file at OUT/lef fails, names that file and leaves OUT
/// as it was.
fn refused_at_lef(scratch: &Scratch, out: &Path) {
    let before = snapshot(out);
    let output = cells(&scratch.0, &[out.to_str().unwrap()]);
    assert_eq!(output.status.code(), Some(1));
    let stderr = text(&output.stderr);
    assert!(stderr.starts_with(&format!("cells: {}: ", out.join("lef").display())), "{stderr}");
    assert!(snapshot(out) == before, "{:?}", snapshot(out).keys().collect::<Vec<_>>());
}

#[test]
fn a_file_at_out_lef_leaves_no_new_view() {
    let scratch = Scratch::new("lef-file");
    let out = scratch.0.join("out");
    fs::create_dir_all(&out).unwrap();
    fs::write(out.join("lef"), "a file, not a folder").unwrap();
    refused_at_lef(&scratch, &out);
}

#[test]
fn a_file_at_out_lef_leaves_the_previous_views_untouched() {
    let scratch = Scratch::new("lef-file-over-views");
    let out = scratch.0.join("out");
    assert!(cells(&scratch.0, &[out.to_str().unwrap()]).status.success());
    fs::write(out.join("gds/previous.txt"), "from an earlier run").unwrap();
    fs::write(out.join("spice/kcap.spice"), "an earlier netlist").unwrap();
    fs::remove_dir_all(out.join("lef")).unwrap();
    fs::write(out.join("lef"), "a file, not a folder").unwrap();
    fs::create_dir_all(out.join("signoff")).unwrap();
    fs::write(out.join("signoff/report.txt"), "kept").unwrap();
    refused_at_lef(&scratch, &out);
}

/// OUT with the views of an earlier run, each view folder marked with a file
/// of its own, and a staging folder of a later run in it.
struct Stopped {
    out: PathBuf,
    staging: PathBuf,
    previous: BTreeMap<PathBuf, Option<Vec<u8>>>,
    fresh: BTreeMap<PathBuf, Option<Vec<u8>>>,
}

impl Stopped {
    /// The staging folder as the later run leaves it when every file is
    /// written, with a fresh set of views in new.
    fn staged(scratch: &Scratch) -> Stopped {
        let fresh = scratch.0.join("fresh");
        let out = scratch.0.join("out");
        for folder in [&fresh, &out] {
            assert!(cells(&scratch.0, &[folder.to_str().unwrap()]).status.success());
        }
        for folder in FOLDERS {
            fs::write(out.join(folder).join("previous.txt"), format!("previous {folder}")).unwrap();
        }
        let previous = snapshot(&out);
        let staging = out.join(".views-4000000-0");
        fs::create_dir_all(staging.join("new")).unwrap();
        for folder in FOLDERS {
            fs::rename(fresh.join(folder), staging.join("new").join(folder)).unwrap();
        }
        fs::create_dir(staging.join("old")).unwrap();
        let fresh = snapshot(&staging.join("new"));
        Stopped { out, staging, previous, fresh }
    }

    /// The staging folder as the later run leaves it after the first
    /// `renames` of its renames, each old folder aside before its new one
    /// goes in.
    fn after(scratch: &Scratch, renames: usize) -> Stopped {
        let stopped = Stopped::staged(scratch);
        let mut moves = Vec::new();
        for folder in FOLDERS {
            moves.push((stopped.out.join(folder), stopped.staging.join("old").join(folder)));
            moves.push((stopped.staging.join("new").join(folder), stopped.out.join(folder)));
        }
        for (from, to) in &moves[..renames] {
            fs::rename(from, to).unwrap();
        }
        stopped
    }

    /// A run without the kit reports the recovery, and the next run with it
    /// writes the fresh views and reports nothing.
    fn assert_recovered(&self, scratch: &Scratch, report: &str, expected: &BTreeMap<PathBuf, Option<Vec<u8>>>) {
        let output = cells_without_kit(scratch, &self.out);
        assert_eq!(output.status.code(), Some(1));
        let stderr = text(&output.stderr);
        let mut lines = stderr.lines();
        assert_eq!(lines.next(), Some(format!("cells: {}: {report}", self.staging.display()).as_str()), "{stderr}");
        assert!(lines.next().is_some_and(|line| line.starts_with("cells: kit sky130A is not installed here")), "{stderr}");
        assert!(snapshot(&self.out) == *expected, "{:?}", snapshot(&self.out).keys().collect::<Vec<_>>());

        let output = cells(&scratch.0, &[self.out.to_str().unwrap()]);
        assert!(output.status.success(), "{}", text(&output.stderr));
        assert!(output.stderr.is_empty(), "{}", text(&output.stderr));
        assert!(block(snapshot(&self.out)) == self.fresh, "{:?}", snapshot(&self.out).keys().collect::<Vec<_>>());
    }
}

const UNDONE: &str =
    "an earlier run stopped before all of its views were in place; the views from before that run are back, and the folder is removed";

#[test]
fn a_run_killed_at_its_third_rename_is_undone() {
    let scratch = Scratch::new("killed-third-rename");
    let stopped = Stopped::after(&scratch, 2);
    stopped.assert_recovered(&scratch, UNDONE, &stopped.previous);
}

#[test]
fn a_run_stopped_after_its_third_rename_is_undone() {
    let scratch = Scratch::new("third-rename");
    let stopped = Stopped::after(&scratch, 3);
    stopped.assert_recovered(&scratch, UNDONE, &stopped.previous);
}

#[test]
fn a_run_stopped_before_its_first_rename_is_undone() {
    let scratch = Scratch::new("no-rename");
    let stopped = Stopped::after(&scratch, 0);
    stopped.assert_recovered(&scratch, UNDONE, &stopped.previous);
}

#[test]
fn a_run_stopped_while_staging_leaves_the_previous_views() {
    let scratch = Scratch::new("staging");
    let stopped = Stopped::staged(&scratch);
    fs::remove_dir(stopped.staging.join("old")).unwrap();
    fs::remove_dir_all(stopped.staging.join("new/lef")).unwrap();
    fs::remove_file(stopped.staging.join("new/spice/kcap_ref.spice")).unwrap();
    let report = "an earlier run stopped while no view folder was out of place; the folder is removed";
    stopped.assert_recovered(&scratch, report, &stopped.previous);
}

#[test]
fn a_run_stopped_after_its_last_rename_keeps_its_views() {
    let scratch = Scratch::new("last-rename");
    let stopped = Stopped::after(&scratch, 6);
    let report = "an earlier run stopped after all of its views were in place; they stay, and the folder is removed with the previous views in it";
    let primitives = stopped.previous.iter().filter(|(path, _)| path.starts_with("primitives"));
    let mut expected = stopped.fresh.clone();
    expected.extend(primitives.map(|(path, bytes)| (path.clone(), bytes.clone())));
    stopped.assert_recovered(&scratch, report, &expected);
}

#[test]
fn a_staging_folder_of_another_shape_is_refused_and_left_alone() {
    let scratch = Scratch::new("unknown-staging");
    let stopped = Stopped::after(&scratch, 3);
    fs::write(stopped.staging.join("notes.txt"), "not from a run").unwrap();
    let before = snapshot(&stopped.out);
    let output = cells(&scratch.0, &[stopped.out.to_str().unwrap()]);
    assert_eq!(output.status.code(), Some(1));
    let stderr = text(&output.stderr);
    let refusal = format!("cells: {}: staging folder of an earlier run, but it holds notes.txt, ", stopped.staging.display());
    assert!(stderr.starts_with(&refusal), "{stderr}");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(snapshot(&stopped.out) == before, "{:?}", snapshot(&stopped.out).keys().collect::<Vec<_>>());
}

#[test]
fn a_staging_folder_left_among_the_primitive_views_is_removed() {
    let scratch = Scratch::new("primitives-staging");
    let out = scratch.0.join("out");
    assert!(cells(&scratch.0, &[out.to_str().unwrap()]).status.success());
    let written = snapshot(&out);
    let staging = out.join("primitives/.views-4000000-0");
    fs::create_dir_all(staging.join("new/gds")).unwrap();
    fs::write(staging.join("new/gds/half.gds"), "half written").unwrap();

    let output = cells(&scratch.0, &[out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let report = "an earlier run stopped while no view folder was out of place; the folder is removed";
    assert_eq!(text(&output.stderr), format!("cells: {}: {report}\n", staging.display()));
    assert!(snapshot(&out) == written, "{:?}", snapshot(&out).keys().collect::<Vec<_>>());
}
