use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::geom::{CellLayout, Layer, Rect, Shape};

/// Wiring capacitance of one routing layer, from a technology LEF: area (aF per um^2) and edge
/// (aF per um) terms, and the layer's width in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LayerCap {
    pub area: f64,
    pub edge: f64,
    pub width: i64,
}

impl LayerCap {
    /// aF for a wire of this layer's width and the given length in nm.
    pub fn wire(&self, length: i64) -> f64 {
        self.rect(self.width, length)
    }

    /// aF for a rectangle of the given sides in nm.
    pub fn rect(&self, width: i64, height: i64) -> f64 {
        let (w, h) = (width as f64 / 1000.0, height as f64 / 1000.0);
        self.area * w * h + self.edge * 2.0 * (w + h)
    }
}

/// Expands $PDK_ROOT in a path from a template.
pub fn expand(path: &str) -> Result<PathBuf> {
    if let Some(rest) = path.strip_prefix("$PDK_ROOT") {
        let root = std::env::var("PDK_ROOT").map_err(|_| Error::Other(format!("PDK_ROOT is not set, so {path} cannot be read")))?;
        return Ok(PathBuf::from(format!("{root}{rest}")));
    }
    Ok(PathBuf::from(path))
}

/// Reads CAPACITANCE CPERSQDIST, EDGECAPACITANCE and WIDTH of the named layers. Values in the LEF
/// are pF per um^2 and pF per um.
pub fn read(path: &Path, layers: &[&str]) -> Result<BTreeMap<String, LayerCap>> {
    let text = crate::error::read_text(path)?;
    parse(path, &text, layers)
}

pub fn parse(path: &Path, text: &str, layers: &[&str]) -> Result<BTreeMap<String, LayerCap>> {
    let mut found: BTreeMap<String, (Option<f64>, Option<f64>, Option<i64>, usize)> = BTreeMap::new();
    let mut current: Option<String> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            // a layer's own block; "LAYER li1 ;" inside a VIA is a reference
            ["LAYER", name] if layers.contains(name) && !found.contains_key(*name) => {
                current = Some(name.to_string());
                found.insert(name.to_string(), (None, None, None, index + 1));
            }
            ["END", name] if current.as_deref() == Some(*name) => current = None,
            _ => {}
        }
        let Some(layer) = &current else { continue };
        let number = |word: &str| -> Result<f64> {
            word.parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value >= 0.0)
                .ok_or_else(|| Error::input(path, index + 1, None, format!("{layer}: '{word}' is not a capacitance or width")))
        };
        let entry = found.get_mut(layer).expect("entered above");
        match words.as_slice() {
            ["CAPACITANCE", "CPERSQDIST", value, ";"] => entry.0 = Some(number(value)? * 1e6),
            ["EDGECAPACITANCE", value, ";"] => entry.1 = Some(number(value)? * 1e6),
            ["WIDTH", value, ";"] if entry.2.is_none() => entry.2 = Some((number(value)? * 1000.0).round() as i64),
            ["CAPACITANCE", ..] | ["EDGECAPACITANCE", ..] => {
                return Err(Error::input(path, index + 1, None, format!("{layer}: cannot read '{line}'")));
            }
            _ => {}
        }
    }
    let mut result = BTreeMap::new();
    for layer in layers {
        let Some((area, edge, width, line)) = found.get(*layer).copied() else {
            return Err(Error::Other(format!("{}: no LAYER {layer}", path.display())));
        };
        match (area, edge, width) {
            (Some(area), Some(edge), Some(width)) => {
                result.insert(layer.to_string(), LayerCap { area, edge, width });
            }
            _ => {
                return Err(Error::input(path, line, None, format!("LAYER {layer} lacks CAPACITANCE CPERSQDIST, EDGECAPACITANCE or WIDTH")));
            }
        }
    }
    Ok(result)
}

/// Conductor levels of the wiring estimate, from the substrate up. Poly and diffusion share
/// Magic's active plane, so neither shields the other.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    Well,
    Diff,
    Poly,
    Li1,
    Met1,
}

impl Level {
    pub fn name(self) -> &'static str {
        match self {
            Level::Well => "well",
            Level::Diff => "diffusion",
            Level::Poly => "poly",
            Level::Li1 => "li1",
            Level::Met1 => "met1",
        }
    }

    fn plane(self) -> u8 {
        match self {
            Level::Well => 0,
            Level::Diff | Level::Poly => 1,
            Level::Li1 => 2,
            Level::Met1 => 3,
        }
    }

    /// Types and plane that name the level where it carries its own terms or owns the edge.
    fn owner(self) -> &'static str {
        match self {
            Level::Poly => "*poly active",
            Level::Li1 => "allli locali",
            Level::Met1 => "allm1 metal1",
            Level::Well => "nwell,pwell well",
            Level::Diff => "allactivenonfet active",
        }
    }

    /// Types and plane that name the level as the other side of an overlap. Gates count as poly
    /// for the layers above them.
    fn other(self) -> &'static str {
        match self {
            Level::Poly => "allpolynonres active",
            level => level.owner(),
        }
    }
}

const WIRES: [Level; 3] = [Level::Poly, Level::Li1, Level::Met1];

/// Overlaps the estimate needs, as (upper, lower).
const OVERLAPS: [(Level, Level); 8] = [
    (Level::Poly, Level::Well),
    (Level::Li1, Level::Well),
    (Level::Li1, Level::Diff),
    (Level::Li1, Level::Poly),
    (Level::Met1, Level::Well),
    (Level::Met1, Level::Diff),
    (Level::Met1, Level::Poly),
    (Level::Met1, Level::Li1),
];

/// Fringe of an edge onto a layer above it, as (edge, upper).
const UPWARD: [(Level, Level); 3] = [(Level::Poly, Level::Li1), (Level::Poly, Level::Met1), (Level::Li1, Level::Met1)];

/// Own terms of a wiring layer: area (aF/um^2) and perimeter (aF/um) capacitance to the substrate,
/// and sidewall coupling to the next shape on the layer, `sidewall * length / (separation + offset)`
/// in aF with lengths in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Wire {
    pub area: f64,
    pub perimeter: f64,
    pub sidewall: f64,
    pub offset: f64,
}

/// The parasitic capacitance rules of Magic's extract style.
#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    /// Reach of sidewall coupling and of an edge's fringe, um.
    pub halo: f64,
    pub wires: BTreeMap<Level, Wire>,
    /// Area coupling of an upper level to a lower one, aF/um^2, keyed (upper, lower).
    pub overlap: BTreeMap<(Level, Level), f64>,
    /// Fringe coupling of an edge to another level beside it, aF/um, keyed (edge, other).
    pub side_overlap: BTreeMap<(Level, Level), f64>,
}

