use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::template::{RuleDeck, RuleRef};

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum RuleKind {
    Width,
    Spacing,
    Surround,
    Overhang,
    Extend,
    Area,
    CifWidth,
    CifSpacing,
    /// An edge rule: the second types must reach the distance from an edge of the first.
    Edge4way,
    /// An operation of a cifoutput layer (grow, bloat-or, bridge, ...), keyed "cif:LAYER.OP" or
    /// "cif:LAYER.OP#N" for the Nth such operation of that layer.
    Cif(String),
    /// A check of the KLayout deck (width, space, separation, enclosing, ...) by its method name.
    Check(String),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rule {
    pub id: String,
    pub kind: RuleKind,
    pub layers1: Vec<String>,
    pub layers2: Vec<String>,
    /// Values in nm (an area statement: the area in nm^2 first, then the width).
    pub values: Vec<i64>,
    /// The deck the value was read from, and its 1-based line there.
    pub file: PathBuf,
    pub line: usize,
}

/// The rules a template uses, read from the kit's Magic tech file and, for the thick-oxide
/// periphery rules that the tech file lacks, from the kit's full KLayout deck.
#[derive(Clone, Debug)]
pub struct RuleTable {
    pub sources: Sources,
    /// Role (from the template) to the rule that serves it.
    pub roles: BTreeMap<String, Rule>,
}

/// The two decks that rules are read from.
#[derive(Clone, Debug)]
pub struct Sources {
    pub tech: PathBuf,
    pub klayout: PathBuf,
}

const KIT: &str = "sky130A";

// statement kinds that hold no width, spacing or enclosure for the table
const SKIPPED: [&str; 15] = [
    "style",
    "variants",
    "option",
    "stepsize",
    "edge",
    "angles",
    "exact_overlap",
    "no_overlap",
    "rect_only",
    "widespacing",
    "maxwidth",
    "cifmaxwidth",
    "cifarea",
    "off_grid",
    "rectangle",
];

impl RuleKind {
    fn label(&self) -> String {
        match self {
            RuleKind::Width => "width".into(),
            RuleKind::Spacing => "spacing".into(),
            RuleKind::Surround => "surround".into(),
            RuleKind::Overhang => "overhang".into(),
            RuleKind::Extend => "extend".into(),
            RuleKind::Area => "area".into(),
            RuleKind::CifWidth => "cifwidth".into(),
            RuleKind::CifSpacing => "cifspacing".into(),
            RuleKind::Edge4way => "edge4way".into(),
            RuleKind::Cif(operation) => format!("cif {operation}"),
            RuleKind::Check(method) => method.clone(),
        }
    }
}

impl RuleTable {
    /// The kit's decks under PDK_ROOT, for a template.
    pub fn for_template(template: &crate::template::Template) -> Result<RuleTable> {
        let table = RuleTable::load(&kit_sources()?, &template.rules, &template.path)?;
        table.check_rows(template)?;
        Ok(table)
    }

    /// The n row against the n-well over the p row, which starts nwell_pdiff_enclosure below the p
    /// row: the template's rows are data, so a rule that moves the well is caught here.
    pub fn check_rows(&self, template: &crate::template::Template) -> Result<()> {
        if template.wells.nwell != "p" {
            return Ok(());
        }
        let refuse = |message: String| Error::input(&template.path, template.rows.line, None, message);
        let Some(spacing) = self.roles.get("nwell_ndiff_spacing") else {
            return Err(refuse("the n-well lies over the p row, so the template needs the rule role nwell_ndiff_spacing".into()));
        };
        let well_bottom = template.rows.p_bottom - self.value("nwell_pdiff_enclosure");
        let gap = well_bottom - template.rows.n_top;
        if gap < spacing.values[0] {
            return Err(refuse(format!(
                "rows.n_top leaves {} um to the n-well, which starts at {} um, under the {} um of {} ({}:{})",
                microns_text(gap),
                microns_text(well_bottom),
                microns_text(spacing.values[0]),
                spacing.id,
                file_name(&spacing.file),
                spacing.line
            )));
        }
        Ok(())
    }

    pub fn load(sources: &Sources, roles: &BTreeMap<String, RuleRef>, template: &Path) -> Result<RuleTable> {
        let tech = crate::error::read_text(&sources.tech)?;
        let klayout = if roles.values().any(|reference| reference.deck == RuleDeck::Klayout) {
            Some(crate::error::read_text(&sources.klayout)?)
        } else {
            None
        };
        RuleTable::parse(sources, &tech, klayout.as_deref(), roles, template)
    }

    /// Rules from the texts of the two decks; the KLayout deck is read only when a role names it.
    pub fn parse(
        sources: &Sources,
        tech: &str,
        klayout: Option<&str>,
        roles: &BTreeMap<String, RuleRef>,
        template: &Path,
    ) -> Result<RuleTable> {
        let deck = Deck::parse(&sources.tech, tech)?;
        let mut table = BTreeMap::new();
        for (role, reference) in roles {
            let rule = match (reference.deck, reference.id.strip_prefix("cif:")) {
                (RuleDeck::Klayout, _) => {
                    let text = klayout.ok_or_else(|| {
                        Error::Other(format!("{}: the KLayout deck was not read", sources.klayout.display()))
                    })?;
                    klayout_rule(&sources.klayout, text, role, reference, template)?
                }
                (RuleDeck::Magic, Some(id)) => deck.cif_rule(role, reference, id, template)?,
                (RuleDeck::Magic, None) => deck.drc_rule(role, reference, template)?,
            };
            table.insert(role.clone(), rule);
        }
        Ok(RuleTable {
            sources: sources.clone(),
            roles: table,
        })
    }

    /// The first value of the rule serving a role. Panics on a role the template does not list,
    /// which is a programming error: load() has already refused missing roles.
    pub fn value(&self, role: &str) -> i64 {
        self.roles.get(role).unwrap_or_else(|| panic!("rule role {role} is not in the template"))
            .values[0]
    }

    /// The Nth value (0-based) of the rule serving a role.
    pub fn value_at(&self, role: &str, index: usize) -> i64 {
        self.roles.get(role).unwrap_or_else(|| panic!("rule role {role} is not in the template"))
            .values[index]
    }

    pub fn print(&self) -> String {
        let mut rows = vec![["role", "id", "value (um)", "rule", "layers", "where"].map(String::from)];
        for (role, rule) in &self.roles {
            let values = rule
                .values
                .iter()
                .enumerate()
                .map(|(index, value)| match (&rule.kind, index) {
                    (RuleKind::Area, 0) => format!("{}.{:06}um2", value / 1_000_000, value % 1_000_000),
                    _ => format!("{}.{:03}", value / 1000, value % 1000),
                })
                .collect::<Vec<_>>()
                .join(" ");
            let mut layers = rule.layers1.join(",");
            if !rule.layers2.is_empty() {
                layers = format!("{layers} / {}", rule.layers2.join(","));
            }
            rows.push([
                role.clone(),
                rule.id.clone(),
                values,
                rule.kind.label(),
                layers,
                format!("{}:{}", file_name(&rule.file), rule.line),
            ]);
        }

        let mut widths = [0; 6];
        for row in &rows {
            for (width, cell) in widths.iter_mut().zip(row) {
                *width = (*width).max(cell.chars().count());
            }
        }
        let mut out = format!("rules read from {}", self.sources.tech.display());
        if self.roles.values().any(|rule| rule.file == self.sources.klayout) {
            out.push_str(&format!(" and {}", self.sources.klayout.display()));
        }
        out.push('\n');
        for row in &rows {
            let line = row
                .iter()
                .zip(widths)
                .map(|(cell, width)| format!("{cell:width$}"))
                .collect::<Vec<_>>()
                .join("  ");
            out.push_str(line.trim_end());
            out.push('\n');
        }
        out
    }
}

pub fn kit_path(pdk_root: &Path, kit: &str) -> PathBuf {
    pdk_root.join(kit).join("libs.tech").join("magic").join(format!("{kit}.tech"))
}

/// The Magic tech file of a kit under a PDK root, refused when it is not there.
pub fn kit_tech(pdk_root: &Path, kit: &str) -> Result<PathBuf> {
    let path = kit_path(pdk_root, kit);
    if path.is_file() {
        Ok(path)
    } else {
        Err(Error::Other(format!(
            "{}: no Magic tech file for kit {kit} under PDK_ROOT",
            path.display()
        )))
    }
}

pub fn tech_path() -> Result<PathBuf> {
    kit_tech(&pdk_root()?, KIT)
}

fn pdk_root() -> Result<PathBuf> {
    std::env::var_os("PDK_ROOT")
        .filter(|root| !root.is_empty())
        .map(PathBuf::from)
        .ok_or_else(|| Error::Other(format!("PDK_ROOT is not set, so the {KIT} rule decks cannot be found")))
}

pub fn klayout_path(pdk_root: &Path, kit: &str) -> PathBuf {
    pdk_root.join(kit).join("libs.tech").join("klayout").join("drc").join(format!("{kit}.lydrc"))
}

/// The Magic tech file and the full KLayout deck of the kit under PDK_ROOT, each refused when it is
/// not there.
pub fn kit_sources() -> Result<Sources> {
    let root = pdk_root()?;
    let klayout = klayout_path(&root, KIT);
    if !klayout.is_file() {
        return Err(Error::Other(format!("{}: no KLayout deck for kit {KIT} under PDK_ROOT", klayout.display())));
    }
    Ok(Sources {
        tech: kit_tech(&root, KIT)?,
        klayout,
    })
}

fn microns_text(value: i64) -> String {
    let sign = if value < 0 { "-" } else { "" };
    format!("{sign}{}.{:03}", value.abs() / 1000, value.abs() % 1000)
}

fn file_name(path: &Path) -> String {
    path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_else(|| path.display().to_string())
}

struct Statement {
    line: usize,
    text: String,
}

struct Section {
    name: String,
    line: usize,
    statements: Vec<Statement>,
}

enum Token {
    Word(String),
    Message(String),
    Unclosed(String),
}

struct Garbled {
    id: String,
    kind: String,
    line: usize,
    reason: String,
}

struct CifOperation {
    name: String,
    values: std::result::Result<Vec<i64>, String>,
    types: Vec<String>,
    line: usize,
}

struct Deck {
    path: PathBuf,
    rules: Vec<Rule>,
    garbled: Vec<Garbled>,
    /// nm per CIF unit of style gdsii
    cif_unit: i64,
    layers: BTreeMap<String, Vec<CifOperation>>,
}

impl Deck {
    fn parse(path: &Path, text: &str) -> Result<Deck> {
        let sections = sections(path, text)?;
        let section = |name: &str| {
            sections
                .iter()
                .find(|section| section.name == name)
                .ok_or_else(|| Error::Other(format!("{}: no {name} section", path.display())))
        };
        let cifoutput = read_cifoutput(path, section("cifoutput")?)?;
        let (rules, garbled) = read_drc(path, section("drc")?, &cifoutput)?;
        Ok(Deck {
            path: path.to_path_buf(),
            rules,
            garbled,
            cif_unit: cifoutput.gdsii_unit,
            layers: cifoutput.layers,
        })
    }

    fn drc_rule(&self, role: &str, reference: &RuleRef, template: &Path) -> Result<Rule> {
        let id = &reference.id;
        let tech = self.path.display();
        if let Some(bad) = self.garbled.iter().find(|bad| &bad.id == id) {
            return Err(Error::input(
                &self.path,
                bad.line,
                None,
                format!("cannot read the {} statement of rule id {id} (role {role}): {}", bad.kind, bad.reason),
            ));
        }

        let matches: Vec<&Rule> = self
            .rules
            .iter()
            .filter(|rule| &rule.id == id)
            .filter(|rule| reference.layer.as_deref().is_none_or(|layer| names_layer(rule, layer)))
            .collect();
        let Some(first) = matches.first() else {
            let wanted = match &reference.layer {
                Some(layer) => format!("rule id {id} with layer {layer}"),
                None => format!("rule id {id}"),
            };
            return Err(Error::input(template, reference.line, None, format!("{wanted} (role {role}) not found in {tech}")));
        };
        if matches.iter().all(|rule| rule.values == first.values) {
            return Ok((*first).clone());
        }

        for (index, later) in matches.iter().enumerate() {
            for earlier in &matches[..index] {
                if earlier.kind == later.kind
                    && earlier.layers1 == later.layers1
                    && earlier.layers2 == later.layers2
                    && earlier.values != later.values
                {
                    return Err(Error::input(
                        &self.path,
                        later.line,
                        None,
                        format!(
                            "two values for the same layers under rule id {id} (role {role}): {} here, {} at line {}",
                            nanometres(&later.values),
                            nanometres(&earlier.values),
                            earlier.line
                        ),
                    ));
                }
            }
        }
        let lines = matches.iter().map(|rule| rule.line.to_string()).collect::<Vec<_>>().join(", ");
        let message = match &reference.layer {
            None => format!(
                "rule id {id} (role {role}) has different values on different layers in {tech} (lines {lines}); give the role a layer"
            ),
            Some(layer) => format!(
                "layer {layer} leaves different values under rule id {id} (role {role}) in {tech} (lines {lines}); give a layer that picks one"
            ),
        };
        Err(Error::input(template, reference.line, None, message))
    }

    fn cif_rule(&self, role: &str, reference: &RuleRef, id: &str, template: &Path) -> Result<Rule> {
        let full = &reference.id;
        let tech = self.path.display();
        let refuse = |message: String| Error::input(template, reference.line, None, message);
        if let Some(layer) = &reference.layer {
            return Err(refuse(format!("rule id {full} (role {role}) is a cif operation and takes no layer (given {layer})")));
        }

        let (path, occurrence) = match id.split_once('#') {
            Some((path, count)) => match count.parse::<usize>() {
                Ok(count) if count >= 1 => (path, Some(count)),
                _ => return Err(refuse(format!("rule id {full} (role {role}) has no occurrence number after #"))),
            },
            None => (id, None),
        };
        let Some((layer, name)) = path.rsplit_once('.').filter(|(layer, name)| !layer.is_empty() && !name.is_empty())
        else {
            return Err(refuse(format!("rule id {full} (role {role}) is not cif:LAYER.OP or cif:LAYER.OP#N")));
        };
        let Some(operations) = self.layers.get(layer) else {
            return Err(refuse(format!("rule id {full} (role {role}) not found in {tech}: style gdsii has no layer {layer}")));
        };
        let found: Vec<&CifOperation> = operations.iter().filter(|operation| operation.name == name).collect();
        let unreadable = |operation: &CifOperation, reason: &str| {
            Error::input(
                &self.path,
                operation.line,
                None,
                format!("cannot read {name} of layer {layer} for rule id {full} (role {role}): {reason}"),
            )
        };

        let chosen = match occurrence {
            Some(count) => *found.get(count - 1).ok_or_else(|| {
                refuse(format!(
                    "rule id {full} (role {role}) not found in {tech}: layer {layer} has {} {name} operation(s)",
                    found.len()
                ))
            })?,
            None => {
                let Some(first) = found.first() else {
                    return Err(refuse(format!("rule id {full} (role {role}) not found in {tech}: layer {layer} has no {name}")));
                };
                if let Some(bad) = found.iter().find(|operation| operation.values.is_err()) {
                    let reason = bad.values.as_ref().err().cloned().unwrap_or_default();
                    return Err(unreadable(bad, &reason));
                }
                if found.iter().any(|operation| operation.values != first.values) {
                    let lines = found.iter().map(|operation| operation.line.to_string()).collect::<Vec<_>>().join(", ");
                    return Err(refuse(format!(
                        "rule id {full} (role {role}): layer {layer} has {name} operations with different values in {tech} (lines {lines}); add #N to the id"
                    )));
                }
                *first
            }
        };

        let values = chosen.values.clone().map_err(|reason| unreadable(chosen, &reason))?;
        if values.is_empty() {
            return Err(unreadable(chosen, "it has no numeric value"));
        }
        // close takes an area, so it scales twice
        let scale = if name == "close" { self.cif_unit * self.cif_unit } else { self.cif_unit };
        let values = values
            .iter()
            .map(|value| value.checked_mul(scale))
            .collect::<Option<Vec<i64>>>()
            .ok_or_else(|| unreadable(chosen, "a value is too large"))?;
        Ok(Rule {
            id: full.clone(),
            kind: RuleKind::Cif(name.to_string()),
            layers1: vec![layer.to_string()],
            layers2: chosen.types.clone(),
            values,
            file: self.path.clone(),
            line: chosen.line,
        })
    }
}

fn names_layer(rule: &Rule, layer: &str) -> bool {
    let bare = layer.strip_prefix('*').unwrap_or(layer);
    rule.layers1
        .iter()
        .chain(&rule.layers2)
        .any(|token| token == layer || token.strip_prefix('*').unwrap_or(token) == bare)
}

fn nanometres(values: &[i64]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(" ")
}

fn whole(text: &str) -> Option<i64> {
    if text.is_empty() || !text.bytes().all(|byte| byte.is_ascii_digit()) {
        return None;
    }
    text.parse().ok()
}

fn sections(path: &Path, text: &str) -> Result<Vec<Section>> {
    let mut sections = Vec::new();
    let mut current: Option<Section> = None;
    let mut pending: Option<Statement> = None;

    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        let (body, continues) = match trimmed.strip_suffix('\\') {
            Some(body) => (body.trim_end(), true),
            None => (trimmed, false),
        };

        // continuation lines
        if let Some(mut statement) = pending.take() {
            statement.text.push(' ');
            statement.text.push_str(body);
            if continues {
                pending = Some(statement);
            } else if let Some(section) = current.as_mut() {
                section.statements.push(statement);
            }
            continue;
        }

        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        match current.as_mut() {
            None => {
                current = Some(Section {
                    name: trimmed.split_whitespace().next().unwrap_or_default().to_string(),
                    line: index + 1,
                    statements: Vec::new(),
                });
            }
            Some(_) if trimmed == "end" => sections.extend(current.take()),
            Some(section) => {
                let statement = Statement {
                    line: index + 1,
                    text: body.to_string(),
                };
                if continues {
                    pending = Some(statement);
                } else {
                    section.statements.push(statement);
                }
            }
        }
    }

    if let Some(statement) = pending {
        return Err(Error::input(path, statement.line, None, "statement continues past the end of the file"));
    }
    if let Some(section) = current {
        return Err(Error::input(path, section.line, None, format!("section {} has no end", section.name)));
    }
    Ok(sections)
}

