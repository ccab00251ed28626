use crate::cell::Cell;
use crate::error::Error;
use crate::tech::Kit;
use crate::{gds, lef, spice};
use std::fmt;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

/// The folders under the output folder that hold the views, in the order in
/// which `write_all` puts them in place.
pub const FOLDERS: [&str; 3] = ["gds", "spice", "lef"];

/// Writes GDS, SPICE and LEF of every cell into the folders gds, spice and
/// lef under `out`, and returns the paths of the files. Every device is held
/// to the kit and every view is made before the first file is written, so a
/// bad cell leaves nothing behind.
///
/// The views are written into a staging folder `.views-PID-N` inside `out`
/// and replace the three folders only when every file is written. A failure
/// anywhere leaves the three folders as they were and removes the staging
/// folder. Everything else under `out` is left alone. A staging folder that
/// a stopped run left in `out` is refused, and `recover` deals with it.
pub fn write_all(cells: &[&Cell], out: &Path, generator: &str, kit: &Kit) -> Result<Vec<PathBuf>, Error> {
    let mut files: Vec<(&str, String, Vec<u8>)> = Vec::new();
    for cell in cells {
        kit.check(cell)?;
        files.push(("gds", format!("{}.gds", cell.name), gds::bytes(cell)?));
        files.push(("spice", format!("{}.spice", cell.name), spice::write(cell, generator)?.into_bytes()));
        let text = format!("# {} abstract written by {generator}\n{}", cell.name, lef::text(cell)?);
        files.push(("lef", format!("{}.lef", cell.name), text.into_bytes()));
    }

    // staging folder inside out, so that every rename stays on one file system
    fs::create_dir_all(out).map_err(|source| Error::file(out, source))?;
    if let Some(left) = leftovers(out)?.first() {
        let source = io::Error::other("staging folder of an earlier run, which views::recover must undo or finish first");
        return Err(Error::file(left, source));
    }
    let staging = out.join(staging_name());
    fs::create_dir(&staging).map_err(|source| Error::file(&staging, source))?;
    let moves = match stage(&staging, &files).and_then(|()| moves(out, &staging)) {
        Ok(moves) => moves,
        Err(error) => {
            let _ = abandon(&staging);
            return Err(error);
        }
    };

    // The folder old is made only when every file is staged, so that
    // recover can tell a run stopped while staging from one stopped among
    // its renames.
    let old = staging.join("old");
    if let Err(source) = fs::create_dir(&old) {
        let _ = abandon(&staging);
        return Err(Error::file(&old, source));
    }

    // old folders aside, new ones in
    if let Err(failed) = rename_all(&moves, &mut |from, to| fs::rename(from, to)) {
        // Keep the staging folder when an old folder could not be put back,
        // because it then holds the only copy of the previous views.
        if failed.restored {
            let _ = abandon(&staging);
        }
        return Err(failed.error);
    }

    // The views are in place by now, so a staging folder that cannot be
    // removed fails nothing, and the next recover removes it.
    let _ = fs::remove_dir_all(&staging);
    Ok(files.iter().map(|(folder, name, _)| out.join(folder).join(name)).collect())
}

/// What `recover` did with the staging folder of a run that stopped early.
#[derive(Debug, PartialEq, Eq)]
pub enum Recovery {
    /// The run stopped while staging or while removing its staging folder,
    /// with no view folder out of place. The staging folder is removed.
    Removed(PathBuf),
    /// The run stopped before all of its new folders were in place. The
    /// previous folders are back and the staging folder is removed.
    Undone(PathBuf),
    /// The run stopped after all of its new folders were in place. They
    /// stay, and the staging folder is removed with the previous folders.
    Finished(PathBuf),
}

impl fmt::Display for Recovery {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Recovery::Removed(staging) => write!(
                f,
                "{}: an earlier run stopped while no view folder was out of place; the folder is removed",
                staging.display()
            ),
            Recovery::Undone(staging) => write!(
                f,
                "{}: an earlier run stopped before all of its views were in place; the views from before that run are back, and the folder is removed",
                staging.display()
            ),
            Recovery::Finished(staging) => write!(
                f,
                "{}: an earlier run stopped after all of its views were in place; they stay, and the folder is removed with the previous views in it",
                staging.display()
            ),
        }
    }
}