impl Model {
    pub fn read(path: &Path) -> Result<Model> {
        let text = crate::error::read_text(path)?;
        Model::parse(path, &text)
    }

    /// Reads the first variant of the extract section's ngspice style.
    pub fn parse(path: &Path, text: &str) -> Result<Model> {
        let style = extract_style(path, text)?;
        let find = |keyword: &str, subject: &str| -> Result<&Statement> {
            let wanted: Vec<&str> = subject.split_whitespace().collect();
            style
                .statements
                .iter()
                .find(|statement| statement.words[0] == keyword && statement.words[1..] == wanted[..])
                .ok_or_else(|| Error::input(path, style.line, None, format!("style {} has no '{keyword} {subject}'", style.name)))
        };

        let halo = find("sidehalo", "")?.value;
        let mut wires = BTreeMap::new();
        for level in WIRES {
            let sidewall = find("defaultsidewall", level.owner())?;
            wires.insert(
                level,
                Wire {
                    area: find("defaultareacap", level.owner())?.value,
                    perimeter: find("defaultperimeter", level.owner())?.value,
                    sidewall: sidewall.value,
                    offset: sidewall.offset,
                },
            );
        }
        let mut overlap = BTreeMap::new();
        let mut side_overlap = BTreeMap::new();
        for (upper, lower) in OVERLAPS {
            let subject = format!("{} {}", upper.owner(), lower.other());
            overlap.insert((upper, lower), find("defaultoverlap", &subject)?.value);
            side_overlap.insert((upper, lower), find("defaultsideoverlap", &subject)?.value);
        }
        for (edge, upper) in UPWARD {
            let subject = format!("{} {}", edge.owner(), upper.other());
            side_overlap.insert((edge, upper), find("defaultsideoverlap", &subject)?.value);
        }
        Ok(Model {
            halo,
            wires,
            overlap,
            side_overlap,
        })
    }
}

struct Statement {
    words: Vec<String>,
    value: f64,
    offset: f64,
}

struct Style {
    name: String,
    line: usize,
    statements: Vec<Statement>,
}

const CAPACITANCE_KEYWORDS: [&str; 6] =
    ["sidehalo", "defaultareacap", "defaultperimeter", "defaultsidewall", "defaultoverlap", "defaultsideoverlap"];

/// Statements of the chosen style and variant that carry capacitance, each checked for its shape
/// and number.
fn extract_style(path: &Path, text: &str) -> Result<Style> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    let mut pending: Option<(usize, String)> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap_or("");
        let (start, mut joined) = pending.take().unwrap_or((index + 1, String::new()));
        joined.push(' ');
        match line.trim_end().strip_suffix('\\') {
            Some(head) => {
                joined.push_str(head);
                pending = Some((start, joined));
            }
            None => {
                joined.push_str(line);
                lines.push((start, joined));
            }
        }
    }

    let mut in_extract = false;
    let mut style: Option<Style> = None;
    let mut variant = String::new();
    let mut reading = true;
    for (line, joined) in &lines {
        let words: Vec<&str> = joined.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if !in_extract {
            in_extract = words == ["extract"];
            continue;
        }
        match (first, style.is_some()) {
            (&"end", _) => break,
            (&"style", true) => break,
            (&"style", false) if words.get(1) == Some(&"ngspice") => {
                variant = match words.as_slice() {
                    [_, _] => String::new(),
                    [_, _, "variants", list] => list.split(',').next().unwrap_or("").to_string(),
                    _ => return Err(Error::input(path, *line, None, format!("cannot read '{}'", words.join(" ")))),
                };
                style = Some(Style {
                    name: words[1].to_string(),
                    line: *line,
                    statements: Vec::new(),
                });
            }
            _ => {}
        }
        let Some(style) = style.as_mut() else { continue };
        if *first == "variants" {
            reading = words[1..].join("").split(',').any(|name| name == "*" || name == variant);
            continue;
        }
        if !reading {
            continue;
        }

        // the value comes last, or next to last where a sidewall offset follows it
        let numbers = match (words[0], words.len()) {
            ("sidehalo", 2) => 1,
            ("defaultareacap" | "defaultperimeter", 4..=6) => 1,
            ("defaultsidewall", 4) => 1,
            ("defaultsidewall", 5) => 2,
            ("defaultoverlap" | "defaultsideoverlap", 6) => 1,
            (keyword, _) if CAPACITANCE_KEYWORDS.contains(&keyword) => {
                return Err(Error::input(path, *line, None, format!("cannot read '{}'", words.join(" "))));
            }
            _ => continue,
        };
        let at = if numbers == 2 { words.len() - 2 } else { words.len() - 1 };
        let number = |word: &str| -> Result<f64> {
            word.parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value >= 0.0)
                .ok_or_else(|| {
                    let message = format!("'{word}' is not a capacitance or distance in '{}'", words.join(" "));
                    Error::input(path, *line, None, message)
                })
        };
        let value = number(words[at])?;
        let offset = if numbers == 2 { number(words[at + 1])? } else { 0.0 };
        style.statements.push(Statement {
            words: words[..at].iter().map(|word| word.to_string()).collect(),
            value,
            offset,
        });
    }
    match (in_extract, style) {
        (false, _) => Err(Error::Other(format!("{}: no extract section", path.display()))),
        (true, None) => Err(Error::Other(format!("{}: the extract section has no ngspice style", path.display()))),
        (true, Some(style)) => Ok(style),
    }
}

/// Magic spreads an edge's fringe over the area beside it: the share within d um of the edge is
/// (2/pi) atan(0.02 C d), with C the area or overlap capacitance in aF/um^2 of the pair. The 0.02
/// is Magic's own and not in the tech file. With it this estimate gave Magic 8.3.629's figures
/// for two li1 wires at four separations, three wires, li1 beside poly and li1 over a well edge.
fn fringe_share(capacitance: f64, distance: f64) -> f64 {
    std::f64::consts::FRAC_2_PI * (0.02 * capacitance * distance).atan()
}

/// What a cell of the grid holds on the active plane.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Active {
    Poly(usize),
    Gate(usize),
    Diff(usize),
}

/// The layout cut on the grid that every shape edge makes, so that each cell holds at most one
/// thing per plane.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    well: Vec<Option<usize>>,
    active: Vec<Option<Active>>,
    li1: Vec<Option<usize>>,
    met1: Vec<Option<usize>>,
}

impl Grid {
    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    fn index(&self, column: usize, row: usize) -> usize {
        row * self.columns() + column
    }

