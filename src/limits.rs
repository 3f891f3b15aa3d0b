use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

use crate::error::{line_column, Error, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: Option<String>,
    /// supply in V and temperature in C, where the file gives them
    pub vdd: Option<f64>,
    pub temp: Option<f64>,
    pub line: usize,
}

// signoff's limits files hold more than the corners, and only these keys are read here
#[derive(Deserialize)]
struct RawLimits {
    kit: Option<String>,
    #[serde(default)]
    corner: Vec<Spanned<RawCorner>>,
}

#[derive(Deserialize)]
struct RawCorner {
    name: String,
    process: Option<String>,
    vdd: Option<f64>,
    temp: Option<f64>,
}

pub fn corners(path: &Path) -> Result<Vec<Corner>> {
    let text = crate::error::read_text(path)?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Vec<Corner>> {
    Ok(read(path, text)?.1)
}

/// The kit that the limits file names, if it names one, and the corner of that name (or with no
/// name the one corner of process tt), from one reading of the file.
pub fn kit_and_corner(path: &Path, name: Option<&str>) -> Result<(Option<String>, Corner)> {
    let text = crate::error::read_text(path)?;
    let (kit, corners) = read(path, &text)?;
    Ok((kit, choose(path, &corners, name)?))
}

fn read(path: &Path, text: &str) -> Result<(Option<String>, Vec<Corner>)> {
    let raw: RawLimits = toml::from_str(text).map_err(|error| {
        let (line, column) = error.span().map(|span| line_column(text, span.start)).unwrap_or((1, 1));
        Error::input(path, line, Some(column), crate::error::toml_reason(text, &error))
    })?;
    let corners = raw
        .corner
        .into_iter()
        .map(|corner| {
            let line = line_column(text, corner.span().start).0;
            let corner = corner.into_inner();
            Corner { name: corner.name, process: corner.process, vdd: corner.vdd, temp: corner.temp, line }
        })
        .collect();
    Ok((raw.kit, corners))
}

/// The corner of that name, or with no name the one corner of process tt.
pub fn pick(path: &Path, name: Option<&str>) -> Result<Corner> {
    choose(path, &corners(path)?, name)
}

fn choose(path: &Path, corners: &[Corner], name: Option<&str>) -> Result<Corner> {
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    let listed = if names.is_empty() { "none".to_string() } else { names.join(", ") };
    if let Some(name) = name {
        return corners
            .iter()
            .find(|corner| corner.name == name)
            .cloned()
            .ok_or_else(|| Error::Other(format!("{}: no corner is named {name} (the corners are {listed})", path.display())));
    }
    let typical: Vec<&Corner> = corners.iter().filter(|corner| corner.process.as_deref() == Some("tt")).collect();
    match typical.as_slice() {
        [one] => Ok((*one).clone()),
        [] => Err(Error::Other(format!("{}: no corner has process tt (the corners are {listed})", path.display()))),
        [first, second, ..] => Err(Error::input(
            path,
            second.line,
            None,
            format!("{} is a second corner of process tt, after {} on line {}, so the typical one is not known", second.name, first.name, first.line),
        )),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3

[[corner]]
name = "ss_100C_3v00"
process = "ss"
"#;

    fn pick_in(text: &str, name: Option<&str>) -> Result<Corner> {
        let path = Path::new("limits.toml");
        choose(path, &parse(path, text)?, name)
    }

    #[test]
    fn corners_with_their_lines() {
        let corners = parse(Path::new("x.toml"), LIMITS).unwrap();
        assert_eq!(corners[0], Corner { name: "tt_025C_3v30".into(), process: Some("tt".into()), vdd: Some(3.3), temp: None, line: 4 });
        assert_eq!(corners[1], Corner { name: "ss_100C_3v00".into(), process: Some("ss".into()), vdd: None, temp: None, line: 9 });
    }

    #[test]
    fn the_typical_corner_is_the_one_of_process_tt_in_either_order() {
        assert_eq!(pick_in(LIMITS, None).unwrap().name, "tt_025C_3v30");
        let swapped = LIMITS.replace("\"tt\"", "\"xx\"").replace("\"ss\"", "\"tt\"");
        assert_eq!(pick_in(&swapped, None).unwrap().name, "ss_100C_3v00");
    }

    #[test]
    fn a_named_corner() {
        assert_eq!(pick_in(LIMITS, Some("ss_100C_3v00")).unwrap().line, 9);
        let error = pick_in(LIMITS, Some("nokit_025C")).unwrap_err().to_string();
        assert_eq!(error, "limits.toml: no corner is named nokit_025C (the corners are tt_025C_3v30, ss_100C_3v00)");
    }

    #[test]
    fn no_typical_corner_or_two_of_them() {
        let error = pick_in(&LIMITS.replace("\"tt\"", "\"ff\""), None).unwrap_err().to_string();
        assert_eq!(error, "limits.toml: no corner has process tt (the corners are tt_025C_3v30, ss_100C_3v00)");
        let error = pick_in(&LIMITS.replace("\"ss\"", "\"tt\""), None).unwrap_err().to_string();
        assert_eq!(error, "limits.toml:9: ss_100C_3v00 is a second corner of process tt, after tt_025C_3v30 on line 4, so the typical one is not known");
        let error = pick_in("kind = \"cells\"\n", None).unwrap_err().to_string();
        assert_eq!(error, "limits.toml: no corner has process tt (the corners are none)");
    }

    #[test]
    fn a_garbled_or_missing_limits_file_fails_with_its_name() {
        let error = parse(Path::new("x.toml"), "[[corner]]\nname = 3\n").unwrap_err().to_string();
        assert!(error.starts_with("x.toml:2:8: "), "{error}");
        let error = parse(Path::new("x.toml"), "[[corner]]\nprocess = \"tt\"\n").unwrap_err().to_string();
        assert!(error.starts_with("x.toml:1:1: ") && error.contains("name"), "{error}");
        let error = corners(Path::new("tests/cases/verilog/absent.toml")).unwrap_err().to_string();
        assert!(error.starts_with("tests/cases/verilog/absent.toml: "), "{error}");
        let error = parse(Path::new("x.toml"), "[[corner]]\nname =").unwrap_err().to_string();
        assert!(error.starts_with("x.toml:2:") && error.ends_with("the file ends after `=`, where a value is expected"), "{error}");
    }
}
