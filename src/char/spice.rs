//! ngspice decks, runs and the reading of their logs.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Error, Result};

use super::{CellSpec, CornerSpec};

/// The start-up file of every run folder: one thread, and the kit's compatibility mode.
const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// Lines of a log that make its figures worthless. A failed measure prints an `Error:` line too.
const FATAL: [&str; 8] = [
    "error",
    "timestep too small",
    "simulation(s) aborted",
    "no such command",
    "unable to open",
    "too few parameters",
    "too many parameters",
    "is not a valid",
];

/// The node that a port of the cell is tied to in every deck.
pub fn node(cell: &CellSpec, port: &str) -> Result<String> {
    if cell.inputs.iter().any(|pin| pin == port) {
        return Ok(format!("i_{}", port.to_lowercase()));
    }
    if cell.outputs.iter().any(|pin| pin == port) {
        return Ok(format!("o_{}", port.to_lowercase()));
    }
    match port {
        "VPWR" | "VPB" => Ok("vpwr".into()),
        "VGND" | "VNB" => Ok("vgnd".into()),
        _ => Err(Error::Other(format!(
            "{}: the port {port} of {} is no logic pin of its stick and no supply (VPWR, VGND, VPB, VNB)",
            cell.netlist.display(),
            cell.name
        ))),
    }
}

/// The cards before `.control`: the models' cards as `section` wrote them, temperature, the cell,
/// its supplies, one source on each input and one capacitor on each output. Runs change the
/// sources and capacitors with `alter`.
pub fn circuit(cell: &CellSpec, corner: &CornerSpec, models: &str, title: &str) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "* {title}");
    let _ = writeln!(text, "* written by lifta char for {} at {}", cell.name, corner.name);
    text.push_str(models);
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, "* {}", absolute(&cell.netlist).display());
    text.push_str(&cell.netlist_text);
    if !cell.netlist_text.ends_with('\n') {
        text.push('\n');
    }
    let _ = writeln!(text, ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1");
    let _ = writeln!(text, "vvpwr vpwr 0 {}", corner.vdd);
    let _ = writeln!(text, "vvgnd vgnd 0 0");
    let nodes: Vec<String> = cell.ports.iter().map(|port| node(cell, port)).collect::<Result<_>>()?;
    let _ = writeln!(text, "xdut {} {}", nodes.join(" "), cell.name);
    for pin in &cell.inputs {
        let _ = writeln!(text, "v_{0} i_{0} 0 pwl(0 0 1 0)", pin.to_lowercase());
    }
    for pin in &cell.outputs {
        let _ = writeln!(text, "c_{0} o_{0} 0 1f", pin.to_lowercase());
    }
    Ok(text)
}

/// The cards of a section of a model library, with the sections it calls written out and each
/// included file by its whole path. ngspice reads these in well under a second, where `.lib` on the
/// kit's combined library takes it several seconds for every deck.
pub fn section(library: &Path, name: &str) -> Result<String> {
    let mut text = String::new();
    write_section(library, name, &mut text, 0)?;
    Ok(text)
}

fn write_section(library: &Path, name: &str, text: &mut String, depth: usize) -> Result<()> {
    if depth > 8 {
        return Err(Error::Other(format!("{}: the section {name} calls sections more than 8 deep", library.display())));
    }
    let source = crate::error::read_text(library)?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    for (at, line) in source.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().map(|word| word.trim_matches(|c| c == '"' || c == '\'')).collect();
        let first = words.first().map(|word| word.to_lowercase()).unwrap_or_default();
        if !inside {
            if first == ".lib" && words.len() == 2 && words[1] == name {
                inside = true;
                found = true;
            }
            continue;
        }
        match first.as_str() {
            ".endl" => return Ok(()),
            ".lib" if words.len() == 3 => write_section(&folder.join(words[1]), words[2], text, depth + 1)?,
            ".include" | ".inc" if words.len() == 2 => {
                let _ = writeln!(text, ".include \"{}\"", folder.join(words[1]).display());
            }
            ".lib" | ".include" | ".inc" => {
                return Err(Error::input(library, at + 1, None, format!("`{}` is not read here", line.trim())));
            }
            word if word.starts_with('.') => {
                let _ = writeln!(text, "{}", line.trim());
            }
            _ => {}
        }
    }
    if found {
        Err(Error::Other(format!("{}: the section {name} has no .endl", library.display())))
    } else {
        Err(Error::Other(format!("{}: no section {name}", library.display())))
    }
}

fn absolute(path: &Path) -> PathBuf {
    if path.is_absolute() {
        path.to_path_buf()
    } else {
        std::env::current_dir().map(|folder| folder.join(path)).unwrap_or_else(|_| path.to_path_buf())
    }
}