    /// The wiring level and net at a cell, if that level has its own terms there.
    fn wire(&self, level: Level, cell: usize) -> Option<usize> {
        match level {
            Level::Poly => match self.active[cell] {
                Some(Active::Poly(net)) => Some(net),
                _ => None,
            },
            Level::Li1 => self.li1[cell],
            Level::Met1 => self.met1[cell],
            Level::Well | Level::Diff => None,
        }
    }

    /// True where the cell's plane at `level` holds nothing.
    fn clear(&self, level: Level, cell: usize) -> bool {
        match level.plane() {
            0 => self.well[cell].is_none(),
            1 => self.active[cell].is_none(),
            2 => self.li1[cell].is_none(),
            _ => self.met1[cell].is_none(),
        }
    }

    /// The nearest conductor under `level` at a cell, or None for the bare substrate.
    fn below(&self, level: Level, cell: usize) -> Option<(Level, usize)> {
        let plane = level.plane();
        if plane > 2 {
            if let Some(net) = self.li1[cell] {
                return Some((Level::Li1, net));
            }
        }
        if plane > 1 {
            match self.active[cell] {
                Some(Active::Poly(net) | Active::Gate(net)) => return Some((Level::Poly, net)),
                Some(Active::Diff(net)) => return Some((Level::Diff, net)),
                None => {}
            }
        }
        self.well[cell].map(|net| (Level::Well, net))
    }

    /// The nearest conductor over `level` at a cell.
    fn above(&self, level: Level, cell: usize) -> Option<(Level, usize)> {
        let plane = level.plane();
        if plane < 2 {
            if let Some(net) = self.li1[cell] {
                return Some((Level::Li1, net));
            }
        }
        if plane < 3 {
            if let Some(net) = self.met1[cell] {
                return Some((Level::Met1, net));
            }
        }
        None
    }
}

struct Nets {
    names: Vec<String>,
    ids: BTreeMap<String, usize>,
}

impl Nets {
    fn id(&mut self, name: &str) -> usize {
        if let Some(id) = self.ids.get(name) {
            return *id;
        }
        self.names.push(name.to_string());
        self.ids.insert(name.to_string(), self.names.len() - 1);
        self.names.len() - 1
    }
}