struct CifOutput {
    /// nm per CIF unit, by style
    units: BTreeMap<String, i64>,
    gdsii_unit: i64,
    /// nm per Magic unit, set by style gdsii
    magic_unit: i64,
    /// operations of every layer of style gdsii, in order
    layers: BTreeMap<String, Vec<CifOperation>>,
}

fn read_cifoutput(path: &Path, section: &Section) -> Result<CifOutput> {
    let mut style: Option<String> = None;
    let mut in_gdsii = false;
    let mut gdsii_line = None;
    let mut units = BTreeMap::new();
    let mut gdsii_units = None;
    let mut current: Option<String> = None;
    let mut layers: BTreeMap<String, Vec<CifOperation>> = BTreeMap::new();

    for statement in &section.statements {
        let words: Vec<&str> = statement.text.split_whitespace().collect();
        let refuse = |message: String| Error::input(path, statement.line, None, message);
        if words[0] == "style" {
            let name = words.get(1).ok_or_else(|| refuse("style without a name".into()))?;
            in_gdsii = *name == "gdsii" && gdsii_line.is_none();
            if in_gdsii {
                gdsii_line = Some(statement.line);
            }
            style = Some(name.to_string());
            current = None;
            continue;
        }
        let Some(style_name) = &style else {
            return Err(refuse(format!("`{}` before the first style of cifoutput", statement.text)));
        };

        // centimicrons unless the line says nanometers
        if words[0] == "scalefactor" {
            let scale = words.get(1).and_then(|word| whole(word)).filter(|scale| *scale > 0);
            let cif_unit = match words[2..] {
                [] => Some(10),
                [reducer] if whole(reducer).is_some() => Some(10),
                ["nanometers"] => Some(1),
                [reducer, "nanometers"] if whole(reducer).is_some() => Some(1),
                _ => None,
            };
            let (Some(scale), Some(cif_unit)) = (scale, cif_unit) else {
                return Err(refuse(format!("cannot read `{}`", statement.text)));
            };
            units.entry(style_name.clone()).or_insert(cif_unit);
            if in_gdsii {
                gdsii_units = Some((cif_unit, scale * cif_unit));
            }
            continue;
        }
        if !in_gdsii {
            continue;
        }

        match words[0] {
            "options" | "gridlimit" | "render" | "stepsize" => {}
            "layer" | "templayer" => {
                let name = words.get(1).ok_or_else(|| refuse(format!("{} without a name", words[0])))?;
                layers.entry(name.to_string()).or_default();
                current = Some(name.to_string());
            }
            name => {
                let layer = current
                    .as_ref()
                    .ok_or_else(|| refuse(format!("operation {name} outside a layer in style gdsii")))?;
                let readable = name.starts_with(|first: char| first.is_ascii_lowercase())
                    && name.chars().all(|letter| letter.is_ascii_lowercase() || letter.is_ascii_digit() || letter == '-');
                if !readable {
                    return Err(refuse(format!("cannot read `{}` in style gdsii", statement.text)));
                }
                // a layer declared twice (NPC is) keeps one list, so #N counts across both
                layers
                    .entry(layer.clone())
                    .or_default()
                    .push(cif_operation(name, &words[1..], statement.line));
            }
        }
    }

    let Some(gdsii_line) = gdsii_line else {
        return Err(Error::input(path, section.line, None, "no style gdsii in the cifoutput section"));
    };
    let (gdsii_unit, magic_unit) =
        gdsii_units.ok_or_else(|| Error::input(path, gdsii_line, None, "style gdsii has no scalefactor"))?;
    Ok(CifOutput {
        units,
        gdsii_unit,
        magic_unit,
        layers,
    })
}