/// A piecewise-linear source as `alter` takes it: (time in s, volts) points.
pub fn alter_source(pin: &str, points: &[(f64, f64)]) -> String {
    let pairs: Vec<String> = points.iter().map(|(time, volts)| format!("{time:.6e} {volts}")).collect();
    format!("alter @v_{}[pwl] = [ {} ]", pin.to_lowercase(), pairs.join(" "))
}

pub fn alter_load(pin: &str, farads: f64) -> String {
    format!("alter c_{} = {farads:.6e}", pin.to_lowercase())
}

/// What ngspice printed for one deck.
#[derive(Clone, Debug, Default)]
pub struct Log {
    pub deck: PathBuf,
    /// the cell's netlist, which the deck includes
    pub netlist: PathBuf,
    pub stdout: String,
    pub stderr: String,
}

impl Log {
    fn place(&self) -> String {
        format!("{} (netlist {})", self.deck.display(), self.netlist.display())
    }

    /// The first line that makes the figures worthless. ngspice reports a bad netlist on stderr and
    /// only its consequences on stdout, so stderr is searched first.
    pub fn first_error(&self) -> Option<&str> {
        self.stderr.lines().chain(self.stdout.lines()).map(str::trim).find(|line| {
            let lower = line.to_lowercase();
            FATAL.iter().any(|word| lower.contains(word))
        })
    }
}

/// Writes the deck into its own folder with the start-up file and runs ngspice there in batch mode.
/// The log is also left beside the deck, as deck.log.
pub fn run(folder: &Path, deck: &str, netlist: &Path) -> Result<Log> {
    std::fs::create_dir_all(folder).map_err(|error| Error::io(folder, error))?;
    let path = folder.join("deck.cir");
    std::fs::write(folder.join(".spiceinit"), SPICEINIT).map_err(|error| Error::io(folder, error))?;
    std::fs::write(&path, deck).map_err(|error| Error::io(&path, error))?;
    let mut log = Log { deck: path, netlist: netlist.to_path_buf(), ..Log::default() };
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.cir")
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .output()
        .map_err(|error| Error::Other(format!("{}: ngspice could not be started: {error}", log.place())))?;
    log.stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    log.stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let log_path = folder.join("deck.log");
    std::fs::write(&log_path, format!("{}{}", log.stdout, log.stderr)).map_err(|error| Error::io(&log_path, error))?;
    if !output.status.success() {
        let how = match output.status.code() {
            Some(code) => format!("ngspice stopped with exit status {code}"),
            None => "ngspice was stopped by a signal".to_string(),
        };
        return Err(Error::Other(match log.first_error() {
            Some(line) => format!("{}: {how}: {line}", log.place()),
            None => format!("{}: {how} and printed no error line; see {}", log.place(), log_path.display()),
        }));
    }
    Ok(log)
}