fn grid(layout: &CellLayout, nets: &mut Nets) -> Grid {
    let wanted = [Layer::Nwell, Layer::Diff, Layer::Tap, Layer::Poly, Layer::Li1, Layer::Met1];
    let shapes: Vec<&Shape> = layout.sorted_shapes().into_iter().filter(|shape| wanted.contains(&shape.layer)).collect();
    let mut xs: Vec<i64> = shapes.iter().flat_map(|shape| [shape.rect.x0, shape.rect.x1]).collect();
    let mut ys: Vec<i64> = shapes.iter().flat_map(|shape| [shape.rect.y0, shape.rect.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        xs = vec![0, 1];
        ys = vec![0, 1];
    }
    let cells = (xs.len() - 1) * (ys.len() - 1);
    let mut grid = Grid {
        xs,
        ys,
        well: vec![None; cells],
        active: vec![None; cells],
        li1: vec![None; cells],
        met1: vec![None; cells],
    };

    // the well takes the net of the pin labelled on it
    let well_net = layout
        .pins
        .iter()
        .find(|pin| pin.label.as_ref().is_some_and(|label| label.layer == Some(Layer::Nwell)))
        .map(|pin| pin.name.clone());
    let well_net = nets.id(well_net.as_deref().unwrap_or("nwell"));

    let span = |grid: &Grid, rect: &Rect| {
        let i0 = grid.xs.binary_search(&rect.x0).unwrap();
        let i1 = grid.xs.binary_search(&rect.x1).unwrap();
        let j0 = grid.ys.binary_search(&rect.y0).unwrap();
        let j1 = grid.ys.binary_search(&rect.y1).unwrap();
        (i0..i1, j0..j1)
    };
    let mut diffusion: Vec<Option<Option<usize>>> = vec![None; cells];
    let mut poly: Vec<Option<usize>> = vec![None; cells];
    for shape in &shapes {
        // unnamed metal is still metal, so it gets a name of its own
        let net = match (&shape.net, shape.layer) {
            (Some(name), _) => Some(nets.id(name)),
            (None, Layer::Poly | Layer::Li1 | Layer::Met1) => {
                Some(nets.id(&format!("{}_{}_{}", shape.layer, shape.rect.x0, shape.rect.y0)))
            }
            (None, _) => None,
        };
        let (columns, rows) = span(&grid, &shape.rect);
        for row in rows {
            for column in columns.clone() {
                let cell = grid.index(column, row);
                match shape.layer {
                    Layer::Nwell => grid.well[cell] = Some(well_net),
                    Layer::Diff | Layer::Tap if diffusion[cell].flatten().is_none() => diffusion[cell] = Some(net),
                    Layer::Poly => poly[cell] = poly[cell].or(net),
                    Layer::Li1 => grid.li1[cell] = grid.li1[cell].or(net),
                    Layer::Met1 => grid.met1[cell] = grid.met1[cell].or(net),
                    _ => {}
                }
            }
        }
    }

    // diffusion drawn without a net belongs to the contact it touches, or else stands alone
    let mut owner: Vec<Option<usize>> = vec![None; cells];
    let mut seen = vec![false; cells];
    for start in 0..cells {
        if seen[start] || diffusion[start].is_none() || poly[start].is_some() {
            continue;
        }
        let mut members = vec![start];
        seen[start] = true;
        let mut next = 0;
        while next < members.len() {
            let cell = members[next];
            next += 1;
            let (column, row) = (cell % grid.columns(), cell / grid.columns());
            let mut beside = Vec::new();
            if column > 0 {
                beside.push(cell - 1);
            }
            if column + 1 < grid.columns() {
                beside.push(cell + 1);
            }
            if row > 0 {
                beside.push(cell - grid.columns());
            }
            if row + 1 < grid.rows() {
                beside.push(cell + grid.columns());
            }
            for other in beside {
                if !seen[other] && diffusion[other].is_some() && poly[other].is_none() {
                    seen[other] = true;
                    members.push(other);
                }
            }
        }
        let named = members.iter().filter_map(|cell| diffusion[*cell].flatten()).min_by_key(|net| nets.names[*net].clone());
        let net = named.unwrap_or_else(|| {
            let column = start % grid.columns();
            let row = start / grid.columns();
            nets.id(&format!("diff_{}_{}", grid.xs[column], grid.ys[row]))
        });
        for cell in members {
            owner[cell] = Some(net);
        }
    }
    for cell in 0..cells {
        grid.active[cell] = match (poly[cell], diffusion[cell]) {
            (Some(net), Some(_)) => Some(Active::Gate(net)),
            (Some(net), None) => Some(Active::Poly(net)),
            (None, Some(_)) => owner[cell].map(Active::Diff),
            (None, None) => None,
        };
    }
    grid
}

/// Wiring capacitance between pairs of nets in aF, by Magic's rules: area and fringe to the
/// substrate (or to the well under it), overlap and fringe coupling to the layers above and
/// below, and sidewall coupling to the next shape on the same layer. Each key is an ordered pair
/// of names, and coupling to the substrate is keyed with the substrate's net.
pub fn couplings(layout: &CellLayout, model: &Model) -> BTreeMap<(String, String), f64> {
    tally(layout, model).0
}

/// Each net's estimated wiring capacitance in aF, split by the level of its own shape that each
/// part of it touches: gate poly counts as poly, and a diffusion contact's region as diffusion.
pub fn estimate_by_level(layout: &CellLayout, model: &Model) -> BTreeMap<String, BTreeMap<Level, f64>> {
    tally(layout, model).1
}

type Tally = (BTreeMap<(String, String), f64>, BTreeMap<String, BTreeMap<Level, f64>>);

fn tally(layout: &CellLayout, model: &Model) -> Tally {
    let mut nets = Nets {
        names: Vec::new(),
        ids: BTreeMap::new(),
    };
    let substrate = layout
        .pins
        .iter()
        .find(|pin| pin.label.as_ref().is_some_and(|label| label.layer.is_none()))
        .map(|pin| pin.name.clone());
    let substrate = nets.id(substrate.as_deref().unwrap_or("substrate"));
    let grid = grid(layout, &mut nets);
    let (columns, rows) = (grid.columns(), grid.rows());
    let um = |value: i64| value as f64 / 1000.0;

    let mut pairs: BTreeMap<(usize, usize), f64> = BTreeMap::new();
    let mut levels: BTreeMap<(usize, Level), f64> = BTreeMap::new();
    let mut add = |a: usize, a_level: Level, b: usize, b_level: Level, value: f64| {
        if a != b && value != 0.0 {
            *pairs.entry((a.min(b), a.max(b))).or_default() += value;
            *levels.entry((a, a_level)).or_default() += value;
            *levels.entry((b, b_level)).or_default() += value;
        }
    };

    for level in WIRES {
        let wire = model.wires[&level];
        for row in 0..rows {
            for column in 0..columns {
                let cell = grid.index(column, row);
                let Some(net) = grid.wire(level, cell) else { continue };
                let (width, height) = (um(grid.xs[column + 1] - grid.xs[column]), um(grid.ys[row + 1] - grid.ys[row]));

                // area, to the nearest conductor below or to the substrate
                match grid.below(level, cell) {
                    Some((other, other_net)) => add(net, level, other_net, other, model.overlap[&(level, other)] * width * height),
                    None => add(net, level, substrate, Level::Well, wire.area * width * height),
                }

                // each edge facing space, with its fringe spread over the cells beside it
                let steps: [(isize, isize, f64); 4] = [(-1, 0, height), (1, 0, height), (0, -1, width), (0, 1, width)];
                for (dx, dy, length) in steps {
                    let next = |step: usize| {
                        let x = column as isize + dx * step as isize;
                        let y = row as isize + dy * step as isize;
                        (x >= 0 && y >= 0 && x < columns as isize && y < rows as isize).then_some((x as usize, y as usize))
                    };
                    if next(1).is_some_and(|(x, y)| !grid.clear(level, grid.index(x, y))) {
                        continue;
                    }
                    let mut fringe_left = 1.0;
                    let mut step = 1;
                    while let Some((x, y)) = next(step) {
                        let beside = grid.index(x, y);
                        let (near, far) = match (dx, dy) {
                            (1, _) => (grid.xs[x] - grid.xs[column + 1], grid.xs[x + 1] - grid.xs[column + 1]),
                            (-1, _) => (grid.xs[column] - grid.xs[x + 1], grid.xs[column] - grid.xs[x]),
                            (_, 1) => (grid.ys[y] - grid.ys[row + 1], grid.ys[y + 1] - grid.ys[row + 1]),
                            _ => (grid.ys[row] - grid.ys[y + 1], grid.ys[row] - grid.ys[y]),
                        };
                        let (near, far) = (um(near), um(far).min(model.halo));
                        if near >= model.halo {
                            break;
                        }
                        if !grid.clear(level, beside) {
                            // the next shape on the plane shields what lies past it
                            fringe_left -= 1.0 - fringe_share(wire.area, near);
                            if let Some(other_net) = grid.wire(level, beside) {
                                // half from each of the two facing edges
                                add(net, level, other_net, level, 0.5 * wire.sidewall * length / (near + wire.offset));
                            }
                            break;
                        }
                        if let Some((other, other_net)) = grid.below(level, beside) {
                            let reach = model.overlap[&(level, other)];
                            let share = fringe_share(reach, far) - fringe_share(reach, near);
                            add(net, level, other_net, other, model.side_overlap[&(level, other)] * length * share);
                            fringe_left -= fringe_share(wire.area, far) - fringe_share(wire.area, near);
                        }
                        if let Some((other, other_net)) = grid.above(level, beside) {
                            let reach = model.overlap[&(other, level)];
                            let share = fringe_share(reach, far) - fringe_share(reach, near);
                            add(net, level, other_net, other, model.side_overlap[&(level, other)] * length * share);
                        }
                        step += 1;
                    }
                    add(net, level, substrate, Level::Well, wire.perimeter * length * fringe_left);
                }
            }
        }
    }

    let pairs = pairs
        .into_iter()
        .map(|((a, b), value)| {
            let (a, b) = (nets.names[a].clone(), nets.names[b].clone());
            (if a <= b { (a, b) } else { (b, a) }, value)
        })
        .fold(BTreeMap::new(), |mut map, (key, value)| {
            *map.entry(key).or_insert(0.0) += value;
            map
        });
    let mut by_level: BTreeMap<String, BTreeMap<Level, f64>> = BTreeMap::new();
    for ((net, level), value) in levels {
        *by_level.entry(nets.names[net].clone()).or_default().entry(level).or_default() += value;
    }
    (pairs, by_level)
}

/// Estimated wiring capacitance of each net in aF: its coupling to the substrate, the well and
/// every other net.
pub fn estimate(layout: &CellLayout, model: &Model) -> BTreeMap<String, f64> {
    let mut total: BTreeMap<String, f64> = BTreeMap::new();
    for ((a, b), value) in couplings(layout, model) {
        *total.entry(a).or_default() += value;
        *total.entry(b).or_default() += value;
    }
    total
}

/// Wiring capacitance of each net in an extracted SPICE netlist, aF: the sum of every C element
/// that touches it.
pub fn read_netlist(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = crate::error::read_text(path)?;
    parse_netlist(path, &text)
}

/// Reads what Magic's ext2spice writes for one cell, as signoff passes it on: comments, one
/// `.subckt` closed by `.ends` and an optional `.end`, device lines (X, M, D), resistors and
/// capacitors, `+` continuations and `$` comments at the end of a line. Every other line fails with
/// its number, and so does a netlist without its `.ends`, because a cut file would give a sum that
/// is too small.
pub fn parse_netlist(path: &Path, text: &str) -> Result<BTreeMap<String, f64>> {
    let mut total: BTreeMap<String, f64> = BTreeMap::new();
    let mut subckt: Option<(String, usize)> = None;
    let mut closed = false;
    let mut ended = false;
    for (line, statement) in statements(path, text)? {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let fail = |reason: String| Error::input(path, line, None, reason);
        let keyword = first.to_ascii_lowercase();
        if ended {
            return Err(fail(format!("`{}` follows .end", statement.trim())));
        }
        if closed && keyword != ".end" {
            return Err(fail(format!("`{}` follows the .ends of the cell", statement.trim())));
        }
        match keyword.as_str() {
            ".subckt" => {
                if let Some((name, at)) = &subckt {
                    return Err(fail(format!("a second .subckt, inside {name} of line {at}")));
                }
                let name = words.get(1).ok_or_else(|| fail(".subckt without a name".to_string()))?;
                subckt = Some((name.to_string(), line));
            }
            ".ends" => {
                let Some((name, _)) = &subckt else { return Err(fail(".ends without a .subckt".to_string())) };
                match words[1..] {
                    [] => {}
                    [other] if other == name => {}
                    _ => return Err(fail(format!("`{}` does not close .subckt {name}", statement.trim()))),
                }
                closed = true;
            }
            ".end" if closed && words.len() == 1 => ended = true,
            _ if subckt.is_none() => return Err(fail(format!("`{}` stands outside a .subckt", statement.trim()))),
            _ => match keyword.chars().next() {
                Some('c') => {
                    let (a, b, attofarads) = capacitor(&words).map_err(|reason| fail(format!("cannot read the capacitor `{}`: {reason}", statement.trim())))?;
                    *total.entry(a.to_string()).or_default() += attofarads;
                    if a != b {
                        *total.entry(b.to_string()).or_default() += attofarads;
                    }
                }
                Some('r') => resistor(&words).map_err(|reason| fail(format!("cannot read the resistor `{}`: {reason}", statement.trim())))?,
                Some('x' | 'm' | 'd') => device(&words).map_err(|reason| fail(format!("cannot read the device `{}`: {reason}", statement.trim())))?,
                _ => return Err(fail(format!("`{}` is no line of Magic's extraction", statement.trim()))),
            },
        }
    }
    let last = text.lines().count().max(1);
    match subckt {
        None => Err(Error::input(path, last, None, "the netlist holds no .subckt")),
        Some((name, at)) if !closed => Err(Error::input(path, last, None, format!("the netlist ends without the .ends of .subckt {name} (line {at})"))),
        Some(_) => Ok(total),
    }
}

/// The netlist's statements with the line each starts on: `+` lines joined to the one before, and
/// comments dropped.
fn statements(path: &Path, text: &str) -> Result<Vec<(usize, String)>> {
    let mut found: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = match raw.char_indices().find(|&(at, character)| character == '$' && raw[..at].ends_with(char::is_whitespace)) {
            Some((at, _)) => &raw[..at],
            None => raw,
        };
        let body = line.trim_start();
        if body.starts_with('*') {
            continue;
        }
        if let Some(rest) = body.strip_prefix('+') {
            match found.last_mut() {
                Some((_, statement)) if !statement.trim().is_empty() => {
                    statement.push(' ');
                    statement.push_str(rest);
                }
                _ => return Err(Error::input(path, index + 1, None, "a `+` line continues no statement")),
            }
            continue;
        }
        found.push((index + 1, line.to_string()));
    }
    Ok(found)
}

