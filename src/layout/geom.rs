// ============================================================================
// geom.rs  Rectangles, layers, labels and the drawn cell
// ============================================================================

use anyhow::{bail, Result};

// ----------------------------------------------------------------------------
// Layers
// ----------------------------------------------------------------------------

/// Drawn layers of sky130A, with their GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff  => (65, 20),
            Layer::Tap   => (65, 44),
            Layer::Poly  => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc   => (95, 20),
            Layer::Nsdm  => (93, 44),
            Layer::Psdm  => (94, 20),
            Layer::Li1   => (67, 20),
            Layer::Mcon  => (67, 44),
            Layer::Met1  => (68, 20),
            Layer::Via   => (68, 44),
            Layer::Met2  => (69, 20),
            Layer::Via2  => (69, 44),
            Layer::Met3  => (70, 20),
        }
    }

    /// Label and pin datatypes of a routing layer.
    pub fn label_pin(self) -> Option<(i16, i16, i16)> {
        match self {
            Layer::Li1  => Some((67, 5, 16)),
            Layer::Met1 => Some((68, 5, 16)),
            Layer::Met2 => Some((69, 5, 16)),
            Layer::Met3 => Some((70, 5, 16)),
            _ => None,
        }
    }

    /// Layer name in the technology LEF of sky130A.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1  => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Mcon => Some("mcon"),
            Layer::Via  => Some("via"),
            Layer::Via2 => Some("via2"),
            _ => None,
        }
    }
}

// ----------------------------------------------------------------------------
// Rectangles, in nanometres
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// Rectangle of the given size centred on a point.
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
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

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn mirror_x(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// Area of the overlap of two rectangles.
fn overlap(a: &Rect, b: &Rect) -> i64 {
    let w = a.x1.min(b.x1) - a.x0.max(b.x0);
    let h = a.y1.min(b.y1) - a.y0.max(b.y0);
    if w > 0 && h > 0 {
        w * h
    } else {
        0
    }
}

// ----------------------------------------------------------------------------
// Drawn cell
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
    Clock,
}

/// A drawn rectangle, with the net that it carries where the generator
/// knows it: wires, contacts, gates, and the taps with their implants. The
/// diffusion of the devices and the wells carry none.
#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: Layer,
    pub rect:  Rect,
    pub net:   Option<String>,
}

/// A port: its shapes are drawn, pinned and labelled on one metal.
#[derive(Clone, Debug)]
pub struct Pin {
    pub name:      String,
    pub layer:     Layer,
    pub rects:     Vec<Rect>,
    pub direction: PinDirection,
    pub usage:     PinUse,
}

/// A text label on a drawn net that is not a port (a probe point).
#[derive(Clone, Debug)]
pub struct Label {
    pub text:  String,
    pub layer: Layer,
    pub rect:  Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name:   String,
    pub shapes: Vec<Shape>,
    pub pins:   Vec<Pin>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    /// Give `net` to every shape drawn since the first `start` shapes that
    /// has no net yet.
    pub fn name_since(&mut self, start: usize, net: &str) {
        for shape in &mut self.shapes[start..] {
            if shape.net.is_none() {
                shape.net = Some(net.to_string());
            }
        }
    }

    /// Drawn length of wire of each net in nm: the long side of each of its
    /// met1, met2 and met3 shapes, and the area of its poly and li1 outside
    /// the diffusion over their width. Poly over diffusion is a channel, which
    /// the device models hold, and li1 over diffusion lies on its own terminal.
    pub fn wire_lengths(&self) -> std::collections::BTreeMap<String, i64> {
        let diffusion: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect();
        let mut lengths = std::collections::BTreeMap::new();
        for shape in &self.shapes {
            let Some(net) = &shape.net else { continue };
            let r = shape.rect;
            let length = match shape.layer {
                Layer::Met1 | Layer::Met2 | Layer::Met3 => r.width().max(r.height()),
                Layer::Poly | Layer::Li1 => {
                    let covered: i64 = diffusion.iter().map(|d| overlap(&r, d)).sum();
                    let area = (r.area() - covered).max(0);
                    if area == 0 {
                        0
                    } else {
                        (area / r.width().min(r.height())).max(1)
                    }
                }
                _ => continue,
            };
            *lengths.entry(net.clone()).or_insert(0) += length;
        }
        lengths
    }

    /// Bounding box of every drawn shape.
    pub fn bbox(&self) -> Rect {
        let mut rects = self.shapes.iter().map(|s| s.rect);
        let first = rects.next().unwrap_or(Rect::new(0, 0, 0, 0));
        rects.fold(first, |b, r| b.union(&r))
    }

    /// Move every shape, pin and label.
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.moved(dx, dy);
        }
        for p in &mut self.pins {
            for r in &mut p.rects {
                *r = r.moved(dx, dy);
            }
        }
        for l in &mut self.labels {
            l.rect = l.rect.moved(dx, dy);
        }
    }

    /// Every shape must lie on the manufacturing grid.
    pub fn check_grid(&self, grid: i64) -> Result<()> {
        let pin_rects = self.pins.iter().flat_map(|p| p.rects.iter());
        for r in self.shapes.iter().map(|s| &s.rect).chain(pin_rects) {
            if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % grid != 0) {
                bail!("cell {}: shape {:?} is off the {} nm grid", self.name, r, grid);
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wire_length_leaves_out_channels_and_untagged_shapes() {
        // a met1 stripe 2 µm long, a poly gate 0.15 µm wide whose 0.5 µm over
        // the diffusion is a channel, li1 wholly over the diffusion, and an
        // untagged met2 track
        let mut cell = Cell::new("hand");
        cell.add(Layer::Diff, Rect::new(0, 0, 1000, 500));
        let start = cell.shapes.len();
        cell.add(Layer::Met1, Rect::new(0, 0, 140, 2000));
        cell.add(Layer::Poly, Rect::new(400, -300, 550, 700));
        cell.add(Layer::Li1, Rect::new(100, 100, 270, 400));
        cell.name_since(start, "A");
        cell.add(Layer::Met2, Rect::new(0, 0, 5000, 140));
        assert_eq!(cell.wire_lengths(), [("A".to_string(), 2000 + 500)].into_iter().collect());
    }
}