/// Finds the staging folder of a run of `write_all` that stopped early, and
/// brings `out` back to one whole set of views: the previous set while any
/// new folder is still staged, the new set once all are in place. Returns
/// None when `out` holds no staging folder.
///
/// Each step of the undo is the reverse of one rename of `write_all`, so a
/// recover that is itself stopped leaves a staging folder that the next one
/// reads. A staging folder of another shape, or one of several, is refused
/// and left as it is, because it may hold the only copy of earlier views.
pub fn recover(out: &Path) -> Result<Option<Recovery>, Error> {
    let left = leftovers(out)?;
    let staging = match left.as_slice() {
        [] => return Ok(None),
        [staging] => staging.clone(),
        [first, others @ ..] => {
            let others: Vec<String> = others.iter().map(|path| path.display().to_string()).collect();
            return Err(refused(first, &format!("there are others beside it ({})", others.join(", "))));
        }
    };
    let metadata = fs::symlink_metadata(&staging).map_err(|source| Error::file(&staging, source))?;
    if !metadata.is_dir() {
        return Err(refused(&staging, "it is not a folder"));
    }

    // parts of the staging folder
    let top = parts(&staging, &staging, &["new", "old"])?;
    let staged = match top.contains(&"new") {
        true => parts(&staging, &staging.join("new"), &FOLDERS)?,
        false => Vec::new(),
    };
    if !top.contains(&"old") {
        abandon(&staging)?;
        return Ok(Some(Recovery::Removed(staging)));
    }
    let aside = parts(&staging, &staging.join("old"), &FOLDERS)?;

    // folders already in place, a leading run of FOLDERS
    let placed = FOLDERS.iter().take_while(|folder| !staged.contains(folder)).count();
    for (index, folder) in FOLDERS.iter().enumerate().skip(placed) {
        if !staged.contains(folder) {
            let why = format!("its new {folder} is in place while its new {} is still staged", FOLDERS[placed]);
            return Err(refused(&staging, &why));
        }
        if index > placed && aside.contains(folder) {
            let why = format!("the previous {folder} is set aside before the new {} is in place", FOLDERS[placed]);
            return Err(refused(&staging, &why));
        }
    }

    // what stands in out
    for folder in &FOLDERS[..placed] {
        let target = out.join(folder);
        match fs::symlink_metadata(&target) {
            Ok(metadata) if metadata.is_dir() => {}
            Ok(_) => return Err(refused(&staging, &format!("{} is not a folder", target.display()))),
            Err(error) if error.kind() == io::ErrorKind::NotFound => {
                return Err(refused(&staging, &format!("its new {folder} is not in {}", out.display())));
            }
            Err(error) => return Err(Error::file(&target, error)),
        }
    }
    if let Some(folder) = FOLDERS.get(placed).filter(|folder| aside.contains(folder)) {
        let target = out.join(folder);
        match fs::symlink_metadata(&target) {
            Ok(_) => {
                return Err(refused(&staging, &format!("{} stands while the previous {folder} is set aside", target.display())))
            }
            Err(error) if error.kind() == io::ErrorKind::NotFound => {}
            Err(error) => return Err(Error::file(&target, error)),
        }
    }

    // every new folder in place, so only the removal was left
    if placed == FOLDERS.len() {
        fs::remove_dir_all(&staging).map_err(|source| Error::file(&staging, source))?;
        return Ok(Some(Recovery::Finished(staging)));
    }

    // renames made, undone in reverse
    let mut done = Vec::new();
    for (index, folder) in FOLDERS.iter().enumerate().take(placed + 1) {
        let target = out.join(folder);
        if aside.contains(folder) {
            done.push((target.clone(), staging.join("old").join(folder)));
        }
        if index < placed {
            done.push((staging.join("new").join(folder), target));
        }
    }
    undo(&done, &mut |from, to| fs::rename(from, to))?;
    abandon(&staging)?;
    Ok(Some(Recovery::Undone(staging)))
}

