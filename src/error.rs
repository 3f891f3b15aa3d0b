use std::fmt;
use std::path::{Path, PathBuf};

/// Every failure that stops lifta. An input error names the file and the line (and the column where
/// one is known); the binary prints it on one line and exits non-zero.
#[derive(Debug)]
pub enum Error {
    Input {
        file: PathBuf,
        line: usize,
        column: Option<usize>,
        message: String,
    },
    Io {
        file: PathBuf,
        source: std::io::Error,
    },
    Other(String),
}

impl Error {
    pub fn input(file: &Path, line: usize, column: Option<usize>, message: impl Into<String>) -> Error {
        Error::Input {
            file: file.to_path_buf(),
            line,
            column,
            message: message.into(),
        }
    }

    pub fn io(file: &Path, source: std::io::Error) -> Error {
        Error::Io {
            file: file.to_path_buf(),
            source,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Input {
                file,
                line,
                column: Some(column),
                message,
            } => write!(f, "{}:{}:{}: {}", file.display(), line, column, message),
            Error::Input {
                file,
                line,
                column: None,
                message,
            } => write!(f, "{}:{}: {}", file.display(), line, message),
            Error::Io { file, source } => write!(f, "{}: {}", file.display(), source),
            Error::Other(message) => f.write_str(message),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

/// A text file, refused with the line of its first byte that is not UTF-8, because a binary file
/// given in its place would otherwise fail with no place named.
pub fn read_text(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|error| Error::io(path, error))?;
    String::from_utf8(bytes).map_err(|error| {
        let valid = error.utf8_error().valid_up_to();
        let bytes = error.as_bytes();
        let line = bytes[..valid].iter().filter(|byte| **byte == b'\n').count() + 1;
        Error::input(path, line, None, format!("not a text file (byte 0x{:02x} is not UTF-8)", bytes[valid]))
    })
}

/// 1-based line and column of a byte offset in a text.
pub fn line_column(text: &str, offset: usize) -> (usize, usize) {
    let offset = offset.min(text.len());
    let before = &text[..offset];
    let line = before.matches('\n').count() + 1;
    let column = before.rsplit('\n').next().map(|part| part.chars().count()).unwrap_or(0) + 1;
    (line, column)
}

/// The reason of a TOML error on one line. toml gives an empty message where the text ends after
/// `key =`, so a reason is supplied for that case.
pub fn toml_reason(text: &str, error: &toml::de::Error) -> String {
    let lines: Vec<&str> = error.message().lines().map(str::trim).filter(|line| !line.is_empty()).collect();
    if !lines.is_empty() {
        return lines.join(", ");
    }
    let start = error.span().map(|span| span.start).unwrap_or(text.len()).min(text.len());
    if text[start..].trim().is_empty() && text[..start].trim_end().ends_with('=') {
        "the file ends after `=`, where a value is expected".to_string()
    } else {
        "the TOML parser stops here and gives no reason".to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reason(text: &str) -> String {
        toml_reason(text, &toml::from_str::<toml::Table>(text).unwrap_err())
    }

    #[test]
    fn a_binary_file_names_the_line_of_its_first_bad_byte() {
        let folder = std::env::temp_dir().join(format!("lifta-text-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("binary.lib");
        std::fs::write(&path, b"library (x) {\n  /* \xc3\xa9 */\n  \x89PNG\n").unwrap();
        let error = read_text(&path).unwrap_err().to_string();
        assert!(error.ends_with("binary.lib:3: not a text file (byte 0x89 is not UTF-8)"), "{error}");
        std::fs::write(&path, "library (x) { /* \u{e9} */ }\n").unwrap();
        assert!(read_text(&path).is_ok());
        assert!(read_text(&folder.join("absent.lib")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_file_cut_after_the_equals_sign_has_a_reason() {
        for text in ["name =", "name = ", "name = \"x\"\nname =", "[rows]\np = "] {
            assert_eq!(reason(text), "the file ends after `=`, where a value is expected", "{text:?}");
        }
    }

    #[test]
    fn the_parsers_own_reason_is_kept_on_one_line() {
        assert_eq!(reason("a = [1,"), "invalid array, expected `]`");
        assert_eq!(reason("a = 1\na = 2"), "duplicate key `a` in document root");
    }
}
