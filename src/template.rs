use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{line_column, Error, Result};
use crate::geom::Layer;

/// A row template, read from templates/NAME.toml. Lengths are given in um and held in nm.
#[derive(Clone, Debug)]
pub struct Template {
    pub path: PathBuf,
    pub name: String,
    pub library: String,
    pub supply: f64,
    pub site: Site,
    pub devices: Devices,
    pub rows: Rows,
    pub rails: Rails,
    pub tracks: BTreeMap<String, Track>,
    pub wells: Wells,
    pub router: Router,
    pub critical: Critical,
    /// Wiring budget of each adder's carry path in fF, by short cell name.
    pub carry: BTreeMap<String, f64>,
    pub layers: Layers,
    /// Rule role to rule id (and the layer that picks one statement under that id).
    pub rules: BTreeMap<String, RuleRef>,
}

#[derive(Clone, Debug)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

#[derive(Clone, Debug)]
pub struct Devices {
    pub nmos: String,
    pub pmos: String,
    pub length: i64,
    pub unit_n: i64,
    pub unit_p: i64,
}

#[derive(Clone, Debug)]
pub struct Rows {
    /// 1-based line of n_top in the template, for messages.
    pub line: usize,
    pub n_bottom: i64,
    pub n_top: i64,
    pub p_bottom: i64,
    pub p_top: i64,
    pub gate_contact: i64,
    pub tap_width: i64,
    pub tap_height: i64,
}

#[derive(Clone, Debug)]
pub struct Rails {
    pub width: i64,
    pub li1_width: i64,
    pub mcon_pitch: i64,
    pub mcon_offset: i64,
}

#[derive(Clone, Copy, Debug)]
pub struct Track {
    pub pitch: i64,
    pub offset: i64,
}

#[derive(Clone, Debug)]
pub struct Wells {
    pub nwell: String,
    pub hvi: bool,
    pub hvntm: String,
    pub hvtp: bool,
    pub side_overhang: i64,
}

#[derive(Clone, Debug)]
pub struct Router {
    pub passes: usize,
    /// Grid steps around a keep-out net's wires, and what another net pays for each node there.
    pub keepout: usize,
    pub keepout_cost: u32,
    /// What a critical net pays for each met1 node over another signal net's li1, in the critical
    /// nets' units (aF).
    pub cover_cost: u32,
    /// Technology LEF whose capacitance values price the critical nets' routes.
    pub capacitance: String,
}

/// Room around the gates of critical nets, on top of the rule table's least values.
#[derive(Clone, Debug)]
pub struct Critical {
    /// Added to licon.11 between a critical gate and another net's diffusion contact.
    pub contact_room: i64,
    /// Added to poly.7's diffusion between a critical gate and a series gate of another net.
    pub series_room: i64,
    /// Narrow a critical gate's poly between its endcaps to what its contact needs.
    pub neck: bool,
}