/// The two nodes and the value in aF of `Cname a b value`.
fn capacitor<'a>(words: &[&'a str]) -> std::result::Result<(&'a str, &'a str, f64), String> {
    let [_, a, b, value] = words else {
        return Err(format!("{} words where a name, two nodes and a value are expected", words.len()));
    };
    if a.contains('=') || b.contains('=') {
        return Err("a parameter stands where a node is expected".to_string());
    }
    Ok((a, b, capacitance(value)? * 1e18))
}

/// A capacitor's value in farads. Magic writes a scale suffix (0.79f) or zero, and signoff passes it
/// on with an exponent (7.9e-16), so a value with neither is refused: 0.3158 would be taken as 0.3158 F.
fn capacitance(word: &str) -> std::result::Result<f64, String> {
    let (number, suffix) = split_number(word).ok_or_else(|| format!("`{word}` is not a number"))?;
    let value = spice_number(word).filter(|value| value.is_finite() && *value >= 0.0).ok_or_else(|| format!("`{word}` is not a capacitance"))?;
    if !["", "a", "af", "f", "ff", "p", "pf", "n", "nf", "u", "uf"].contains(&suffix.to_ascii_lowercase().as_str()) {
        return Err(format!("`{word}` has a scale other than a, f, p, n or u"));
    }
    if value != 0.0 && suffix.is_empty() && !number.contains(['e', 'E']) {
        return Err(format!("`{word}` has neither a scale suffix nor an exponent, so it would be read as {word} F"));
    }
    Ok(value)
}

fn resistor(words: &[&str]) -> std::result::Result<(), String> {
    let [_, a, b, value] = words else {
        return Err(format!("{} words where a name, two nodes and a value are expected", words.len()));
    };
    if a.contains('=') || b.contains('=') {
        return Err("a parameter stands where a node is expected".to_string());
    }
    spice_number(value).filter(|value| value.is_finite() && *value >= 0.0).map(|_| ()).ok_or_else(|| format!("`{value}` is not a resistance"))
}

/// `Xname node... model key=value...`: at least one node and a model, then parameters only.
fn device(words: &[&str]) -> std::result::Result<(), String> {
    let positional = words.iter().take_while(|word| !word.contains('=')).count();
    if positional < 3 {
        return Err("a device needs a name, a node and a model".to_string());
    }
    for word in &words[positional..] {
        let (key, value) = word.split_once('=').ok_or_else(|| format!("`{word}` follows the parameters"))?;
        if key.is_empty() || spice_number(value).is_none_or(|value| !value.is_finite()) {
            return Err(format!("`{word}` is not a parameter with a number"));
        }
    }
    Ok(())
}