fn cif_operation(name: &str, arguments: &[&str], line: usize) -> CifOperation {
    let mut types = Vec::new();
    let values = match name {
        "grow" | "grow-min" | "grow-grid" | "shrink" | "bridge" | "close" | "squares" | "squares-grid" | "slots" => {
            arguments
                .iter()
                .map(|argument| whole(argument).ok_or_else(|| format!("`{argument}` is not a whole number")))
                .collect()
        }

        // the distance after `*` applies to every type not listed, and it is the one a role wants
        "bloat-or" | "bloat-min" | "bloat-max" => {
            if arguments.len() < 3 || arguments.len().is_multiple_of(2) {
                Err("expected the types to bloat, then pairs of types and distance".to_string())
            } else {
                types.push(arguments[0].to_string());
                let mut all = Vec::new();
                let mut star = None;
                let mut problem = None;
                for pair in arguments[1..].chunks(2) {
                    match whole(pair[1]) {
                        Some(distance) => {
                            if pair[0] == "*" {
                                star = Some(distance);
                            } else {
                                types.push(pair[0].to_string());
                            }
                            all.push(distance);
                        }
                        None => problem = Some(format!("`{}` is not a whole number", pair[1])),
                    }
                }
                match problem {
                    Some(problem) => Err(problem),
                    None => Ok(star.map(|distance| vec![distance]).unwrap_or(all)),
                }
            }
        }

        // and, or, calma, labels and the like carry no distance
        _ => {
            types = arguments.iter().map(|argument| argument.to_string()).collect();
            Ok(Vec::new())
        }
    };
    CifOperation {
        name: name.to_string(),
        values,
        types,
        line,
    }
}

fn tokens(text: &str) -> Vec<Token> {
    let mut tokens = Vec::new();
    let mut characters = text.chars().peekable();
    while let Some(&next) = characters.peek() {
        if next.is_whitespace() {
            characters.next();
        } else if next == '"' {
            characters.next();
            let mut message = String::new();
            let mut closed = false;
            for letter in characters.by_ref() {
                if letter == '"' {
                    closed = true;
                    break;
                }
                message.push(letter);
            }
            tokens.push(if closed { Token::Message(message) } else { Token::Unclosed(message) });
        } else {
            let mut word = String::new();
            while let Some(&letter) = characters.peek() {
                if letter.is_whitespace() || letter == '"' {
                    break;
                }
                word.push(letter);
                characters.next();
            }
            tokens.push(Token::Word(word));
        }
    }
    tokens
}

