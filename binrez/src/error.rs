use crate::geom::Rect;
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub enum Error {
    OffGrid { what: String, rect: Rect },
    BadCount { group: String, count: i64 },
    UnitTooSmall { width: i64, length: i64, minimum: i64 },
    DuplicateGroup(String),
    DuplicatePort(String),
    UnknownPort { cell: String, port: String },
    PortConnectedTwice { instance: String, port: String },
    PortLeftOpen { instance: String, port: String },
    CellNameClash(String),
    UnknownModel { kit: String, model: String },
    Terminals { model: String, found: Vec<String>, kit: Vec<String> },
    NotCommonCentroid(String),
    Pattern(String),
    Layout(String),
    Mos(String),
    KitNotFound { kit: String, path: String },
    KitMismatch(String),
    File { path: PathBuf, source: std::io::Error },
    Gds(String),
    Lef(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::OffGrid { what, rect } => {
                write!(f, "{what} is off the 5 nm grid: ({}, {}) to ({}, {}) nm", rect.x0, rect.y0, rect.x1, rect.y1)
            }
            Error::BadCount { group, count } => write!(f, "group {group} has {count} units; a group needs at least one"),
            Error::UnitTooSmall { width, length, minimum } => {
                write!(f, "a {width} nm by {length} nm MiM unit is below the kit's minimum of {minimum} nm (capm.1)")
            }
            Error::DuplicateGroup(name) => write!(f, "group name {name} is used twice"),
            Error::DuplicatePort(name) => write!(f, "port {name} is declared twice"),
            Error::UnknownPort { cell, port } => write!(f, "cell {cell} has no port {port}"),
            Error::PortConnectedTwice { instance, port } => write!(f, "port {port} of instance {instance} is connected twice"),
            Error::PortLeftOpen { instance, port } => write!(f, "port {port} of instance {instance} is left unconnected"),
            Error::CellNameClash(name) => write!(f, "two different cells are named {name}"),
            Error::UnknownModel { kit, model } => write!(f, "kit {kit} has no model {model}"),
            Error::Terminals { model, found, kit } => {
                write!(f, "a {model} device has terminals {} where the kit has {}", found.join(" "), kit.join(" "))
            }
            Error::NotCommonCentroid(why) => write!(f, "no common-centroid placement: {why}"),
            Error::Pattern(why) => write!(f, "bad placement pattern: {why}"),
            Error::Layout(why) => write!(f, "layout: {why}"),
            Error::Mos(why) => write!(f, "mos: {why}"),
            Error::KitNotFound { kit, path } => write!(f, "kit {kit} is not installed here (no {path})"),
            Error::KitMismatch(why) => write!(f, "kit files disagree with the tech module: {why}"),
            Error::File { path, source } => write!(f, "{}: {source}", path.display()),
            Error::Gds(why) => write!(f, "gds: {why}"),
            Error::Lef(why) => write!(f, "lef: {why}"),
        }
    }
}

impl std::error::Error for Error {}

impl Error {
    /// An I/O error with the path that it concerns.
    pub fn file(path: &Path, source: std::io::Error) -> Error {
        Error::File { path: path.to_path_buf(), source }
    }
}