#[derive(Clone, Debug)]
pub struct Layers {
    pub drawing: BTreeMap<Layer, (i16, i16)>,
    pub pin_purpose: i16,
    pub label_purpose: i16,
    pub substrate_label: (i16, i16),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RuleRef {
    pub id: String,
    pub layer: Option<String>,
    pub deck: RuleDeck,
    /// 1-based line of the entry in the template, for messages.
    pub line: usize,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTemplate {
    name: String,
    library: String,
    supply: f64,
    site: RawSite,
    devices: RawDevices,
    rows: BTreeMap<String, f64>,
    rails: BTreeMap<String, f64>,
    tracks: BTreeMap<String, RawTrack>,
    wells: RawWells,
    router: RawRouter,
    critical: RawCritical,
    #[serde(default)]
    carry: BTreeMap<String, f64>,
    layers: toml::Table,
    rules: BTreeMap<String, RawRule>,
    // characterisation settings, read by the char module from the same file
    #[serde(default, rename = "char")]
    _characterisation: Option<toml::Table>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSite {
    name: String,
    width: f64,
    height: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevices {
    nmos: String,
    pmos: String,
    length: f64,
    unit_n: f64,
    unit_p: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTrack {
    pitch: f64,
    offset: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawWells {
    nwell: String,
    hvi: bool,
    hvntm: String,
    hvtp: bool,
    side_overhang: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRouter {
    passes: usize,
    keepout: usize,
    keepout_cost: u32,
    cover_cost: u32,
    capacitance: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCritical {
    contact_room: f64,
    series_room: f64,
    neck: bool,
}

/// The deck a rule id is read from: the kit's Magic tech file, or its full KLayout deck for the
/// thick-oxide periphery rules that the tech file lacks.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum RuleDeck {
    #[default]
    Magic,
    Klayout,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRule {
    id: String,
    layer: Option<String>,
    #[serde(default)]
    deck: RuleDeck,
}

/// Nanometres from micrometres, refusing values off the 5 nm manufacturing grid.
pub fn nm(value: f64) -> Option<i64> {
    let scaled = value * 1000.0;
    let rounded = scaled.round();
    if (scaled - rounded).abs() > 1e-6 || (rounded as i64) % 5 != 0 {
        return None;
    }
    Some(rounded as i64)
}

impl Template {
    pub fn load(path: &Path) -> Result<Template> {
        let text = crate::error::read_text(path)?;
        Template::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Template> {
        let raw: RawTemplate = toml::from_str(text).map_err(|error| {
            let (line, column) = error
                .span()
                .map(|span| line_column(text, span.start))
                .unwrap_or((1, 1));
            Error::input(path, line, Some(column), crate::error::toml_reason(text, &error))
        })?;

        // a key's line, for messages about values that parsed but make no sense
        let line_of = |section: &str, key: &str| -> usize {
            let mut in_section = section.is_empty();
            for (index, line) in text.lines().enumerate() {
                let trimmed = line.trim();
                if trimmed.starts_with('[') {
                    in_section = trimmed.trim_matches(|c| c == '[' || c == ']').trim() == section;
                    continue;
                }
                if in_section {
                    if let Some((name, _)) = trimmed.split_once('=') {
                        if name.trim().trim_matches('"') == key {
                            return index + 1;
                        }
                    }
                }
            }
            1
        };
        let length = |section: &str, key: &str, value: f64| -> Result<i64> {
            match nm(value) {
                Some(value) if value >= 0 => Ok(value),
                _ => Err(Error::input(
                    path,
                    line_of(section, key),
                    None,
                    format!("{section}.{key} = {value} is not a length on the 5 nm grid"),
                )),
            }
        };
        let table = |section: &str, values: &BTreeMap<String, f64>, keys: &[&str]| -> Result<Vec<i64>> {
            for key in values.keys() {
                if !keys.contains(&key.as_str()) {
                    return Err(Error::input(path, line_of(section, key), None, format!("unknown key {section}.{key}")));
                }
            }
            keys.iter()
                .map(|key| match values.get(*key) {
                    Some(value) => length(section, key, *value),
                    None => Err(Error::input(path, 1, None, format!("missing key {section}.{key}"))),
                })
                .collect()
        };

        let site = Site {
            name: raw.site.name,
            width: length("site", "width", raw.site.width)?,
            height: length("site", "height", raw.site.height)?,
        };
        let devices = Devices {
            nmos: raw.devices.nmos,
            pmos: raw.devices.pmos,
            length: length("devices", "length", raw.devices.length)?,
            unit_n: length("devices", "unit_n", raw.devices.unit_n)?,
            unit_p: length("devices", "unit_p", raw.devices.unit_p)?,
        };
        let row = table(
            "rows",
            &raw.rows,
            &["n_bottom", "n_top", "p_bottom", "p_top", "gate_contact", "tap_width", "tap_height"],
        )?;
        let rows = Rows {
            line: line_of("rows", "n_top"),
            n_bottom: row[0],
            n_top: row[1],
            p_bottom: row[2],
            p_top: row[3],
            gate_contact: row[4],
            tap_width: row[5],
            tap_height: row[6],
        };
        if !(rows.n_bottom < rows.n_top
            && rows.n_top < rows.gate_contact
            && rows.gate_contact < rows.p_bottom
            && rows.p_bottom < rows.p_top
            && rows.p_top < site.height)
        {
            return Err(Error::input(
                path,
                line_of("rows", "n_bottom"),
                None,
                "rows must rise from n_bottom through n_top, gate_contact, p_bottom and p_top to the row height",
            ));
        }
        let rail = table("rails", &raw.rails, &["width", "li1_width", "mcon_pitch", "mcon_offset"])?;
        let rails = Rails {
            width: rail[0],
            li1_width: rail[1],
            mcon_pitch: rail[2],
            mcon_offset: rail[3],
        };
        let mut tracks = BTreeMap::new();
        for (name, track) in raw.tracks {
            tracks.insert(
                name.clone(),
                Track {
                    pitch: length("tracks", &name, track.pitch)?,
                    offset: length("tracks", &name, track.offset)?,
                },
            );
        }
        for needed in ["li1_x", "met1_x", "met1_y"] {
            if !tracks.contains_key(needed) {
                return Err(Error::input(path, line_of("", "[tracks]"), None, format!("missing track {needed}")));
            }
        }
        let wells = Wells {
            nwell: raw.wells.nwell,
            hvi: raw.wells.hvi,
            hvntm: raw.wells.hvntm,
            hvtp: raw.wells.hvtp,
            side_overhang: length("wells", "side_overhang", raw.wells.side_overhang)?,
        };
        for (key, value) in [("nwell", &wells.nwell), ("hvntm", &wells.hvntm)] {
            if !["p", "n", ""].contains(&value.as_str()) {
                return Err(Error::input(path, line_of("wells", key), None, format!("wells.{key} must be \"p\", \"n\" or \"\"")));
            }
        }
        let router = Router {
            passes: raw.router.passes,
            keepout: raw.router.keepout,
            keepout_cost: raw.router.keepout_cost,
            cover_cost: raw.router.cover_cost,
            capacitance: raw.router.capacitance,
        };
        let critical = Critical {
            contact_room: length("critical", "contact_room", raw.critical.contact_room)?,
            series_room: length("critical", "series_room", raw.critical.series_room)?,
            neck: raw.critical.neck,
        };
        if router.passes == 0 {
            return Err(Error::input(path, line_of("router", "passes"), None, "router.passes must be at least 1"));
        }

        for (cell, budget) in &raw.carry {
            if !crate::stick::is_name(cell) {
                return Err(Error::input(path, line_of("carry", cell), None, format!("carry budget key `{cell}` is not a cell name")));
            }
            if !(budget.is_finite() && *budget > 0.0) {
                return Err(Error::input(
                    path,
                    line_of("carry", cell),
                    None,
                    format!("carry.{cell} = {budget} is not a positive number of fF"),
                ));
            }
        }

        let mut drawing = BTreeMap::new();
        let mut pin_purpose = None;
        let mut label_purpose = None;
        let mut substrate_label = None;
        for (key, value) in &raw.layers {
            let line = line_of("layers", key);
            let pair = || -> Result<(i16, i16)> {
                match value.as_array().map(|array| array.as_slice()) {
                    Some([toml::Value::Integer(layer), toml::Value::Integer(purpose)]) => Ok((*layer as i16, *purpose as i16)),
                    _ => Err(Error::input(path, line, None, format!("layers.{key} must be [layer, purpose]"))),
                }
            };
            match key.as_str() {
                "pin_purpose" | "label_purpose" => {
                    let purpose = value
                        .as_integer()
                        .ok_or_else(|| Error::input(path, line, None, format!("layers.{key} must be an integer")))?
                        as i16;
                    if key == "pin_purpose" {
                        pin_purpose = Some(purpose);
                    } else {
                        label_purpose = Some(purpose);
                    }
                }
                "substrate_label" => substrate_label = Some(pair()?),
                name => {
                    let layer = Layer::from_name(name)
                        .ok_or_else(|| Error::input(path, line, None, format!("unknown layer {name}")))?;
                    drawing.insert(layer, pair()?);
                }
            }
        }
        for layer in Layer::ALL {
            if !drawing.contains_key(&layer) {
                return Err(Error::input(path, line_of("", "[layers]"), None, format!("no GDS number for layer {layer}")));
            }
        }
        let layers = Layers {
            drawing,
            pin_purpose: pin_purpose.ok_or_else(|| Error::input(path, 1, None, "missing layers.pin_purpose"))?,
            label_purpose: label_purpose.ok_or_else(|| Error::input(path, 1, None, "missing layers.label_purpose"))?,
            substrate_label: substrate_label.ok_or_else(|| Error::input(path, 1, None, "missing layers.substrate_label"))?,
        };

        let rules = raw
            .rules
            .into_iter()
            .map(|(role, rule)| {
                let line = line_of("rules", &role);
                (role, RuleRef { id: rule.id, layer: rule.layer, deck: rule.deck, line })
            })
            .collect();

        Ok(Template {
            path: path.to_path_buf(),
            name: raw.name,
            library: raw.library,
            supply: raw.supply,
            site,
            devices,
            rows,
            rails,
            tracks,
            wells,
            router,
            critical,
            carry: raw.carry,
            layers,
            rules,
        })
    }

    pub fn cell_name(&self, short: &str) -> String {
        format!("{}__{}", self.library, short)
    }

    pub fn track(&self, name: &str) -> Track {
        self.tracks[name]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn hv() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/templates/hv.toml")).unwrap()
    }

    #[test]
    fn reads_hv() {
        let template = Template::parse(Path::new("templates/hv.toml"), &hv()).unwrap();
        assert_eq!(template.site.height, 4070);
        assert_eq!(template.site.width, 480);
        assert_eq!(template.devices.length, 500);
        assert_eq!(template.track("met1_y").pitch, 370);
        assert_eq!(template.cell_name("inv_1"), "lifta_hv__inv_1");
    }

    #[test]
    fn off_grid_length_names_line() {
        let text = hv().replace("length = 0.5", "length = 0.5012");
        let error = Template::parse(Path::new("t.toml"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.toml:"), "{error}");
        assert!(error.contains("devices.length"), "{error}");
    }

    #[test]
    fn reads_carry_budgets() {
        let template = Template::parse(Path::new("templates/hv.toml"), &hv()).unwrap();
        for (cell, budget) in [("fa_mirror_1", 2.67), ("fa_even_1", 1.81), ("fa_odd_1", 1.66)] {
            assert_eq!(template.carry[cell], budget, "{cell}");
        }
        let text = hv().replace("fa_odd_1 = 1.66", "fa_odd_1 = 0.001");
        assert_eq!(Template::parse(Path::new("t.toml"), &text).unwrap().carry["fa_odd_1"], 0.001);
        let text = hv().replace("fa_odd_1 = 1.66", "fa_odd_1 = 3");
        assert_eq!(Template::parse(Path::new("t.toml"), &text).unwrap().carry["fa_odd_1"], 3.0);
    }

    #[test]
    fn bad_carry_budgets_name_their_line() {
        let line = hv().lines().position(|line| line.starts_with("fa_odd_1 =")).unwrap() + 1;
        for (value, words) in [
            ("0.0", "not a positive number"),
            ("-1.5", "not a positive number"),
            ("nan", "not a positive number"),
            ("inf", "not a positive number"),
            ("\"2 fF\"", "invalid type"),
        ] {
            let text = hv().replace("fa_odd_1 = 1.66", &format!("fa_odd_1 = {value}"));
            let error = Template::parse(Path::new("t.toml"), &text).unwrap_err().to_string();
            assert!(error.starts_with(&format!("t.toml:{line}:")), "{value}: {error}");
            assert!(error.contains(words), "{value}: {error}");
        }
        let text = hv().replace("fa_odd_1 = 1.66", "\"fa-odd\" = 1.66");
        let error = Template::parse(Path::new("t.toml"), &text).unwrap_err().to_string();
        assert!(error.starts_with(&format!("t.toml:{line}:")), "{error}");
        assert!(error.contains("`fa-odd` is not a cell name"), "{error}");
    }

    #[test]
    fn garbled_line_names_line() {
        let text = hv().replace("supply = 3.3", "supply = = 3.3");
        let error = Template::parse(Path::new("t.toml"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.toml:4:"), "{error}");
    }

    #[test]
    fn reads_the_critical_room_and_refuses_it_missing_or_garbled() {
        let template = Template::parse(Path::new("templates/hv.toml"), &hv()).unwrap();
        assert_eq!(template.router.cover_cost, 0);
        assert_eq!((template.critical.contact_room, template.critical.series_room, template.critical.neck), (0, 150, true));
        let line = |key: &str| hv().lines().position(|line| line.starts_with(&format!("{key} ="))).unwrap() + 1;
        for (from, to, words) in [
            ("series_room = 0.15", "series_room = 0.152", "critical.series_room = 0.152 is not a length"),
            ("series_room = 0.15", "series_room = -0.15", "critical.series_room = -0.15 is not a length"),
            ("contact_room = 0\n", "contact_room = 0.003\n", "critical.contact_room = 0.003 is not a length"),
            ("contact_room = 0\n", "contact_room = \"wide\"\n", "invalid type"),
            ("neck = true", "neck = 1", "invalid type"),
            ("cover_cost = 0", "cover_cost = -1", "invalid value"),
        ] {
            let key = from.split(' ').next().unwrap();
            let error = Template::parse(Path::new("t.toml"), &hv().replace(from, to)).unwrap_err().to_string();
            assert!(error.starts_with(&format!("t.toml:{}:", line(key))), "{to}: {error}");
            assert!(error.contains(words), "{to}: {error}");
        }
        let text = hv().replace("contact_room = 0\n", "contact_room = 0.005\n");
        assert_eq!(Template::parse(Path::new("t.toml"), &text).unwrap().critical.contact_room, 5);
        for gone in ["contact_room = 0\n", "series_room = 0.15\n", "neck = true\n", "cover_cost = 0\n", "[critical]\n"] {
            let error = Template::parse(Path::new("t.toml"), &hv().replace(gone, "")).unwrap_err().to_string();
            assert!(error.starts_with("t.toml:"), "{gone}: {error}");
        }
        let error = Template::parse(Path::new("t.toml"), &hv().replace("neck = true\n", "")).unwrap_err().to_string();
        assert!(error.contains("neck"), "{error}");
    }

    #[test]
    fn reads_the_keepout_and_refuses_it_missing() {
        let template = Template::parse(Path::new("templates/hv.toml"), &hv()).unwrap();
        assert_eq!((template.router.keepout, template.router.keepout_cost), (1, 60));
        let text = hv().replace("keepout_cost = 60\n", "");
        let error = Template::parse(Path::new("t.toml"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.toml:") && error.contains("keepout_cost"), "{error}");
        let text = hv().replace("keepout = 1\n", "keepout = -1\n");
        let error = Template::parse(Path::new("t.toml"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.toml:"), "{error}");
    }
}