/// Every `name = value` line of the log whose name is one that the deck asked for, and an error for
/// a fatal line, a name that is missing, given twice or not a number.
pub fn figures(log: &Log, wanted: &[String]) -> Result<BTreeMap<String, f64>> {
    if let Some(line) = log.first_error() {
        let lower = line.to_lowercase();
        let measure = lower.split_whitespace().skip_while(|word| *word != "measure").nth(1);
        return Err(match measure {
            Some(name) => Error::Other(format!("{}: the measure {name} failed: {line}", log.place())),
            None => Error::Other(format!("{}: ngspice says: {line}", log.place())),
        });
    }
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    let asked: std::collections::BTreeSet<&str> = wanted.iter().map(String::as_str).collect();
    for line in log.stdout.lines().chain(log.stderr.lines()) {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !asked.contains(name) {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = word
            .parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| Error::Other(format!("{}: the figure {name} is `{word}`, not a number", log.place())))?;
        if found.insert(name.to_string(), value).is_some() {
            return Err(Error::Other(format!("{}: the figure {name} is printed twice", log.place())));
        }
    }
    if let Some(missing) = wanted.iter().find(|name| !found.contains_key(name.as_str())) {
        return Err(Error::Other(format!("{}: ngspice printed no figure {missing}", log.place())));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    const LOG: &str = "\
Circuit: * deck\n\
m0_0_d0              =  5.686021e-10 targ=  1.818602e-09 trig=  1.250000e-09\n\
m0_0_s0              =  1.172053e-10 targ=  6.199102e-09 trig=  6.081896e-09\n\
k0 = 1.234000e-12\n";

    #[test]
    fn the_deck_holds_the_netlist_as_it_was_read() {
        let folder = std::env::temp_dir().join(format!("lifta-deck-netlist-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("lifta_hv__inv_1.spice");
        let read = "* lifta_hv__inv_1, extracted by Magic\n.subckt lifta_hv__inv_1 A VGND VNB VPB VPWR Y\n.ends lifta_hv__inv_1";
        std::fs::write(&netlist, "* rewritten since\n").unwrap();
        let mut functions = BTreeMap::new();
        functions.insert("Y".to_string(), crate::logic::parse("!A").unwrap());
        let cell = CellSpec {
            name: "lifta_hv__inv_1".into(),
            short: "inv_1".into(),
            netlist: netlist.clone(),
            netlist_text: read.into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            functions,
            area: 5.8608,
            carry: None,
            class: crate::geom::CellClass::Core,
        };
        let corner = CornerSpec { name: "tt_025C_3v30".into(), process: "tt".into(), vdd: 3.3, temp: 25.0 };
        let deck = circuit(&cell, &corner, "", "inv_1").unwrap();
        assert!(deck.contains(&format!("{read}\n.option")), "{deck}");
        assert!(!deck.contains(".include") && !deck.contains("rewritten"), "{deck}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_section_is_written_out_with_whole_paths() {
        let folder = std::env::temp_dir().join(format!("lifta-section-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let main = folder.join("models.lib");
        std::fs::write(&main, "* models\n.lib tt\n.param a=1\n.include sub/fet.spice\n.lib models.lib common\n.endl tt\n.lib common\n.param b=2\n.endl common\n").unwrap();
        let text = section(&main, "tt").unwrap();
        let fet = folder.join("sub/fet.spice");
        assert_eq!(text, format!(".param a=1\n.include \"{}\"\n.param b=2\n", fet.display()));
        let error = section(&main, "nokit").unwrap_err().to_string();
        assert!(error.ends_with("no section nokit"), "{error}");
        std::fs::write(&main, ".lib tt\n.param a=1\n").unwrap();
        assert!(section(&main, "tt").unwrap_err().to_string().ends_with("has no .endl"));
        assert!(section(&folder.join("absent.lib"), "tt").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn log(stdout: &str, stderr: &str) -> Log {
        Log { deck: PathBuf::from("a/deck.cir"), netlist: PathBuf::from("x/lifta_hv__inv_1.spice"), stdout: stdout.into(), stderr: stderr.into() }
    }

    #[test]
    fn figures_are_read_by_name() {
        let found = figures(&log(LOG, ""), &names(&["m0_0_d0", "k0", "m0_0_s0"])).unwrap();
        assert_eq!(found["m0_0_d0"], 5.686021e-10);
        assert_eq!(found["k0"], 1.234e-12);
        assert_eq!(found.len(), 3);
    }

    #[test]
    fn a_missing_or_garbled_figure_fails_naming_the_deck_and_the_netlist() {
        let error = figures(&log(LOG, ""), &names(&["m0_0_d0", "m0_1_d0"])).unwrap_err().to_string();
        assert_eq!(error, "a/deck.cir (netlist x/lifta_hv__inv_1.spice): ngspice printed no figure m0_1_d0");
        let garbled = LOG.replace("1.234000e-12", "1.2.3");
        let error = figures(&log(&garbled, ""), &names(&["k0"])).unwrap_err().to_string();
        assert_eq!(error, "a/deck.cir (netlist x/lifta_hv__inv_1.spice): the figure k0 is `1.2.3`, not a number");
        let twice = format!("{LOG}k0 = 2e-12\n");
        assert!(figures(&log(&twice, ""), &names(&["k0"])).unwrap_err().to_string().contains("printed twice"));
        let nan = LOG.replace("1.234000e-12", "nan");
        assert!(figures(&log(&nan, ""), &names(&["k0"])).is_err());
        assert!(figures(&log("", ""), &names(&["k0"])).is_err());
    }

    #[test]
    fn a_failed_measure_or_an_error_line_fails() {
        let failed = "\nError: measure  m0_1_d0  trig(TARG) : out of interval\n";
        let error = figures(&log(LOG, failed), &names(&["m0_0_d0"])).unwrap_err().to_string();
        assert!(error.starts_with("a/deck.cir (netlist x/lifta_hv__inv_1.spice): the measure m0_1_d0 failed: Error: measure"), "{error}");
        let stopped = format!("{LOG}doAnalyses: TRAN:  Timestep too small; time = 1e-9\n");
        let error = figures(&log(&stopped, ""), &names(&["m0_0_d0"])).unwrap_err().to_string();
        assert!(error.ends_with("): ngspice says: doAnalyses: TRAN:  Timestep too small; time = 1e-9"), "{error}");
    }

    #[test]
    fn the_first_error_line_is_taken_from_stderr_before_stdout() {
        let stdout = format!("{LOG}Error: there aren't any circuits loaded\n");
        let stderr = "\nError: unknown subckt: xdut.x1 o_y i_a\n    in line no. 5\nError: incomplete or empty netlist\n";
        assert_eq!(log(&stdout, stderr).first_error(), Some("Error: unknown subckt: xdut.x1 o_y i_a"));
        assert_eq!(log(&stdout, "").first_error(), Some("Error: there aren't any circuits loaded"));
        assert_eq!(log(LOG, "Warning: gmin stepping\n").first_error(), None);
    }
}
