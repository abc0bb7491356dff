//! Rectangles in nm and the shapes of a drawn cell.

/// Lengths are kept in nanometres (the kit's database unit is 1 nm).
pub type Nm = i64;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Gap between two rectangles, 0 when they touch or overlap.
    pub fn gap(&self, other: &Rect) -> Nm {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        if dx > 0 && dy > 0 {
            // corner to corner, rounded up as the deck's Euclidean check would see it
            ((dx * dx + dy * dy) as f64).sqrt().ceil() as Nm
        } else {
            dx.max(dy)
        }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// Drawing layers by role; the template maps each to its GDS number.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    Metal1,
    Metal1Pin,
    Boundary,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// the net a Metal1 shape belongs to, for pins and LEF
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Debug, Clone, Default)]
pub struct CellLayout {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl CellLayout {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}