/// The text inside the last parentheses of a message, which names the rule.
fn rule_id(message: &str) -> Option<String> {
    let close = message.rfind(')')?;
    let open = message[..close].rfind('(')?;
    let id = message[open + 1..close].trim();
    (!id.is_empty()).then(|| id.to_string())
}

fn read_drc(path: &Path, section: &Section, cifoutput: &CifOutput) -> Result<(Vec<Rule>, Vec<Garbled>)> {
    let mut rules = Vec::new();
    let mut garbled = Vec::new();
    let mut scale = 1;
    let mut cif_unit = None;

    for statement in &section.statements {
        let tokens = tokens(&statement.text);
        let kind = match tokens.first() {
            Some(Token::Word(word)) => word.as_str(),
            _ => return Err(Error::input(path, statement.line, None, format!("cannot read `{}` in the drc section", statement.text))),
        };
        if kind == "scalefactor" {
            scale = match &tokens[1..] {
                [Token::Word(word)] => whole(word).filter(|scale| *scale > 0),
                _ => None,
            }
            .ok_or_else(|| Error::input(path, statement.line, None, format!("cannot read `{}`", statement.text)))?;
            continue;
        }
        if kind == "cifstyle" {
            cif_unit = match &tokens[1..] {
                [Token::Word(name)] => cifoutput.units.get(name).copied(),
                _ => None,
            };
            if cif_unit.is_none() {
                return Err(Error::input(path, statement.line, None, format!("`{}` names no cifoutput style with a scalefactor", statement.text)));
            }
            continue;
        }
        if SKIPPED.contains(&kind) {
            continue;
        }
        let taken = ["width", "spacing", "surround", "overhang", "extend", "area", "cifwidth", "cifspacing", "edge4way"];
        if !taken.contains(&kind) {
            return Err(Error::input(path, statement.line, None, format!("unknown drc statement {kind}")));
        }

        let message = tokens.iter().rev().find_map(|token| match token {
            Token::Message(text) | Token::Unclosed(text) => Some(text.as_str()),
            Token::Word(_) => None,
        });
        let Some(id) = message.and_then(rule_id) else {
            continue;
        };
        let units = Units {
            cif: cif_unit,
            magic: cifoutput.magic_unit,
            scale,
        };
        match read_rule(kind, &tokens[1..], &units) {
            Ok((rule_kind, layers1, layers2, values)) => rules.push(Rule {
                id,
                kind: rule_kind,
                layers1,
                layers2,
                values,
                file: path.to_path_buf(),
                line: statement.line,
            }),
            Err(reason) => garbled.push(Garbled {
                id,
                kind: kind.to_string(),
                line: statement.line,
                reason,
            }),
        }
    }
    Ok((rules, garbled))
}

struct Units {
    /// nm per CIF unit of the drc cifstyle, which cifwidth and cifspacing are written in
    cif: Option<i64>,
    magic: i64,
    /// the drc scalefactor: rule distances are in Magic units divided by it
    scale: i64,
}

type RuleParts = (RuleKind, Vec<String>, Vec<String>, Vec<i64>);

fn read_rule(kind: &str, tokens: &[Token], units: &Units) -> std::result::Result<RuleParts, String> {
    let (last, rest) = tokens.split_last().ok_or("no arguments")?;
    match last {
        Token::Message(_) => {}
        Token::Unclosed(_) => return Err("the message has no closing quote".into()),
        Token::Word(_) => return Err("no quoted message at the end".into()),
    }
    let mut words = Vec::new();
    for token in rest {
        match token {
            Token::Word(word) => words.push(word.as_str()),
            _ => return Err("a quoted string before the message".into()),
        }
    }

    let list = |text: &str| -> std::result::Result<Vec<String>, String> {
        let layers: Vec<String> = text.split(',').map(str::to_string).collect();
        if layers.iter().any(|layer| layer.is_empty()) {
            return Err(format!("empty layer in `{text}`"));
        }
        Ok(layers)
    };
    let number = |text: &str| whole(text).ok_or_else(|| format!("`{text}` is not a whole number"));
    let exact = |value: i64, numerator: i64, denominator: i64| match value.checked_mul(numerator) {
        Some(scaled) if scaled % denominator == 0 => Ok(scaled / denominator),
        Some(_) => Err(format!("{value} is not a whole number of nm at scalefactor {}", units.scale)),
        None => Err(format!("{value} is too large")),
    };
    let distance = |text: &str| exact(number(text)?, units.magic, units.scale);
    let cif_distance = |text: &str| match units.cif {
        Some(unit) => exact(number(text)?, unit, 1),
        None => Err("no cifstyle is set before it".to_string()),
    };
    let area = |text: &str| exact(number(text)?, units.magic * units.magic, units.scale * units.scale);
    let adjacency = ["touching_ok", "touching_illegal", "surround_ok"];
    let presence = ["absence_ok", "absence_illegal", "directional"];

    match (kind, words.as_slice()) {
        ("width", [layers, value]) => Ok((RuleKind::Width, list(layers)?, Vec::new(), vec![distance(value)?])),
        ("cifwidth", [layer, value]) => Ok((RuleKind::CifWidth, list(layer)?, Vec::new(), vec![cif_distance(value)?])),
        ("area", [layers, total, width]) => {
            Ok((RuleKind::Area, list(layers)?, Vec::new(), vec![area(total)?, distance(width)?]))
        }
        ("overhang", [first, second, value]) => {
            Ok((RuleKind::Overhang, list(first)?, list(second)?, vec![distance(value)?]))
        }
        ("extend", [first, second, value]) | ("extend", [first, second, value, "exact_width"]) => {
            Ok((RuleKind::Extend, list(first)?, list(second)?, vec![distance(value)?]))
        }
        ("surround", [first, second, value, how]) if presence.contains(how) => {
            Ok((RuleKind::Surround, list(first)?, list(second)?, vec![distance(value)?]))
        }
        ("spacing", [first, second, value, how]) if adjacency.contains(how) => {
            Ok((RuleKind::Spacing, list(first)?, list(second)?, vec![distance(value)?]))
        }
        ("spacing", [first, second, value, "corner_ok", _]) => {
            Ok((RuleKind::Spacing, list(first)?, list(second)?, vec![distance(value)?]))
        }
        ("edge4way", [first, second, value, _, _, _]) | ("edge4way", [first, second, value, _, _, _, _]) => {
            Ok((RuleKind::Edge4way, list(first)?, list(second)?, vec![distance(value)?]))
        }
        ("cifspacing", [first, second, value, "touching_ok" | "touching_illegal"]) => {
            Ok((RuleKind::CifSpacing, list(first)?, list(second)?, vec![cif_distance(value)?]))
        }
        _ => Err(format!(
            "expected `{}`",
            match kind {
                "width" => "width LAYERS DISTANCE \"MESSAGE\"",
                "cifwidth" => "cifwidth LAYER DISTANCE \"MESSAGE\"",
                "area" => "area LAYERS AREA WIDTH \"MESSAGE\"",
                "overhang" => "overhang LAYERS LAYERS DISTANCE \"MESSAGE\"",
                "extend" => "extend LAYERS LAYERS DISTANCE [exact_width] \"MESSAGE\"",
                "surround" => "surround LAYERS LAYERS DISTANCE absence_ok|absence_illegal|directional \"MESSAGE\"",
                "spacing" => "spacing LAYERS LAYERS DISTANCE touching_ok|touching_illegal|surround_ok|corner_ok TYPES \"MESSAGE\"",
                "edge4way" => "edge4way LAYERS LAYERS DISTANCE TYPES TYPES DISTANCE \"MESSAGE\"",
                _ => "cifspacing LAYER LAYER DISTANCE touching_ok|touching_illegal \"MESSAGE\"",
            }
        )),
    }
}

// checks of the KLayout deck that carry a distance, with the number of layer arguments before it
const CHECKS: [(&str, usize); 8] = [
    ("width", 0),
    ("space", 0),
    ("notch", 0),
    ("isolated", 0),
    ("separation", 1),
    ("enclosing", 1),
    ("enclosed", 1),
    ("overlap", 1),
];