fn staging_name() -> String {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    format!(".views-{}-{}", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed))
}

/// Whether a name has the shape of `staging_name`.
fn is_staging(name: &str) -> bool {
    let Some(rest) = name.strip_prefix(".views-") else {
        return false;
    };
    let numbers: Vec<&str> = rest.split('-').collect();
    numbers.len() == 2 && numbers.iter().all(|number| !number.is_empty() && number.bytes().all(|byte| byte.is_ascii_digit()))
}

/// The staging folders in `out`, in order of name.
fn leftovers(out: &Path) -> Result<Vec<PathBuf>, Error> {
    let entries = match fs::read_dir(out) {
        Ok(entries) => entries,
        Err(error) if error.kind() == io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(error) => return Err(Error::file(out, error)),
    };
    let mut found = Vec::new();
    for entry in entries {
        let entry = entry.map_err(|source| Error::file(out, source))?;
        if entry.file_name().to_str().is_some_and(is_staging) {
            found.push(entry.path());
        }
    }
    found.sort();
    Ok(found)
}

/// The refusal of a staging folder that recover cannot read.
fn refused(staging: &Path, why: &str) -> Error {
    let message = format!(
        "staging folder of an earlier run, but {why}; it is left as it is, since it may hold the only copy of earlier views, and no views are written while it stands"
    );
    Error::file(staging, io::Error::other(message))
}