/// A word split into its longest leading number and the letters after it.
fn split_number(word: &str) -> Option<(&str, &str)> {
    let end = (1..=word.len()).rev().find(|end| word.is_char_boundary(*end) && word[..*end].parse::<f64>().is_ok())?;
    Some(word.split_at(end))
}

/// A SPICE number with its optional scale suffix and farad unit (1.5e-16, 0.15f, 150aF).
fn spice_number(word: &str) -> Option<f64> {
    let (number, suffix) = split_number(word)?;
    let lower = suffix.to_ascii_lowercase();
    let suffix = lower.strip_suffix('f').filter(|rest| !rest.is_empty()).unwrap_or(&lower);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => return None,
    };
    number.parse::<f64>().ok().map(|value| value * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "LAYER li1\n  TYPE ROUTING ;\n  WIDTH 0.17 ;\n  EDGECAPACITANCE 40.697E-6 ;\n  CAPACITANCE CPERSQDIST 36.9866E-6 ;\nEND li1\nLAYER met1\n  WIDTH 0.14 ; # met1\n  EDGECAPACITANCE 40.567E-6 ;\n  CAPACITANCE CPERSQDIST 25.7784E-6 ;\nEND met1\n";

    #[test]
    fn reads_both_layers() {
        let caps = parse(Path::new("t.lef"), LEF, &["li1", "met1"]).unwrap();
        let li1 = caps["li1"];
        assert!((li1.area - 36.9866).abs() < 1e-9);
        assert!((li1.edge - 40.697).abs() < 1e-9);
        assert_eq!(li1.width, 170);
        assert_eq!(caps["met1"].width, 140);
    }

    // a 10 um li1 wire: 36.9866 * 0.17 * 10 + 40.697 * 2 * 10.17 = 62.877 + 827.777 = 890.65 aF
    #[test]
    fn a_wire_against_hand_calculation() {
        let caps = parse(Path::new("t.lef"), LEF, &["li1"]).unwrap();
        assert!((caps["li1"].wire(10_000) - 890.65).abs() < 0.01, "{}", caps["li1"].wire(10_000));
    }

    #[test]
    fn a_via_naming_the_layer_is_not_its_block() {
        let text = format!("{LEF}VIA L1M1 DEFAULT\n  LAYER li1 ;\n    RECT -0.085 -0.085 0.085 0.085 ;\nEND L1M1\n");
        let caps = parse(Path::new("t.lef"), &text, &["li1"]).unwrap();
        assert_eq!(caps["li1"].width, 170);
    }

    #[test]
    fn a_missing_layer_fails() {
        let error = parse(Path::new("t.lef"), LEF, &["met2"]).unwrap_err().to_string();
        assert!(error.contains("no LAYER met2"), "{error}");
    }

    #[test]
    fn a_garbled_value_names_the_line() {
        let text = LEF.replace("40.567E-6", "4O.567E-6");
        let error = parse(Path::new("t.lef"), &text, &["met1"]).unwrap_err().to_string();
        assert!(error.starts_with("t.lef:9:"), "{error}");
    }

    #[test]
    fn a_layer_without_edge_capacitance_fails() {
        let text = LEF.replace("  EDGECAPACITANCE 40.697E-6 ;\n", "");
        let error = parse(Path::new("t.lef"), &text, &["li1"]).unwrap_err().to_string();
        assert!(error.starts_with("t.lef:1:"), "{error}");
    }

    const TECH: &str = "tech
 format 36
end

extract
 style ngspice variants (),(si)
 sidehalo 1
 variants (si)
 defaultsidewall allli locali 99 9
 variants ()

 defaultsidewall    *poly active 16
 defaultareacap     *poly active 100
 defaultperimeter   *poly active 50
 defaultoverlap     *poly active nwell,pwell well 100
 defaultsideoverlap *poly active nwell,pwell well 50

 defaultsidewall    allli locali 20 0.1
 defaultareacap     allli locali 40
 defaultperimeter   allli locali 30
 defaultoverlap     allli locali nwell,pwell well 40
 defaultsideoverlap allli locali nwell,pwell well 30
 defaultoverlap     allli locali allactivenonfet active 55
 defaultsideoverlap allli locali allactivenonfet active 45
 defaultoverlap     allli locali allpolynonres active 95
 defaultsideoverlap allli locali allpolynonres active 50
 defaultsideoverlap *poly active allli locali 25

 variants *
 defaultsidewall    allm1 metal1 45 0.25
 defaultareacap     allm1 metal1 25
 defaultperimeter   allm1 metal1 40
 defaultoverlap     allm1 metal1 nwell,pwell well 25
 defaultsideoverlap allm1 metal1 nwell,pwell well 40
 defaultoverlap     allm1 metal1 allactivenonfet active 35
 defaultsideoverlap allm1 metal1 allactivenonfet active 43
 defaultoverlap     allm1 metal1 allpolynonres active 45
 defaultsideoverlap allm1 metal1 allpolynonres active 47
 defaultsideoverlap *poly active allm1 metal1 17
 defaultoverlap     allm1 metal1 allli locali 115
 defaultsideoverlap allm1 metal1 allli locali 60
 defaultsideoverlap allli locali allm1 metal1 35

 style ngspice(si)
 defaultareacap allli locali 1
end
";

    fn model() -> Model {
        Model::parse(Path::new("t.tech"), TECH).unwrap()
    }

    fn layout(shapes: &[(Layer, [i64; 4], &str)]) -> CellLayout {
        let shapes = shapes
            .iter()
            .map(|(layer, [x0, y0, x1, y1], net)| Shape {
                layer: *layer,
                rect: Rect::new(*x0, *y0, *x1, *y1),
                net: (!net.is_empty()).then(|| net.to_string()),
            })
            .collect();
        let substrate = crate::geom::Pin {
            name: "VNB".to_string(),
            direction: crate::geom::Direction::Inout,
            usage: crate::geom::PinUse::Ground,
            shapes: Vec::new(),
            label: Some(crate::geom::Label {
                text: "VNB".to_string(),
                layer: None,
                x: 0,
                y: 0,
            }),
        };
        CellLayout {
            name: "t".to_string(),
            source: "t.stick".to_string(),
            class: crate::geom::CellClass::Core,
            site: "t".to_string(),
            width: 10_000,
            height: 4_000,
            shapes,
            pins: vec![substrate],
            devices: Vec::new(),
            ports: Vec::new(),
        }
    }

    fn pair(caps: &BTreeMap<(String, String), f64>, a: &str, b: &str) -> f64 {
        caps.get(&(a.to_string(), b.to_string())).copied().unwrap_or(0.0)
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-6 * expected.abs().max(1.0)
    }

    #[test]
    fn the_model_reads_the_first_variant_of_the_ngspice_style() {
        let model = model();
        assert_eq!(model.halo, 1.0);
        let li1 = model.wires[&Level::Li1];
        assert_eq!((li1.area, li1.perimeter, li1.sidewall, li1.offset), (40.0, 30.0, 20.0, 0.1));
        assert_eq!(model.wires[&Level::Poly].offset, 0.0);
        assert_eq!(model.overlap[&(Level::Met1, Level::Li1)], 115.0);
        assert_eq!(model.side_overlap[&(Level::Poly, Level::Met1)], 17.0);
    }

    #[test]
    fn a_model_without_a_statement_names_the_style_line() {
        let text = TECH.replace(" defaultoverlap     allli locali allpolynonres active 95\n", "");
        let error = Model::parse(Path::new("t.tech"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.tech:6:"), "{error}");
        assert!(error.contains("defaultoverlap allli locali allpolynonres active"), "{error}");
    }

    #[test]
    fn a_garbled_model_statement_names_its_line() {
        let text = TECH.replace("allli locali 20 0.1", "allli locali 20 O.1");
        let error = Model::parse(Path::new("t.tech"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.tech:18:"), "{error}");
        let text = TECH.replace("allm1 metal1 allli locali 115", "allm1 metal1 allli locali");
        let error = Model::parse(Path::new("t.tech"), &text).unwrap_err().to_string();
        assert!(error.starts_with("t.tech:40:"), "{error}");
    }

    #[test]
    fn a_tech_file_without_the_style_fails() {
        let text = TECH.replace("style ngspice variants", "style other variants");
        let error = Model::parse(Path::new("t.tech"), &text).unwrap_err().to_string();
        assert!(error.contains("no ngspice style"), "{error}");
        let error = Model::read(Path::new("tests/cases/no_such.tech")).unwrap_err().to_string();
        assert!(error.starts_with("tests/cases/no_such.tech:"), "{error}");
    }

    // li1 A at y 0..0.2 and B at y 0.6..0.8, both 10 um long, and met1 C 0.2 wide crossing both
    // from y -1.5 to 2.3 at x 4.9..5.1. The halo is 1 um. F(c, d) = (2/pi) atan(0.02 c d).
    //   A: area 40 * 2 = 80; bottom edge 30 * 10 = 300; top edge faces B at 0.4, so it keeps
    //      30 * 10 * F(40, 0.4) = 59.149 to the substrate; ends 30 * 0.2 * 2 = 12; 451.149 in all
    //   A-B: sidewall 20 * 10 / (0.4 + 0.1) = 400
    //   A-C: overlap 115 * 0.04 = 4.6; C's two edges over A 2 * 60 * 0.2 * F(115, 1) = 17.734;
    //        A's edges up to C: 35 * 0.2 * F(115, 1) = 5.172 below, 35 * 0.2 * F(115, 0.4) =
    //        3.314 between the wires; 30.820 in all
    //   C: area off the wires 25 * 0.68 = 17; edges along the wires keep
    //      2 * 2 * 40 * 0.2 * (1 - F(25, 1)) = 22.555; the rest of the edges 40 * (2 * 3.4 + 0.4)
    //      = 288; 327.555 in all
    #[test]
    fn the_split_by_level_adds_up_to_the_estimate_and_names_each_side() {
        let layout = layout(&[
            (Layer::Li1, [0, 0, 10_000, 200], "A"),
            (Layer::Li1, [0, 600, 10_000, 800], "B"),
            (Layer::Met1, [4_900, -1_500, 5_100, 2_300], "C"),
            (Layer::Poly, [2_000, -1_000, 2_500, 1_500], "A"),
        ]);
        let total = estimate(&layout, &model());
        let split = estimate_by_level(&layout, &model());
        for (net, value) in &total {
            let sum: f64 = split[net].values().sum();
            assert!(close(sum, *value), "{net}: {sum} against {value}");
        }
        // A's poly and li1 both count, and C is met1 alone
        assert!(split["A"][&Level::Poly] > 0.0 && split["A"][&Level::Li1] > 0.0, "{split:?}");
        assert_eq!(split["C"].keys().collect::<Vec<_>>(), vec![&Level::Met1], "{split:?}");
        // B's li1 over A's poly is B's li1 and A's poly
        let caps = couplings(&layout, &model());
        assert!(pair(&caps, "A", "B") > 400.0, "{caps:?}");
    }

    #[test]
    fn two_parallel_wires_and_a_crossing_against_a_hand_calculation() {
        let layout = layout(&[
            (Layer::Li1, [0, 0, 10_000, 200], "A"),
            (Layer::Li1, [0, 600, 10_000, 800], "B"),
            (Layer::Met1, [4_900, -1_500, 5_100, 2_300], "C"),
        ]);
        let caps = couplings(&layout, &model());
        let share = |c: f64, d: f64| std::f64::consts::FRAC_2_PI * (0.02 * c * d).atan();
        let a_substrate = 80.0 + 300.0 + 300.0 * share(40.0, 0.4) + 12.0;
        let a_c = 4.6 + 2.0 * 60.0 * 0.2 * share(115.0, 1.0) + 35.0 * 0.2 * (share(115.0, 1.0) + share(115.0, 0.4));
        let c_substrate = 17.0 + 4.0 * 40.0 * 0.2 * (1.0 - share(25.0, 1.0)) + 288.0;
        let rounded = |value: f64, figure: f64| (value - figure).abs() < 0.001;
        assert!(rounded(a_substrate, 451.149), "{a_substrate}");
        assert!(rounded(a_c, 30.820), "{a_c}");
        assert!(rounded(c_substrate, 327.555), "{c_substrate}");
        assert!(close(pair(&caps, "A", "VNB"), a_substrate), "{caps:?}");
        assert!(close(pair(&caps, "B", "VNB"), a_substrate), "{caps:?}");
        assert!(close(pair(&caps, "A", "B"), 400.0), "{caps:?}");
        assert!(close(pair(&caps, "A", "C"), a_c), "{caps:?}");
        assert!(close(pair(&caps, "B", "C"), a_c), "{caps:?}");
        assert!(close(pair(&caps, "C", "VNB"), c_substrate), "{caps:?}");
        assert_eq!(caps.len(), 6, "{caps:?}");
        let total = estimate(&layout, &model());
        assert!(close(total["A"], a_substrate + 400.0 + a_c), "{total:?}");
        assert!(close(total["C"], c_substrate + 2.0 * a_c), "{total:?}");

        // the same figures by level: A is li1 alone and C met1 alone
        let split = estimate_by_level(&layout, &model());
        assert!(close(split["A"][&Level::Li1], a_substrate + 400.0 + a_c), "{split:?}");
        assert!(close(split["C"][&Level::Met1], c_substrate + 2.0 * a_c), "{split:?}");
        assert_eq!(split["A"].len() + split["C"].len(), 2, "{split:?}");
    }

    #[test]
    fn sidewall_coupling_reaches_the_halo_and_no_further() {
        let apart = |gap: i64| {
            let layout = layout(&[(Layer::Li1, [0, 0, 10_000, 200], "A"), (Layer::Li1, [0, 200 + gap, 10_000, 400 + gap], "B")]);
            pair(&couplings(&layout, &model()), "A", "B")
        };
        assert!(close(apart(999), 20.0 * 10.0 / (0.999 + 0.1)), "{}", apart(999));
        assert_eq!(apart(1_001), 0.0);
    }

    #[test]
    fn the_nearer_wire_shields_the_farther_on_either_side() {
        for (below, above) in [(300, 500), (500, 300)] {
            let layout = layout(&[
                (Layer::Li1, [0, -200 - below, 10_000, -below], "low"),
                (Layer::Li1, [0, 0, 10_000, 200], "mid"),
                (Layer::Li1, [0, 200 + above, 10_000, 400 + above], "high"),
            ]);
            let caps = couplings(&layout, &model());
            let sidewall = |gap: i64| 20.0 * 10.0 / (gap as f64 / 1000.0 + 0.1);
            assert!(close(pair(&caps, "low", "mid"), sidewall(below)), "{caps:?}");
            assert!(close(pair(&caps, "high", "mid"), sidewall(above)), "{caps:?}");
            assert_eq!(pair(&caps, "high", "low"), 0.0);
        }
    }

    // poly 0.5 wide from y 0 to 3 crossing diffusion at y 1..2: the gate is left out, so the poly
    // has 1 um^2 of area (100) and 5 um of edge (250) beside the diffusion-free rows
    #[test]
    fn a_gate_is_not_wiring() {
        let layout = layout(&[(Layer::Poly, [0, 0, 500, 3_000], "G"), (Layer::Diff, [-1_000, 1_000, 1_500, 2_000], "")]);
        let caps = couplings(&layout, &model());
        assert!(close(pair(&caps, "G", "VNB"), 350.0), "{caps:?}");
        assert_eq!(caps.len(), 1, "{caps:?}");
    }

    #[test]
    fn a_netlist_sums_every_capacitor_on_a_net_in_either_order() {
        let text = "* t\n.subckt t A B C\nC0 A B 1e-15\nCw1 B A 2e-15\nC2 C A 0.5f\nX0 A B C t\n.ends\n";
        let caps = parse_netlist(Path::new("t.spice"), text).unwrap();
        assert!(close(caps["A"], 3500.0) && close(caps["B"], 3000.0) && close(caps["C"], 500.0), "{caps:?}");
    }

    #[test]
    fn magics_own_lines_are_read() {
        let text = "* NGSPICE file created from flat.ext - technology: sky130A\n\n.subckt flat A\n+ B\nX0 A B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.075 w=0.795 l=0.5\nC0 A B 0.00229f\nC1 A VGND 0\nC2 B VNB 5.5959f $ **FLOATING\nC3 A B 0.1p\nRfloat0 VNB 0 1e15\n.ends\n.end\n";
        let caps = parse_netlist(Path::new("t.spice"), text).unwrap();
        assert!(close(caps["A"], 100002.29) && close(caps["B"], 105598.19) && close(caps["VGND"], 0.0), "{caps:?}");
    }

    fn refused(body: &str, line: usize, words: &str) {
        let text = format!("* t\n.subckt t A B\nC0 A B 1e-15\n{body}");
        let error = parse_netlist(Path::new("t.spice"), &text).unwrap_err().to_string();
        assert!(error.starts_with(&format!("t.spice:{line}: ")), "{body}: {error}");
        assert!(error.contains(words), "{body}: {error}");
        assert_eq!(error.lines().count(), 1, "{error}");
    }

    #[test]
    fn a_garbled_capacitor_names_its_line() {
        for line in ["C1 A B 1x5e-16", "C1 A B", "C1 A B -1e-15", "C1 A B 1e-15 extra", "C1 A B 2meg", "C1 A B inf", "C1 A m=2 1e-15"] {
            refused(&format!("{line}\n.ends\n"), 4, "cannot read the capacitor");
        }
        assert!(read_netlist(Path::new("tests/cases/no_such.spice")).is_err());
    }

    #[test]
    fn a_value_without_scale_or_exponent_is_refused() {
        refused("C1 A B 0.3158\n.ends\n", 4, "would be read as 0.3158 F");
        refused("C1 A B 3\n.ends\n", 4, "would be read as 3 F");
        for value in ["3.158e-16", "0.3158f", "315.8a", "0.3158fF", "0", "0.0"] {
            let text = format!("* t\n.subckt t A B\nC1 A B {value}\n.ends\n");
            assert!(parse_netlist(Path::new("t.spice"), &text).is_ok(), "{value}");
        }
    }

    #[test]
    fn a_netlist_without_its_ends_is_refused_at_its_last_line() {
        refused("C1 A B 2e-15\n", 4, "ends without the .ends of .subckt t (line 2)");
        refused("C1 A B 2e-15\n* trailing comment\n", 5, "ends without the .ends");
        let error = parse_netlist(Path::new("t.spice"), "* t\nC0 A B 1e-15\n").unwrap_err().to_string();
        assert!(error.starts_with("t.spice:2: ") && error.contains("stands outside a .subckt"), "{error}");
        let error = parse_netlist(Path::new("t.spice"), "").unwrap_err().to_string();
        assert!(error.starts_with("t.spice:1: ") && error.contains("holds no .subckt"), "{error}");
    }

    #[test]
    fn lines_that_magic_does_not_write_are_refused() {
        refused("V1 A 0 3.3\n.ends\n", 4, "no line of Magic's extraction");
        refused(".include models.spice\n.ends\n", 4, "no line of Magic's extraction");
        refused("X1 A\n.ends\n", 4, "cannot read the device");
        refused("X1 A B model w=wide\n.ends\n", 4, "cannot read the device");
        refused("X1 A B model w=1 C\n.ends\n", 4, "cannot read the device");
        refused("R1 A B ten\n.ends\n", 4, "cannot read the resistor");
        refused(".ends u\n", 4, "does not close .subckt t");
        refused(".subckt u\n.ends\n", 4, "a second .subckt");
        refused(".ends\nC1 A B 1e-15\n", 5, "follows the .ends");
        refused(".ends\n.end\n.end\n", 6, "follows .end");
        refused("\n+ C1 A B 1e-15\n.ends\n", 5, "continues no statement");
    }
}