const METRICS: [&str; 3] = ["euclidian", "projection", "square"];

/// The rule of a role from the kit's full KLayout deck: every `.output("ID", ...)` statement of the
/// id, with the distance of the one check on its line.
fn klayout_rule(path: &Path, text: &str, role: &str, reference: &RuleRef, template: &Path) -> Result<Rule> {
    let id = &reference.id;
    if let Some(layer) = &reference.layer {
        return Err(Error::input(
            template,
            reference.line,
            None,
            format!("rule id {id} (role {role}) is read from the KLayout deck and takes no layer (given {layer})"),
        ));
    }

    let mut found: Vec<Rule> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = unescape(raw);
        let Some(output) = output_at(&line, id) else {
            continue;
        };
        let (kind, layers1, layers2, value) = read_check(&line[..output]).map_err(|reason| {
            Error::input(path, index + 1, None, format!("cannot read the check of rule id {id} (role {role}): {reason}"))
        })?;
        let rule = Rule {
            id: id.clone(),
            kind,
            layers1,
            layers2,
            values: vec![value],
            file: path.to_path_buf(),
            line: index + 1,
        };
        if let Some(earlier) = found.iter().find(|earlier| earlier.values != rule.values) {
            return Err(Error::input(
                path,
                rule.line,
                None,
                format!(
                    "two values under rule id {id} (role {role}): {} here, {} at line {}",
                    nanometres(&rule.values),
                    nanometres(&earlier.values),
                    earlier.line
                ),
            ));
        }
        found.push(rule);
    }
    found.into_iter().next().ok_or_else(|| {
        Error::input(template, reference.line, None, format!("rule id {id} (role {role}) not found in {}", path.display()))
    })
}

fn unescape(line: &str) -> String {
    line.replace("&lt;", "<").replace("&gt;", ">").replace("&quot;", "\"").replace("&apos;", "'").replace("&amp;", "&")
}

/// Where `.output("ID"` (or with single quotes) starts on a line that is not a comment.
fn output_at(line: &str, id: &str) -> Option<usize> {
    if line.trim_start().starts_with('#') {
        return None;
    }
    [format!(".output(\"{id}\""), format!(".output('{id}'")]
        .iter()
        .filter_map(|needle| line.find(needle.as_str()))
        .min()
}

/// The one distance check of the text before an output: `LAYERS.CHECK([LAYER,] VALUE[, METRIC])`,
/// followed by filters such as `.polygons` that carry no distance.
fn read_check(before: &str) -> std::result::Result<(RuleKind, Vec<String>, Vec<String>, i64), String> {
    let mut calls = Vec::new();
    for (name, layer_count) in CHECKS {
        let needle = format!(".{name}(");
        let mut start = 0;
        while let Some(offset) = before[start..].find(needle.as_str()) {
            let at = start + offset;
            calls.push((at, name, layer_count));
            start = at + needle.len();
        }
    }
    calls.sort();
    let [(at, name, layer_count)] = calls.as_slice() else {
        return Err(match calls.len() {
            0 => "no width, space, separation or enclosing check before the output".to_string(),
            count => format!("{count} checks before the output, where one is expected"),
        });
    };

    let open = at + name.len() + 2;
    let close = closing(before, open).ok_or("the check's parentheses are not closed")?;
    let arguments = split_arguments(&before[open..close]);
    let layers1 = before[..*at].trim();
    if layers1.is_empty() {
        return Err(format!("no layer before .{name}"));
    }

    let (layers, rest) = arguments.split_at((*layer_count).min(arguments.len()));
    if layers.len() != *layer_count || layers.iter().any(|layer| layer.is_empty() || microns(layer).is_some()) {
        return Err(format!(".{name} takes a layer before its distance"));
    }
    let value = match rest {
        [value] => value,
        [value, metric] if METRICS.contains(&metric.as_str()) => value,
        [_, metric] => return Err(format!("unknown metric `{metric}` in .{name}")),
        [] => return Err(format!(".{name} has no distance")),
        _ => return Err(format!(".{name} has more arguments than a distance and a metric")),
    };
    let value = microns(value).ok_or_else(|| format!("`{value}` in .{name} is not a distance in um on the 1 nm grid"))?;
    Ok((RuleKind::Check(name.to_string()), vec![layers1.to_string()], layers.to_vec(), value))
}

/// The index of the `)` that closes a parenthesis opened just before `open`.
fn closing(text: &str, open: usize) -> Option<usize> {
    let mut depth = 1;
    for (offset, letter) in text[open..].char_indices() {
        match letter {
            '(' => depth += 1,
            ')' => {
                depth -= 1;
                if depth == 0 {
                    return Some(open + offset);
                }
            }
            _ => {}
        }
    }
    None
}

/// Top-level arguments of a call, split on commas outside parentheses.
fn split_arguments(text: &str) -> Vec<String> {
    let mut arguments = Vec::new();
    let mut depth = 0;
    let mut current = String::new();
    for letter in text.chars() {
        match letter {
            '(' => depth += 1,
            ')' => depth -= 1,
            ',' if depth == 0 => {
                arguments.push(current.trim().to_string());
                current.clear();
                continue;
            }
            _ => {}
        }
        current.push(letter);
    }
    if !current.trim().is_empty() || !arguments.is_empty() {
        arguments.push(current.trim().to_string());
    }
    arguments
}