/// The folders in `folder`, each of which must be one of `names`.
fn parts(staging: &Path, folder: &Path, names: &[&'static str]) -> Result<Vec<&'static str>, Error> {
    let mut found = Vec::new();
    for entry in fs::read_dir(folder).map_err(|source| Error::file(folder, source))? {
        let entry = entry.map_err(|source| Error::file(folder, source))?;
        let path = entry.path();
        let relative = path.strip_prefix(staging).unwrap_or(&path).display().to_string();
        let Some(name) = names.iter().find(|name| entry.file_name() == **name) else {
            return Err(refused(staging, &format!("it holds {relative}, which write_all never leaves there")));
        };
        let kind = entry.file_type().map_err(|source| Error::file(&path, source))?;
        if !kind.is_dir() {
            return Err(refused(staging, &format!("its {relative} is not a folder")));
        }
        found.push(*name);
    }
    Ok(found)
}

/// Removes a staging folder none of whose renames stand. The empty folder
/// old goes first, because a staging folder that lost some of its new
/// folders but kept old would read as one whose renames had begun.
fn abandon(staging: &Path) -> Result<(), Error> {
    let old = staging.join("old");
    match fs::remove_dir(&old) {
        Ok(()) => {}
        Err(error) if error.kind() == io::ErrorKind::NotFound => {}
        Err(error) => return Err(Error::file(&old, error)),
    }
    fs::remove_dir_all(staging).map_err(|source| Error::file(staging, source))
}

fn stage(staging: &Path, files: &[(&str, String, Vec<u8>)]) -> Result<(), Error> {
    let new = staging.join("new");
    let mut folders = vec![new.clone()];
    folders.extend(FOLDERS.map(|folder| new.join(folder)));
    for folder in &folders {
        fs::create_dir(folder).map_err(|source| Error::file(folder, source))?;
    }
    for (folder, name, bytes) in files {
        let path = new.join(folder).join(name);
        fs::write(&path, bytes).map_err(|source| Error::file(&path, source))?;
    }
    Ok(())
}

/// The renames that put the staged folders in place. Each old folder goes
/// aside before its new one goes in. Anything but a folder where a view
/// folder must go is refused before the first rename.
fn moves(out: &Path, staging: &Path) -> Result<Vec<(PathBuf, PathBuf)>, Error> {
    let mut moves = Vec::new();
    for folder in FOLDERS {
        let target = out.join(folder);
        match fs::symlink_metadata(&target) {
            Ok(_) if target.is_dir() => moves.push((target.clone(), staging.join("old").join(folder))),
            Ok(_) => {
                let source = io::Error::new(io::ErrorKind::NotADirectory, "not a folder");
                return Err(Error::file(&target, source));
            }
            Err(error) if error.kind() == io::ErrorKind::NotFound => {}
            Err(error) => return Err(Error::file(&target, error)),
        }
        moves.push((staging.join("new").join(folder), target));
    }
    Ok(moves)
}

struct Failed {
    error: Error,
    restored: bool,
}

/// Makes the renames in order. When one fails, those already made are undone
/// in reverse order, and `restored` tells whether that went through.
fn rename_all(moves: &[(PathBuf, PathBuf)], rename: &mut dyn FnMut(&Path, &Path) -> io::Result<()>) -> Result<(), Failed> {
    for (done, (from, to)) in moves.iter().enumerate() {
        let Err(error) = rename(from, to) else {
            continue;
        };
        let error = Error::file(from, io::Error::new(error.kind(), format!("cannot move it to {}: {error}", to.display())));
        return match undo(&moves[..done], rename) {
            Ok(()) => Err(Failed { error, restored: true }),
            Err(error) => Err(Failed { error, restored: false }),
        };
    }
    Ok(())
}

/// Undoes renames in reverse order, and stops at the first that fails.
fn undo(done: &[(PathBuf, PathBuf)], rename: &mut dyn FnMut(&Path, &Path) -> io::Result<()>) -> Result<(), Error> {
    for (from, to) in done.iter().rev() {
        if let Err(error) = rename(to, from) {
            let message = format!("cannot put the previous views back from {}: {error}", to.display());
            return Err(Error::file(from, io::Error::new(error.kind(), message)));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    struct Scratch(PathBuf);

    impl Scratch {
        fn new(name: &str) -> Scratch {
            let path = std::env::temp_dir().join(format!("binrez-views-{}-{name}", std::process::id()));
            let _ = fs::remove_dir_all(&path);
            fs::create_dir_all(&path).unwrap();
            Scratch(path)
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    /// An output folder with old gds and spice folders and no lef, and a
    /// staging folder with all three new ones.
    fn tree(scratch: &Scratch) -> (PathBuf, PathBuf) {
        let out = scratch.0.join("out");
        let staging = out.join(".views-test");
        for folder in ["gds", "spice"] {
            fs::create_dir_all(out.join(folder)).unwrap();
            fs::write(out.join(folder).join("cell"), format!("old {folder}")).unwrap();
        }
        fs::create_dir_all(staging.join("old")).unwrap();
        for folder in FOLDERS {
            fs::create_dir_all(staging.join("new").join(folder)).unwrap();
            fs::write(staging.join("new").join(folder).join("cell"), format!("new {folder}")).unwrap();
        }
        (out, staging)
    }

    fn read(out: &Path, folder: &str) -> Option<String> {
        fs::read_to_string(out.join(folder).join("cell")).ok()
    }

    /// A rename that fails from the `fail`th call on, counted from zero, for
    /// `length` calls.
    fn failing(fail: usize, length: usize) -> impl FnMut(&Path, &Path) -> io::Result<()> {
        let mut calls = 0;
        move |from, to| {
            calls += 1;
            if (fail..fail + length).contains(&(calls - 1)) {
                return Err(io::Error::other("refused by the test"));
            }
            fs::rename(from, to)
        }
    }

    #[test]
    fn old_folders_go_aside_and_new_ones_in() {
        let scratch = Scratch::new("swap");
        let (out, staging) = tree(&scratch);
        let moves = moves(&out, &staging).unwrap();
        assert_eq!(moves.len(), 5);
        assert!(rename_all(&moves, &mut |from, to| fs::rename(from, to)).is_ok());
        for folder in FOLDERS {
            assert_eq!(read(&out, folder).unwrap(), format!("new {folder}"));
        }
        assert_eq!(read(&staging.join("old"), "gds").unwrap(), "old gds");
    }

    #[test]
    fn a_failed_rename_puts_the_old_folders_back() {
        for fail in 0..5 {
            let scratch = Scratch::new(&format!("undo-{fail}"));
            let (out, staging) = tree(&scratch);
            let moves = moves(&out, &staging).unwrap();
            let failed = rename_all(&moves, &mut failing(fail, 1)).unwrap_err();
            assert!(failed.restored, "rename {fail}");
            assert!(failed.error.to_string().contains("refused by the test"), "{}", failed.error);
            assert_eq!(read(&out, "gds").unwrap(), "old gds");
            assert_eq!(read(&out, "spice").unwrap(), "old spice");
            assert_eq!(read(&out, "lef"), None);
            for folder in FOLDERS {
                assert_eq!(read(&staging.join("new"), folder).unwrap(), format!("new {folder}"));
            }
        }
    }

    #[test]
    fn a_failed_undo_names_where_the_old_views_are() {
        let scratch = Scratch::new("stuck");
        let (out, staging) = tree(&scratch);
        let moves = moves(&out, &staging).unwrap();
        let failed = rename_all(&moves, &mut failing(3, 2)).unwrap_err();
        assert!(!failed.restored);
        let message = failed.error.to_string();
        assert!(message.starts_with(&out.join("spice").display().to_string()), "{message}");
        assert!(message.contains(&staging.join("old").join("spice").display().to_string()), "{message}");
        assert_eq!(read(&staging.join("old"), "spice").unwrap(), "old spice");
    }

    #[test]
    fn a_file_where_a_view_folder_goes_is_refused_before_any_rename() {
        let scratch = Scratch::new("file");
        let (out, staging) = tree(&scratch);
        fs::write(out.join("lef"), "not a folder").unwrap();
        let error = moves(&out, &staging).unwrap_err();
        assert!(error.to_string().starts_with(&out.join("lef").display().to_string()), "{error}");
        assert_eq!(read(&out, "gds").unwrap(), "old gds");
    }

    /// An output folder with the previous views `previous`, and the staging
    /// folder of a run stopped after `renames` of its renames.
    fn stopped(scratch: &Scratch, previous: &[&str], renames: usize) -> (PathBuf, PathBuf) {
        let out = scratch.0.join("out");
        let staging = out.join(".views-1-0");
        for folder in previous {
            fs::create_dir_all(out.join(folder)).unwrap();
            fs::write(out.join(folder).join("cell"), format!("old {folder}")).unwrap();
        }
        for folder in FOLDERS {
            fs::create_dir_all(staging.join("new").join(folder)).unwrap();
            fs::write(staging.join("new").join(folder).join("cell"), format!("new {folder}")).unwrap();
        }
        fs::create_dir(staging.join("old")).unwrap();
        for (from, to) in &moves(&out, &staging).unwrap()[..renames] {
            fs::rename(from, to).unwrap();
        }
        (out, staging)
    }

    /// Every file and folder under a folder, with the contents of the files.
    fn snapshot(folder: &Path) -> Vec<(PathBuf, Option<Vec<u8>>)> {
        let mut found = Vec::new();
        let mut open = vec![folder.to_path_buf()];
        while let Some(next) = open.pop() {
            for entry in fs::read_dir(&next).unwrap() {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    found.push((path.clone(), None));
                    open.push(path);
                } else {
                    found.push((path.clone(), Some(fs::read(&path).unwrap())));
                }
            }
        }
        found.sort();
        found
    }

    /// A staging folder that recover refuses, naming it and the cause, and
    /// leaves with everything else in out as it was.
    fn assert_refused(out: &Path, staging: &Path, cause: &str) {
        let before = snapshot(out);
        let message = recover(out).unwrap_err().to_string();
        assert!(message.starts_with(&format!("{}: staging folder of an earlier run, but ", staging.display())), "{message}");
        assert!(message.contains(cause), "{message}");
        assert!(snapshot(out) == before, "{message}");
    }

    const PREVIOUS: [&[&str]; 4] = [&["gds", "spice", "lef"], &["gds", "spice"], &["spice"], &[]];

    #[test]
    fn a_run_stopped_among_its_renames_is_undone() {
        for previous in PREVIOUS {
            for renames in 0..previous.len() + FOLDERS.len() {
                let scratch = Scratch::new(&format!("undone-{}-{renames}", previous.len()));
                let (out, staging) = stopped(&scratch, previous, renames);
                assert_eq!(recover(&out).unwrap(), Some(Recovery::Undone(staging.clone())), "{previous:?} {renames}");
                assert!(!staging.exists(), "{previous:?} {renames}");
                for folder in FOLDERS {
                    let expected = previous.contains(&folder).then(|| format!("old {folder}"));
                    assert_eq!(read(&out, folder), expected, "{previous:?} {renames}");
                }
                assert_eq!(fs::read_dir(&out).unwrap().count(), previous.len(), "{previous:?} {renames}");
            }
        }
    }

    #[test]
    fn a_run_stopped_after_its_last_rename_keeps_its_views() {
        for previous in PREVIOUS {
            let scratch = Scratch::new(&format!("finished-{}", previous.len()));
            let (out, staging) = stopped(&scratch, previous, previous.len() + FOLDERS.len());
            assert_eq!(recover(&out).unwrap(), Some(Recovery::Finished(staging.clone())), "{previous:?}");
            assert!(!staging.exists());
            for folder in FOLDERS {
                assert_eq!(read(&out, folder).unwrap(), format!("new {folder}"), "{previous:?}");
            }
        }
    }

    #[test]
    fn a_run_stopped_while_removing_its_staging_folder_keeps_its_views() {
        for part in ["old/gds/cell", "old/gds", "new"] {
            let scratch = Scratch::new(&format!("removing-{}", part.replace('/', "-")));
            let (out, staging) = stopped(&scratch, &FOLDERS, 6);
            let path = staging.join(part);
            if path.is_dir() {
                fs::remove_dir_all(&path).unwrap();
            } else {
                fs::remove_file(&path).unwrap();
            }
            assert_eq!(recover(&out).unwrap(), Some(Recovery::Finished(staging.clone())), "{part}");
            for folder in FOLDERS {
                assert_eq!(read(&out, folder).unwrap(), format!("new {folder}"), "{part}");
            }
        }

        let scratch = Scratch::new("removing-old");
        let (out, staging) = stopped(&scratch, &FOLDERS, 6);
        fs::remove_dir_all(staging.join("old")).unwrap();
        assert_eq!(recover(&out).unwrap(), Some(Recovery::Removed(staging.clone())));
        assert!(!staging.exists());
        assert_eq!(read(&out, "lef").unwrap(), "new lef");
    }

    #[test]
    fn a_run_stopped_while_staging_leaves_the_previous_views() {
        for staged in [&[][..], &["gds"], &["gds", "spice"], &FOLDERS] {
            let scratch = Scratch::new(&format!("staging-{}", staged.len()));
            let out = scratch.0.join("out");
            let staging = out.join(".views-1-0");
            for folder in FOLDERS {
                fs::create_dir_all(out.join(folder)).unwrap();
                fs::write(out.join(folder).join("cell"), format!("old {folder}")).unwrap();
            }
            fs::create_dir_all(staging.join("new")).unwrap();
            for folder in staged {
                fs::create_dir_all(staging.join("new").join(folder)).unwrap();
            }
            if let Some(last) = staged.last() {
                fs::write(staging.join("new").join(last).join("cell"), "half of a new").unwrap();
            }
            assert_eq!(recover(&out).unwrap(), Some(Recovery::Removed(staging.clone())), "{staged:?}");
            assert!(!staging.exists());
            for folder in FOLDERS {
                assert_eq!(read(&out, folder).unwrap(), format!("old {folder}"), "{staged:?}");
            }
        }
    }

    #[test]
    fn an_empty_staging_folder_is_removed() {
        let scratch = Scratch::new("empty");
        let out = scratch.0.join("out");
        fs::create_dir_all(out.join(".views-1-0")).unwrap();
        assert_eq!(recover(&out).unwrap(), Some(Recovery::Removed(out.join(".views-1-0"))));
        assert_eq!(fs::read_dir(&out).unwrap().count(), 0);
    }

    #[test]
    fn an_out_without_a_staging_folder_is_left_alone() {
        let scratch = Scratch::new("none");
        assert_eq!(recover(&scratch.0.join("missing")).unwrap(), None);
        let out = scratch.0.join("out");
        for name in [".views-1", ".views-a-0", ".views-1-0-2", ".views--0", "views-1-0", ".views-1-0.old"] {
            fs::create_dir_all(out.join(name).join("old")).unwrap();
        }
        let before = snapshot(&out);
        assert_eq!(recover(&out).unwrap(), None);
        assert!(snapshot(&out) == before);
    }

    #[test]
    fn a_staging_folder_of_another_shape_is_refused() {
        let scratch = Scratch::new("extra");
        let (out, staging) = stopped(&scratch, &FOLDERS, 3);
        fs::write(staging.join("notes"), "").unwrap();
        assert_refused(&out, &staging, "it holds notes, which write_all never leaves there");

        let scratch = Scratch::new("extra-view");
        let (out, staging) = stopped(&scratch, &FOLDERS, 3);
        fs::create_dir(staging.join("old/verilog")).unwrap();
        assert_refused(&out, &staging, "it holds old/verilog, which");

        let scratch = Scratch::new("file-part");
        let (out, staging) = stopped(&scratch, &FOLDERS, 0);
        fs::remove_dir_all(staging.join("new/lef")).unwrap();
        fs::write(staging.join("new/lef"), "").unwrap();
        assert_refused(&out, &staging, "its new/lef is not a folder");

        let scratch = Scratch::new("file-staging");
        let out = scratch.0.join("out");
        fs::create_dir_all(&out).unwrap();
        fs::write(out.join(".views-1-0"), "").unwrap();
        assert_refused(&out, &out.join(".views-1-0"), "it is not a folder");
    }

    #[test]
    fn renames_out_of_order_are_refused() {
        let scratch = Scratch::new("gap");
        let (out, staging) = stopped(&scratch, &FOLDERS, 0);
        fs::rename(staging.join("new/spice"), scratch.0.join("spice")).unwrap();
        assert_refused(&out, &staging, "its new spice is in place while its new gds is still staged");

        let scratch = Scratch::new("early-aside");
        let (out, staging) = stopped(&scratch, &FOLDERS, 1);
        fs::rename(out.join("spice"), staging.join("old/spice")).unwrap();
        assert_refused(&out, &staging, "the previous spice is set aside before the new gds is in place");
    }

    #[test]
    fn an_out_that_does_not_match_its_staging_folder_is_refused() {
        let scratch = Scratch::new("placed-missing");
        let (out, staging) = stopped(&scratch, &FOLDERS, 2);
        fs::remove_dir_all(out.join("gds")).unwrap();
        assert_refused(&out, &staging, &format!("its new gds is not in {}", out.display()));

        let scratch = Scratch::new("placed-file");
        let (out, staging) = stopped(&scratch, &FOLDERS, 6);
        fs::remove_dir_all(out.join("lef")).unwrap();
        fs::write(out.join("lef"), "").unwrap();
        assert_refused(&out, &staging, &format!("{} is not a folder", out.join("lef").display()));

        let scratch = Scratch::new("aside-standing");
        let (out, staging) = stopped(&scratch, &FOLDERS, 3);
        fs::create_dir(out.join("spice")).unwrap();
        assert_refused(&out, &staging, &format!("{} stands while the previous spice is set aside", out.join("spice").display()));
    }

    #[test]
    fn two_staging_folders_are_refused() {
        let scratch = Scratch::new("two");
        let (out, staging) = stopped(&scratch, &FOLDERS, 3);
        fs::create_dir(out.join(".views-2-0")).unwrap();
        assert_refused(&out, &staging, &format!("there are others beside it ({})", out.join(".views-2-0").display()));
    }

    #[test]
    fn write_all_refuses_a_staging_folder_left_in_out() {
        let scratch = Scratch::new("write");
        let (out, staging) = stopped(&scratch, &FOLDERS, 3);
        let before = snapshot(&out);
        let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder");
        let kit = Kit::open(Path::new(&pdk_root), "sky130A").unwrap();
        let error = write_all(&[], &out, "a test", &kit).unwrap_err();
        assert!(error.to_string().starts_with(&format!("{}: staging folder of an earlier run", staging.display())), "{error}");
        assert!(snapshot(&out) == before);
    }
}
