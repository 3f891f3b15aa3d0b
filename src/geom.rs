use std::collections::BTreeMap;
use std::fmt;

/// Drawn layers, in the kit's names. Coordinates everywhere are integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Npc,
    Hvi,
    Hvntm,
    Hvtp,
    Boundary,
}

impl Layer {
    pub const ALL: [Layer; 15] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
        Layer::Hvi,
        Layer::Hvntm,
        Layer::Hvtp,
        Layer::Boundary,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon1",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Npc => "npc",
            Layer::Hvi => "hvi",
            Layer::Hvntm => "hvntm",
            Layer::Hvtp => "hvtp",
            Layer::Boundary => "prBoundary",
        }
    }

    pub fn from_name(name: &str) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|layer| layer.name() == name)
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Li1 | Layer::Met1)
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn grow(&self, amount: i64) -> Rect {
        Rect::new(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// True where the two share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// Euclidean gap between two rectangles, zero where they touch or overlap, squared.
    pub fn gap_squared(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        dx * dx + dy * dy
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// The parts of this rectangle outside `other`, as at most four rectangles: below and above
    /// `other` at full width, then left and right of it between those.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        if !self.overlaps(other) {
            return vec![*self];
        }
        let mut parts = Vec::new();
        let (y0, y1) = (self.y0.max(other.y0), self.y1.min(other.y1));
        if self.y0 < y0 {
            parts.push(Rect::new(self.x0, self.y0, self.x1, y0));
        }
        if y1 < self.y1 {
            parts.push(Rect::new(self.x0, y1, self.x1, self.y1));
        }
        if self.x0 < other.x0 {
            parts.push(Rect::new(self.x0, y0, other.x0, y1));
        }
        if other.x1 < self.x1 {
            parts.push(Rect::new(other.x1, y0, self.x1, y1));
        }
        parts
    }
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn lef_name(self) -> &'static str {
        match self {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

impl PinUse {
    pub fn lef_name(self) -> &'static str {
        match self {
            PinUse::Signal => "SIGNAL",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        }
    }
}

/// A port of the cell. Shapes are on metal (li1 or met1); a well port (VPB, VNB) has none in LEF
/// and only a label in GDS.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub shapes: Vec<(Layer, Rect)>,
    pub label: Option<Label>,
}

/// A text label. `layer` is the drawn layer whose label purpose carries it; `None` is the substrate.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Option<Layer>,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

/// One transistor as the schematic holds it. Widths are the total over fingers.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
    TieHigh,
    TieLow,
}

impl CellClass {
    pub fn lef_name(self) -> &'static str {
        match self {
            CellClass::Core => "CORE",
            CellClass::WellTap => "CORE WELLTAP",
            CellClass::Spacer => "CORE SPACER",
            CellClass::TieHigh => "CORE TIEHIGH",
            CellClass::TieLow => "CORE TIELOW",
        }
    }
}

/// A finished cell: everything the writers need, in nm, with the origin at the lower left corner of
/// the cell boundary.
#[derive(Clone, Debug)]
pub struct CellLayout {
    pub name: String,
    /// The stick file it was built from, as given on the command line or found in cells/.
    pub source: String,
    pub class: CellClass,
    pub site: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
    /// Port order for the schematic and the Verilog.
    pub ports: Vec<String>,
}

impl CellLayout {
    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |shape| shape.layer == layer)
    }

    /// Shapes sorted into a fixed order, so that writers give the same bytes every time.
    pub fn sorted_shapes(&self) -> Vec<&Shape> {
        let mut shapes: Vec<&Shape> = self.shapes.iter().collect();
        shapes.sort();
        shapes
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn nets(&self) -> BTreeMap<String, Vec<&Shape>> {
        let mut nets: BTreeMap<String, Vec<&Shape>> = BTreeMap::new();
        for shape in &self.shapes {
            if let Some(net) = &shape.net {
                nets.entry(net.clone()).or_default().push(shape);
            }
        }
        nets
    }
}

/// Micrometres from nanometres, for text outputs.
pub fn um(value: i64) -> f64 {
    value as f64 / 1000.0
}

/// Area (nm^2) and perimeter (nm) of the union of rectangles, on the grid their edges make.
pub fn union_area_perimeter(rects: &[Rect]) -> (i64, i64) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        return (0, 0);
    }
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let mut filled = vec![false; columns * rows];
    for rect in rects {
        let i0 = xs.binary_search(&rect.x0).unwrap();
        let i1 = xs.binary_search(&rect.x1).unwrap();
        let j0 = ys.binary_search(&rect.y0).unwrap();
        let j1 = ys.binary_search(&rect.y1).unwrap();
        for j in j0..j1 {
            for i in i0..i1 {
                filled[j * columns + i] = true;
            }
        }
    }
    let at = |i: isize, j: isize| -> bool {
        i >= 0 && j >= 0 && (i as usize) < columns && (j as usize) < rows && filled[j as usize * columns + i as usize]
    };
    let (mut area, mut perimeter) = (0, 0);
    for j in 0..rows {
        for i in 0..columns {
            if !filled[j * columns + i] {
                continue;
            }
            let (w, h) = (xs[i + 1] - xs[i], ys[j + 1] - ys[j]);
            area += w * h;
            let (ii, jj) = (i as isize, j as isize);
            if !at(ii - 1, jj) {
                perimeter += h;
            }
            if !at(ii + 1, jj) {
                perimeter += h;
            }
            if !at(ii, jj - 1) {
                perimeter += w;
            }
            if !at(ii, jj + 1) {
                perimeter += w;
            }
        }
    }
    (area, perimeter)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_of_an_l_shape() {
        // a 4 x 1 bar and a 1 x 3 bar sharing one unit square: area 6, perimeter 14
        let rects = [Rect::new(0, 0, 4, 1), Rect::new(0, 0, 1, 3)];
        assert_eq!(union_area_perimeter(&rects), (6, 14));
    }

    #[test]
    fn union_of_apart_and_nested_rectangles() {
        let rects = [Rect::new(0, 0, 2, 2), Rect::new(5, 0, 6, 1), Rect::new(0, 0, 1, 1)];
        assert_eq!(union_area_perimeter(&rects), (5, 12));
    }

    #[test]
    fn a_rectangle_less_another_keeps_the_rest_and_nothing_else() {
        let outer = Rect::new(0, 0, 100, 50);
        // a hole leaves four parts whose area is the rest
        let parts = outer.minus(&Rect::new(20, 10, 60, 30));
        assert_eq!(parts.len(), 4);
        assert_eq!(parts.iter().map(Rect::area).sum::<i64>(), 100 * 50 - 40 * 20);
        assert!(parts.iter().all(|part| outer.contains(part) && !part.overlaps(&Rect::new(20, 10, 60, 30))));
        // one that only touches or lies apart takes nothing, one that covers it leaves nothing
        assert_eq!(outer.minus(&Rect::new(100, 0, 120, 50)), vec![outer]);
        assert!(outer.minus(&Rect::new(-1, -1, 101, 51)).is_empty());
        // one over the right end leaves the left part
        assert_eq!(outer.minus(&Rect::new(70, -10, 120, 60)), vec![Rect::new(0, 0, 70, 50)]);
    }
}