/// nm from a distance in um, written `0.43` or `0.43.um`.
fn microns(text: &str) -> Option<i64> {
    let number = text.strip_suffix(".um").unwrap_or(text);
    let (whole_part, fraction) = number.split_once('.').unwrap_or((number, ""));
    if whole_part.is_empty() || fraction.len() > 3 {
        return None;
    }
    let units = whole(whole_part)?;
    let thousandths = if fraction.is_empty() { 0 } else { whole(&format!("{fraction:0<3}"))? };
    units.checked_mul(1000)?.checked_add(thousandths)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::Template;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/rules").join(name)
    }

    fn text(name: &str) -> String {
        std::fs::read_to_string(case(name)).unwrap()
    }

    // roles sit one to a line below a [rules] header
    fn roles(entries: &[(&str, &str, Option<&str>)]) -> BTreeMap<String, RuleRef> {
        entries
            .iter()
            .enumerate()
            .map(|(index, (role, id, layer))| {
                let reference = RuleRef {
                    id: id.to_string(),
                    layer: layer.map(str::to_string),
                    deck: RuleDeck::Magic,
                    line: index + 2,
                };
                (role.to_string(), reference)
            })
            .collect()
    }

    fn sources(tech: &str) -> Sources {
        Sources {
            tech: case(tech),
            klayout: case("excerpt.lydrc"),
        }
    }

    fn load(name: &str, entries: &[(&str, &str, Option<&str>)]) -> Result<RuleTable> {
        RuleTable::load(&sources(name), &roles(entries), Path::new("roles.toml"))
    }

    fn parse(name: &str, tech: &str, entries: &[(&str, &str, Option<&str>)]) -> Result<RuleTable> {
        RuleTable::parse(&sources(name), tech, None, &roles(entries), Path::new("roles.toml"))
    }

    // roles of the KLayout deck, one to a line below a [rules] header
    fn deck_roles(entries: &[(&str, &str)]) -> BTreeMap<String, RuleRef> {
        entries
            .iter()
            .enumerate()
            .map(|(index, (role, id))| {
                let reference = RuleRef {
                    id: id.to_string(),
                    layer: None,
                    deck: RuleDeck::Klayout,
                    line: index + 2,
                };
                (role.to_string(), reference)
            })
            .collect()
    }

    fn from_deck(deck: &str, entries: &[(&str, &str)]) -> Result<RuleTable> {
        RuleTable::parse(&sources("excerpt.tech"), &text("excerpt.tech"), Some(deck), &deck_roles(entries), Path::new("roles.toml"))
    }

    fn refusal(result: Result<RuleTable>) -> String {
        match result {
            Ok(table) => panic!("loaded where it should fail:\n{}", table.print()),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn drc_statements() {
        let table = load(
            "excerpt.tech",
            &[
                ("met1_width", "met1.1", None),
                ("met1_spacing", "met1.2", None),
                ("met1_area", "met1.6", None),
                ("met1_enclosure", "met1.4", None),
                ("poly_diff", "poly.4", None),
                ("butting", "diff/tap.16", Some("mvpsd")),
                ("well_tap", "diff/tap.20 + diff/tap.17,19", None),
                ("li_area", "li.6", Some("allli")),
                ("hvntm_width", "hvntm.1", None),
                ("hvntm_spacing", "hvntm.2", None),
            ],
        )
        .unwrap();
        assert_eq!(table.value("met1_width"), 140);
        assert_eq!(table.value("met1_enclosure"), 30);
        assert_eq!(table.value("poly_diff"), 75);
        assert_eq!(table.value("butting"), 700);
        assert_eq!(table.value("well_tap"), 760);
        assert_eq!(table.value("hvntm_width"), 700);
        assert_eq!(table.roles["hvntm_width"].kind, RuleKind::CifWidth);
        assert_eq!(table.value("hvntm_spacing"), 700);
        assert_eq!(table.roles["met1_area"].values, vec![83000, 140]);
        assert_eq!(table.roles["li_area"].line, 94);

        // continued over three lines, numbered by the first
        let spacing = &table.roles["met1_spacing"];
        assert_eq!(spacing.values, vec![140]);
        assert_eq!(spacing.line, 71);
        assert_eq!(spacing.kind, RuleKind::Spacing);
        assert_eq!(spacing.layers1, vec!["allm1", "m1fill"]);
        assert_eq!(spacing.layers2, vec!["allm1", "*obsm1", "m1fill"]);
    }

    #[test]
    fn layer_filter_picks_statement() {
        let table = load(
            "excerpt.tech",
            &[
                ("endcap", "poly.8", Some("allfetsstd")),
                ("core_endcap", "poly.8", Some("allfetscore")),
                ("gate_spacing", "licon.11", Some("mvndc")),
                ("cell_gate_spacing", "licon.11", Some("scnfet")),
                ("bare_star", "poly.8", Some("poly")),
            ],
        );
        let error = refusal(table);
        assert!(error.starts_with("roles.toml:6: layer poly leaves different values"), "{error}");

        let table = load(
            "excerpt.tech",
            &[
                ("endcap", "poly.8", Some("allfetsstd")),
                ("core_endcap", "poly.8", Some("allfetscore")),
                ("gate_spacing", "licon.11", Some("mvndc")),
                ("cell_gate_spacing", "licon.11", Some("scnfet")),
            ],
        )
        .unwrap();
        assert_eq!(table.value("endcap"), 130);
        assert_eq!(table.value("core_endcap"), 110);
        assert_eq!(table.value("gate_spacing"), 55);
        assert_eq!(table.roles["gate_spacing"].line, 85);
        assert_eq!(table.value("cell_gate_spacing"), 50);

        // the same picks with the two poly.8 statements in the other order
        let swapped = text("excerpt.tech")
            .replace("allfetsstd,allfetsspecial 130", "swap 0")
            .replace("allfetscore 110", "allfetsstd,allfetsspecial 130")
            .replace("swap 0", "allfetscore 110");
        let table = parse(
            "excerpt.tech",
            &swapped,
            &[("endcap", "poly.8", Some("allfetsstd")), ("core_endcap", "poly.8", Some("allfetscore"))],
        )
        .unwrap();
        assert_eq!(table.value("endcap"), 130);
        assert_eq!(table.roles["endcap"].line, 79);
        assert_eq!(table.value("core_endcap"), 110);
    }

    #[test]
    fn different_layers_without_filter_fail() {
        let error = refusal(load("excerpt.tech", &[("met1_width", "met1.1", None), ("gate", "licon.11", None)]));
        assert!(error.starts_with("roles.toml:3: rule id licon.11 (role gate) has different values"), "{error}");
        assert!(error.contains("give the role a layer"), "{error}");
    }

    #[test]
    fn missing_id_names_template_line() {
        let error = refusal(load("excerpt.tech", &[("met1_width", "met1.1", None), ("met1_gap", "met1.99", None)]));
        assert!(error.starts_with("roles.toml:3: rule id met1.99 (role met1_gap) not found in "), "{error}");
        assert!(error.ends_with("excerpt.tech"), "{error}");

        let error = refusal(load("excerpt.tech", &[("endcap", "poly.8", Some("met1"))]));
        assert!(error.starts_with("roles.toml:2: rule id poly.8 with layer met1 (role endcap) not found"), "{error}");

        // an edge rule is taken with its distance
        let table = load("excerpt.tech", &[("butted", "psd.5b", None)]).unwrap();
        assert_eq!(table.roles["butted"].kind, RuleKind::Edge4way);
        assert_eq!(table.value("butted"), 125);
    }

    #[test]
    fn garbled_statement_under_used_id_fails() {
        let table = load("garbled.tech", &[("met1_width", "met1.1", None)]).unwrap();
        assert_eq!(table.value("met1_width"), 140);

        let error = refusal(load("garbled.tech", &[("met1_width", "met1.1", None), ("met1_spacing", "met1.2", None)]));
        assert!(error.contains("garbled.tech:17: cannot read the spacing statement of rule id met1.2"), "{error}");
        assert!(error.contains("`14O` is not a whole number"), "{error}");

        let error = refusal(load("garbled.tech", &[("enclosure", "met1.4", None)]));
        assert!(error.contains("garbled.tech:18: cannot read the surround statement"), "{error}");

        let error = refusal(load("garbled.tech", &[("li_width", "li.1", None)]));
        assert!(error.contains("garbled.tech:19:"), "{error}");
        assert!(error.contains("no closing quote"), "{error}");

        let error = refusal(load("garbled.tech", &[("npc", "cif:NPC.grow", None)]));
        assert!(error.contains("garbled.tech:7: cannot read grow of layer NPC"), "{error}");
        let table = load("garbled.tech", &[("npc_bridge", "cif:NPC.bridge", None)]).unwrap();
        assert_eq!(table.roles["npc_bridge"].values, vec![270, 270]);
    }

    #[test]
    fn two_values_for_same_layers_fail_in_both_orders() {
        let entries = [("met1_spacing", "met1.2", None)];
        let error = refusal(load("conflict.tech", &entries));
        assert!(error.contains("conflict.tech:16: two values for the same layers"), "{error}");
        assert!(error.contains("139 here, 140 at line 14"), "{error}");

        let swapped = text("conflict.tech").replace(" 140 touching", " swap").replace(" 139 touching", " 140 touching").replace(" swap", " 139 touching");
        let error = refusal(parse("conflict.tech", &swapped, &entries));
        assert!(error.contains("conflict.tech:16: two values for the same layers"), "{error}");
        assert!(error.contains("140 here, 139 at line 14"), "{error}");
    }

    #[test]
    fn one_nanometre_change_reads_back() {
        let entries = [("met1_spacing", "met1.2", None), ("implant", "cif:baseNSDM.bloat-or", None)];
        let original = text("excerpt.tech");
        assert_eq!(parse("excerpt.tech", &original, &entries).unwrap().value("met1_spacing"), 140);
        for (changed, expected) in [("139", 139), ("141", 141)] {
            let tech = original.replace("\t140 touching_ok", &format!("\t{changed} touching_ok"));
            assert_eq!(parse("excerpt.tech", &tech, &entries).unwrap().value("met1_spacing"), expected);
        }

        // both bloat-or lines change, so the roles still agree
        let tech = original.replace("* 125", "* 124");
        assert_eq!(parse("excerpt.tech", &tech, &entries).unwrap().value("implant"), 124);
        let tech = original.replacen("* 125", "* 124", 1);
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.contains("add #N to the id"), "{error}");
    }

    #[test]
    fn cif_operations_by_occurrence() {
        let table = load(
            "excerpt.tech",
            &[
                ("implant_enclosure", "cif:baseNSDM.bloat-or", None),
                ("implant_second", "cif:baseNSDM.bloat-or#2", None),
                ("implant_bridge", "cif:extendNSDM.bridge", None),
                ("hvi_enclosure", "cif:thkox_area.grow#2", None),
                ("hvntm_enclosure", "cif:HVNTM.grow#1", None),
                ("npc_enclosure", "cif:NPC.grow#1", None),
                ("npc_resistor", "cif:NPC.grow#3", None),
                ("npc_bridge", "cif:NPC.bridge#2", None),
            ],
        )
        .unwrap();
        assert_eq!(table.roles["implant_enclosure"].values, vec![125]);
        assert_eq!(table.roles["implant_enclosure"].line, 15);
        assert_eq!(table.roles["implant_second"].line, 16);
        assert_eq!(table.roles["implant_bridge"].values, vec![380, 380]);
        assert_eq!(table.value_at("implant_bridge", 1), 380);
        assert_eq!(table.value("hvi_enclosure"), 185);
        assert_eq!(table.value("hvntm_enclosure"), 185);
        assert_eq!(table.value("npc_enclosure"), 100);
        assert_eq!(table.value("npc_resistor"), 95);
        assert_eq!(table.roles["npc_resistor"].line, 47);
        assert_eq!(table.roles["npc_bridge"].line, 41);
        assert_eq!(table.roles["hvntm_enclosure"].kind, RuleKind::Cif("grow".into()));
    }

    #[test]
    fn missing_cif_operation_names_template_line() {
        for (id, expected) in [
            ("cif:NPC.grow#5", "layer NPC has 4 grow operation(s)"),
            ("cif:HVNTM.bloat-or", "layer HVNTM has no bloat-or"),
            ("cif:NWELL.grow", "style gdsii has no layer NWELL"),
            ("cif:hvntm_generate.grow", "style gdsii has no layer hvntm_generate"),
            ("cif:thkox_area.grow", "add #N to the id"),
            ("cif:HVNTM.grow#0", "no occurrence number"),
            ("cif:HVNTM", "is not cif:LAYER.OP"),
            ("cif:HVNTM.calma", "has no numeric value"),
        ] {
            let error = refusal(load("excerpt.tech", &[("cif_role", id, None)]));
            assert!(error.contains(expected), "{id}: {error}");
            if id != "cif:HVNTM.calma" {
                assert!(error.starts_with("roles.toml:2: "), "{id}: {error}");
            }
        }
        let error = refusal(load("excerpt.tech", &[("cif_role", "cif:HVNTM.bloat-all", None)]));
        assert!(error.contains("excerpt.tech:30: "), "{error}");
        let error = refusal(load("excerpt.tech", &[("cif_role", "cif:NPC.grow#1", Some("pc"))]));
        assert!(error.contains("takes no layer"), "{error}");
    }

    #[test]
    fn unreadable_tech_fails() {
        let entries = [("met1_width", "met1.1", None)];
        let original = text("excerpt.tech");

        let tech = original.replace(" angles allm1 45", " frobnicate allm1 45");
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.contains("excerpt.tech:100: unknown drc statement frobnicate"), "{error}");

        let tech = original.replace("\tgrow 475", "\t475 grow");
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.contains("excerpt.tech:22: cannot read `475 grow`"), "{error}");

        let tech = original.replace("\ndrc\n", "\nnotdrc\n");
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.ends_with("excerpt.tech: no drc section"), "{error}");

        let tech = original.replace("style gdsii", "style gds");
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.contains("no style gdsii"), "{error}");

        let tech = original.replace(" scalefactor 10  nanometers\n options", " options");
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.contains("excerpt.tech:8: style gdsii has no scalefactor"), "{error}");

        let tech = original.replace(" cifstyle drc", " cifstyle density");
        let error = refusal(parse("excerpt.tech", &tech, &entries));
        assert!(error.contains("names no cifoutput style"), "{error}");

        let tech = original.trim_end().trim_end_matches("end");
        let error = refusal(parse("excerpt.tech", tech, &entries));
        assert!(error.contains("section drc has no end"), "{error}");

        let error = refusal(parse("excerpt.tech", "", &entries));
        assert!(error.contains("no cifoutput section"), "{error}");

        let error = refusal(load("absent.tech", &entries));
        assert!(error.contains("absent.tech"), "{error}");

        let missing = Sources {
            tech: case("excerpt.tech"),
            klayout: case("absent.lydrc"),
        };
        let error = refusal(RuleTable::load(&missing, &deck_roles(&[("spacing", "hvdifftap.18")]), Path::new("roles.toml")));
        assert!(error.contains("absent.lydrc"), "{error}");
    }

    #[test]
    fn drc_scalefactor_divides_values() {
        let entries = [("met1_width", "met1.1", None), ("met1_area", "met1.6", None)];
        let tech = text("excerpt.tech").replace(" scalefactor 10\n", " scalefactor 20\n");
        let table = parse("excerpt.tech", &tech, &entries).unwrap();
        assert_eq!(table.value("met1_width"), 70);
        assert_eq!(table.roles["met1_area"].values, vec![20750, 70]);

        let error = refusal(parse("excerpt.tech", &tech, &[("poly_diff", "poly.4", None)]));
        assert!(error.contains("75 is not a whole number of nm"), "{error}");
    }

    #[test]
    fn wrong_kit_fails() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let error = kit_tech(root, "nokit").unwrap_err().to_string();
        assert!(error.contains("no Magic tech file for kit nokit"), "{error}");
        assert!(kit_path(root, "nokit").ends_with("nokit/libs.tech/magic/nokit.tech"));
    }

    #[test]
    fn print_lists_roles_in_order() {
        let table = load(
            "excerpt.tech",
            &[
                ("met1_spacing", "met1.2", None),
                ("implant_bridge", "cif:extendNSDM.bridge", None),
                ("met1_area", "met1.6", None),
            ],
        )
        .unwrap();
        let printed = table.print();
        let lines: Vec<&str> = printed.lines().collect();
        assert!(lines[0].starts_with("rules read from ") && lines[0].ends_with("excerpt.tech"), "{printed}");
        assert!(lines[1].starts_with("role "), "{printed}");
        assert!(lines[2].starts_with("implant_bridge  cif:extendNSDM.bridge  0.380 0.380"), "{printed}");
        assert!(lines[3].contains("0.083000um2 0.140"), "{printed}");
        assert!(lines[4].starts_with("met1_spacing "), "{printed}");
        assert!(lines[4].contains("  spacing  "), "{printed}");
        assert!(lines[4].ends_with("  allm1,m1fill / allm1,*obsm1,m1fill  excerpt.tech:71"), "{printed}");
        assert_eq!(lines.len(), 5);
        assert_eq!(printed, table.print());
    }

    #[test]
    fn deck_checks_read_their_distance() {
        let table = from_deck(
            &text("excerpt.lydrc"),
            &[
                ("well_ndiff", "hvdifftap.18"),
                ("ndiff_well", "hvdifftap.24"),
                ("hv_width", "hvdifftap.14"),
                ("hv_space", "hvdifftap.15a"),
                ("np_space", "hvdifftap.15b"),
                ("well_pdiff", "hvdifftap.17"),
                ("marker_enclosure", "hvdifftap.22"),
            ],
        )
        .unwrap();
        assert_eq!(table.value("well_ndiff"), 430);
        assert_eq!(table.value("ndiff_well"), 430);
        assert_eq!(table.value("hv_width"), 290);
        assert_eq!(table.value("hv_space"), 300);
        assert_eq!(table.value("np_space"), 370);
        assert_eq!(table.value("well_pdiff"), 330);
        assert_eq!(table.value("marker_enclosure"), 180);

        let rule = &table.roles["well_ndiff"];
        assert_eq!(rule.kind, RuleKind::Check("separation".into()));
        assert_eq!(rule.layers1, vec!["hvi.and(nwell)"]);
        assert_eq!(rule.layers2, vec!["diff"]);
        assert!(rule.file.ends_with("excerpt.lydrc"));
        assert_eq!(rule.line, 14);
        assert_eq!(table.roles["ndiff_well"].layers1, vec!["hvi.and(diff).not(nwell)"]);

        let printed = table.print();
        assert!(printed.lines().next().unwrap().ends_with("excerpt.lydrc"), "{printed}");
        let row = printed.lines().find(|line| line.starts_with("well_ndiff ")).unwrap();
        let columns: Vec<&str> = row.split("  ").map(str::trim).filter(|column| !column.is_empty()).collect();
        assert_eq!(columns, ["well_ndiff", "hvdifftap.18", "0.430", "separation", "hvi.and(nwell) / diff", "excerpt.lydrc:14"]);
    }

    #[test]
    fn deck_lines_just_past_each_form_fail_with_their_line() {
        let original = text("excerpt.lydrc");
        let statement = "hvi.and(nwell).separation(diff, 0.43, euclidian).output(\"hvdifftap.18\"";
        assert!(original.contains(statement));
        let entries = [("well_ndiff", "hvdifftap.18")];
        for (changed, reason) in [
            ("hvi.and(nwell).separation(0.43, euclidian)", "takes a layer before its distance"),
            ("hvi.and(nwell).separation(diff, euclidian)", "is not a distance in um"),
            ("hvi.and(nwell).separation(diff, 0.43, euclidean)", "unknown metric `euclidean`"),
            ("hvi.and(nwell).separation(diff, 0.43, euclidian, 1)", "more arguments than a distance and a metric"),
            ("hvi.and(nwell).separation(diff)", "has no distance"),
            ("hvi.and(nwell).separation(diff, 0.4305, euclidian)", "not a distance in um on the 1 nm grid"),
            ("hvi.and(nwell).separation(diff, 0.43.nm, euclidian)", "not a distance in um"),
            ("hvi.and(nwell).separation(diff, -0.43, euclidian)", "not a distance in um"),
            ("hvi.and(nwell).separation(diff, 0.43, euclidian).width(0.1)", "2 checks before the output"),
            ("hvi.and(nwell).edges.not(diff.edges)", "no width, space, separation or enclosing check"),
            ("hvi.and(nwell).separation(diff, 0.43, euclidian", "not closed"),
            (".separation(diff, 0.43, euclidian)", "no layer before .separation"),
        ] {
            let deck = original.replace("hvi.and(nwell).separation(diff, 0.43, euclidian)", changed);
            let error = refusal(from_deck(&deck, &entries));
            assert!(error.contains("excerpt.lydrc:14: cannot read the check of rule id hvdifftap.18"), "{changed}: {error}");
            assert!(error.contains(reason), "{changed}: {error}");
        }

        // the written forms on either side of them still read
        for (changed, value) in [
            ("hvi.and(nwell).separation(diff, 0.43)", 430),
            ("hvi.and(nwell).separation(diff, 0.43.um, projection)", 430),
            ("hvi.and(nwell).separation(diff, 0.429, euclidian)", 429),
            ("hvi.and(nwell).separation(diff, 0.431, euclidian)", 431),
            ("hvi.and(nwell).separation(diff.and(hvi), 1, euclidian)", 1000),
        ] {
            let deck = original.replace("hvi.and(nwell).separation(diff, 0.43, euclidian)", changed);
            assert_eq!(from_deck(&deck, &entries).unwrap().value("well_ndiff"), value, "{changed}");
        }
    }

    #[test]
    fn deck_ids_missing_or_doubled_fail() {
        let original = text("excerpt.lydrc");
        let error = refusal(from_deck(&original, &[("well_ndiff", "hvdifftap.18"), ("gone", "hvdifftap.99")]));
        assert!(error.starts_with("roles.toml:3: rule id hvdifftap.99 (role gone) not found in "), "{error}");
        assert!(error.ends_with("excerpt.lydrc"), "{error}");

        // a comment that names the id is not a statement
        let error = refusal(from_deck(&original, &[("commented", "hvdifftap.30")]));
        assert!(error.contains("rule id hvdifftap.30 (role commented) not found"), "{error}");

        // a second statement under one id with another value, in both orders
        let doubled = format!("{original}\nhvi.and(nwell).separation(diff, 0.44, euclidian).output(\"hvdifftap.18\", \"again\")\n");
        let last = doubled.lines().count();
        let error = refusal(from_deck(&doubled, &[("well_ndiff", "hvdifftap.18")]));
        assert!(error.contains(&format!("excerpt.lydrc:{last}: two values under rule id hvdifftap.18")), "{error}");
        assert!(error.contains("440 here, 430 at line 14"), "{error}");
        let swapped = doubled.replacen("0.43, euclidian", "0.45, euclidian", 1).replace("0.44, euclidian", "0.43, euclidian").replace("0.45, euclidian", "0.44, euclidian");
        let error = refusal(from_deck(&swapped, &[("well_ndiff", "hvdifftap.18")]));
        assert!(error.contains("430 here, 440 at line 14"), "{error}");

        // the same value again is one rule
        let repeated = format!("{original}\nhvi.and(nwell).separation(diff, 0.43.um).output('hvdifftap.18', \"again\")\n");
        assert_eq!(from_deck(&repeated, &[("well_ndiff", "hvdifftap.18")]).unwrap().value("well_ndiff"), 430);

        let mut roles = deck_roles(&[("well_ndiff", "hvdifftap.18")]);
        roles.get_mut("well_ndiff").unwrap().layer = Some("diff".into());
        let error = refusal(RuleTable::parse(&sources("excerpt.tech"), &text("excerpt.tech"), Some(&original), &roles, Path::new("roles.toml")));
        assert!(error.contains("roles.toml:2: rule id hvdifftap.18 (role well_ndiff) is read from the KLayout deck and takes no layer"), "{error}");
    }

    #[test]
    fn n_row_just_past_the_well_spacing_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("templates/hv.toml");
        let hv = std::fs::read_to_string(&path).unwrap();
        let line = hv.lines().position(|line| line.starts_with("n_top =")).unwrap() + 1;
        let table = RuleTable::for_template(&Template::load(&path).unwrap()).unwrap();

        // the n-well starts at 2.000 - 0.330 um and the rule asks 0.430 um below it
        let at = |n_top: &str| Template::parse(&path, &hv.replace("n_top = 1.24", &format!("n_top = {n_top}"))).unwrap();
        assert!(table.check_rows(&at("1.24")).is_ok());
        assert!(table.check_rows(&at("1.235")).is_ok());
        let error = table.check_rows(&at("1.245")).unwrap_err().to_string();
        assert!(error.contains(&format!("hv.toml:{line}: rows.n_top leaves 0.425 um to the n-well")), "{error}");
        assert!(error.contains("under the 0.430 um of hvdifftap.18 (sky130A.lydrc:"), "{error}");

        let moved = Template::parse(&path, &hv.replace("p_bottom = 2.0", "p_bottom = 1.995")).unwrap();
        assert!(table.check_rows(&moved).is_err());

        let mut bare = table.clone();
        bare.roles.remove("nwell_ndiff_spacing");
        let error = bare.check_rows(&at("1.24")).unwrap_err().to_string();
        assert!(error.contains("needs the rule role nwell_ndiff_spacing"), "{error}");
    }

    // fails, never skips, when PDK_ROOT is unset
    #[test]
    fn rules_of_kit_for_hv() {
        let template = Template::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("templates/hv.toml")).unwrap();
        let table = RuleTable::for_template(&template).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(table.roles.len(), template.rules.len());
        assert_eq!(table.value("nwell_ndiff_spacing"), 430);
        assert_eq!(table.roles["nwell_ndiff_spacing"].id, "hvdifftap.18");
        assert!(table.roles["nwell_ndiff_spacing"].file.ends_with("sky130A.lydrc"));

        for (role, value) in [
            ("met1_spacing", 140),
            ("li_spacing", 170),
            ("nwell_pdiff_enclosure", 330),
            ("licon_gate_spacing", 55),
            ("poly_endcap", 130),
            ("implant_enclosure", 125),
            ("hvntm_enclosure", 185),
            ("hvi_enclosure", 185),
            ("npc_enclosure", 100),
        ] {
            assert_eq!(table.value(role), value, "{role}");
        }
        assert_eq!(table.roles["implant_bridge"].values, vec![380, 380]);
        assert_eq!(table.roles["licon_gate_spacing"].layers1, vec!["mvndc", "mvpdc"]);
        assert_eq!(table.roles["met1_spacing"].id, "met1.2");
        assert_eq!(table.roles["nwell_pdiff_enclosure"].id, "diff/tap.17");
    }
}
