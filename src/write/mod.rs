pub mod cdl;
pub mod gds;
pub mod lef;
pub mod liberty;
pub mod mag;
pub mod verilog;

use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::CellLayout;
use crate::template::Template;

/// Writes beside the target and renames, so a reader never sees half a file.
pub fn replace_file(path: &Path, bytes: &[u8]) -> Result<()> {
    let name = path
        .file_name()
        .ok_or_else(|| Error::Other(format!("{}: not a file name", path.display())))?;
    let mut temporary_name = std::ffi::OsString::from(".");
    temporary_name.push(name);
    temporary_name.push(".partial");
    let temporary = path.with_file_name(temporary_name);
    if let Err(error) = std::fs::write(&temporary, bytes) {
        let _ = std::fs::remove_file(&temporary);
        return Err(Error::io(path, error));
    }
    std::fs::rename(&temporary, path).map_err(|error| {
        let _ = std::fs::remove_file(&temporary);
        Error::io(path, error)
    })
}

/// The `cells/NAME.stick for templates/T.toml` part of a generated file's header.
pub(crate) fn source_note(layout: &CellLayout, template: &Template) -> String {
    format!("{} for {}", layout.source, template_note(template))
}

pub(crate) fn template_note(template: &Template) -> String {
    let file = template
        .path
        .file_name()
        .map(|name| name.to_string_lossy().into_owned())
        .unwrap_or_else(|| format!("{}.toml", template.name));
    format!("templates/{file}")
}
