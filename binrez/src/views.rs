use crate::cell::Cell;
use crate::error::Error;
use crate::tech::Kit;
use crate::{gds, lef, spice};
use std::fs;
use std::io;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

/// The folders under the output folder that hold the views.
pub const FOLDERS: [&str; 3] = ["gds", "spice", "lef"];

/// Writes GDS, SPICE and LEF of every cell into the folders gds, spice and
/// lef under `out`, and returns the paths of the files. Every device is held
/// to the kit and every view is made before the first file is written, so a
/// bad cell leaves nothing behind.
///
/// The views are written into a staging folder inside `out` and replace the
/// three folders only when every file is written. A failure anywhere leaves
/// the three folders as they were and removes the staging folder. Everything
/// else under `out` is left alone.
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
    let staging = out.join(staging_name());
    fs::create_dir(&staging).map_err(|source| Error::file(&staging, source))?;
    let result = stage(&staging, &files).and_then(|()| moves(out, &staging));
    let moves = match result {
        Ok(moves) => moves,
        Err(error) => {
            let _ = fs::remove_dir_all(&staging);
            return Err(error);
        }
    };

    // old folders aside, new ones in
    if let Err(failed) = rename_all(&moves, &mut |from, to| fs::rename(from, to)) {
        // Keep the staging folder when an old folder could not be put back,
        // because it then holds the only copy of the previous views.
        if failed.restored {
            let _ = fs::remove_dir_all(&staging);
        }
        return Err(failed.error);
    }

    // The views are in place by now, so a staging folder that cannot be
    // removed only leaves the previous views behind and fails nothing.
    let _ = fs::remove_dir_all(&staging);
    Ok(files.iter().map(|(folder, name, _)| out.join(folder).join(name)).collect())
}

fn staging_name() -> String {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    format!(".views-{}-{}", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed))
}

fn stage(staging: &Path, files: &[(&str, String, Vec<u8>)]) -> Result<(), Error> {
    let new = staging.join("new");
    let mut folders = vec![new.clone(), staging.join("old")];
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
        for (from, to) in moves[..done].iter().rev() {
            if let Err(undo) = rename(to, from) {
                let message = format!("cannot put the previous views back from {}: {undo}", to.display());
                return Err(Failed { error: Error::file(from, io::Error::new(undo.kind(), message)), restored: false });
            }
        }
        return Err(Failed { error, restored: true });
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
}
