// ============================================================================
// gds.rs  GDSII stream output of a drawn cell
// ============================================================================

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::layout::geom::{Cell, Layer, Rect};

// ----------------------------------------------------------------------------
// Library settings
// ----------------------------------------------------------------------------

const LIBRARY_NAME: &str = "madlatch";

/// Size of one database unit, in user units (microns) and in metres.
const USER_UNITS_PER_DB_UNIT: f64 = 1e-3;
const METRES_PER_DB_UNIT:     f64 = 1e-9;

/// Time stamp of every library and structure (2000-01-01 00:00:00).
fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

/// Write the cell as the single structure of a GDSII library.
pub fn write_gds(cell: &Cell, path: &Path) -> Result<()> {
    let structure = build_structure(cell)?;

    let mut library = GdsLibrary::new(LIBRARY_NAME);
    library.units = GdsUnits::new(USER_UNITS_PER_DB_UNIT, METRES_PER_DB_UNIT);
    library.structs.push(structure);

    // The library stamps the current time by default, so every date is
    // overwritten to keep the stream byte-identical between runs.
    library.set_all_dates(fixed_date());

    let mut bytes = Vec::new();
    library
        .write(&mut bytes)
        .map_err(|e| anyhow!("cell {}: GDS encoding failed: {}", cell.name, e))?;

    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("cannot create folder {}", parent.display()))?;
    }
    std::fs::write(path, &bytes).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

fn build_structure(cell: &Cell) -> Result<GdsStruct> {
    let mut structure = GdsStruct::new(cell.name.as_str());
    let elements = &mut structure.elems;

    // Drawn shapes
    for shape in &cell.shapes {
        let (layer, datatype) = shape.layer.gds();
        elements.push(boundary(cell, layer, datatype, &shape.rect)?);
    }

    // Pins
    for pin in &cell.pins {
        let (_, label_type, pin_type) = label_datatypes(cell, pin.layer, &pin.name)?;
        let (layer, drawing_type) = pin.layer.gds();
        let first = pin
            .rects
            .first()
            .ok_or_else(|| anyhow!("cell {}: pin {} has no shapes", cell.name, pin.name))?;

        for rect in &pin.rects {
            if !is_drawn(cell, pin.layer, rect) {
                elements.push(boundary(cell, layer, drawing_type, rect)?);
            }
            elements.push(boundary(cell, layer, pin_type, rect)?);
        }
        elements.push(text(cell, layer, label_type, &pin.name, first)?);
    }

    // Probe labels
    for label in &cell.labels {
        let (layer, label_type, _) = label_datatypes(cell, label.layer, &label.text)?;
        elements.push(text(cell, layer, label_type, &label.text, &label.rect)?);
    }

    Ok(structure)
}

/// A drawn shape already covers this pin shape exactly.
fn is_drawn(cell: &Cell, layer: Layer, rect: &Rect) -> bool {
    cell.shapes.iter().any(|s| s.layer == layer && s.rect == *rect)
}

fn label_datatypes(cell: &Cell, layer: Layer, name: &str) -> Result<(i16, i16, i16)> {
    layer
        .label_pin()
        .ok_or_else(|| {
            anyhow!("cell {}: {} is on {:?}, which has no label datatype", cell.name, name, layer)
        })
}

// ----------------------------------------------------------------------------
// Elements
// ----------------------------------------------------------------------------

fn point(cell: &Cell, x: i64, y: i64) -> Result<GdsPoint> {
    let convert = |v: i64| {
        i32::try_from(v)
            .map_err(|_| anyhow!("cell {}: coordinate {} nm is out of GDS range", cell.name, v))
    };
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

fn boundary(cell: &Cell, layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement> {
    if rect.width() <= 0 || rect.height() <= 0 {
        bail!("cell {}: shape {:?} on GDS {}/{} has no area", cell.name, rect, layer, datatype);
    }
    let xy = vec![
        point(cell, rect.x0, rect.y0)?,
        point(cell, rect.x1, rect.y0)?,
        point(cell, rect.x1, rect.y1)?,
        point(cell, rect.x0, rect.y1)?,
        point(cell, rect.x0, rect.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

fn text(cell: &Cell, layer: i16, texttype: i16, string: &str, rect: &Rect) -> Result<GdsElement> {
    let (x, y) = rect.centre();
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer,
        texttype,
        xy: point(cell, x, y)?,
        ..Default::default()
    }))
}

// ----------------------------------------------------------------------------
// Reader of rectangles
// ----------------------------------------------------------------------------

/// Boundaries of the single structure in a GDSII file, as (layer, datatype, rectangle).
pub fn read_gds_rects(path: &Path) -> Result<Vec<(i16, i16, Rect)>> {
    let library = GdsLibrary::open(path).map_err(|e| anyhow!("cannot read {}: {}", path.display(), e))?;
    let structure = match library.structs.as_slice() {
        [only] => only,
        other => bail!("{}: expected one structure, found {}", path.display(), other.len()),
    };

    let mut rects = Vec::new();
    for element in &structure.elems {
        if let GdsElement::GdsBoundary(b) = element {
            let rect = boundary_rect(&b.xy).ok_or_else(|| {
                anyhow!(
                    "{}: structure {} has a non-rectangular boundary on {}/{}",
                    path.display(),
                    structure.name,
                    b.layer,
                    b.datatype
                )
            })?;
            rects.push((b.layer, b.datatype, rect));
        }
    }
    Ok(rects)
}

/// Rectangle of a closed five-point boundary with axis-parallel edges.
fn boundary_rect(xy: &[GdsPoint]) -> Option<Rect> {
    if xy.len() != 5 || xy[0] != xy[4] {
        return None;
    }

    // Edges alternate between horizontal and vertical
    let corners = &xy[..4];
    for (i, a) in corners.iter().enumerate() {
        let b = &corners[(i + 1) % 4];
        let horizontal = a.y == b.y && a.x != b.x;
        let vertical = a.x == b.x && a.y != b.y;
        if !(horizontal || vertical) {
            return None;
        }
    }
    let first_horizontal = xy[0].y == xy[1].y;
    let second_horizontal = xy[1].y == xy[2].y;
    if first_horizontal == second_horizontal {
        return None;
    }

    let (xa, ya) = (xy[0].x as i64, xy[0].y as i64);
    let (xb, yb) = (xy[2].x as i64, xy[2].y as i64);
    Some(Rect::new(xa, ya, xb, yb))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geom::{Label, Pin, PinDirection, PinUse};
    use std::path::PathBuf;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("madlatch-gds-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn sample_cell() -> Cell {
        let mut cell = Cell::new("sample_latch");
        cell.add(Layer::Diff, Rect::new(0, 0, 1000, 650));
        cell.add(Layer::Poly, Rect::new(400, -150, 550, 800));
        cell.add(Layer::Li1, Rect::new(100, 100, 270, 600));
        cell.add(Layer::Met1, Rect::new(0, 1000, 2000, 1480));
        cell.add(Layer::Met1, Rect::new(1500, 600, 1800, 900));
        cell.pins.push(Pin {
            name:      "out".to_string(),
            layer:     Layer::Met1,
            rects:     vec![Rect::new(1500, 200, 1800, 500), Rect::new(1500, 600, 1800, 900)],
            direction: PinDirection::Output,
            usage:     PinUse::Signal,
        });
        cell.labels.push(Label {
            text:  "tail".to_string(),
            layer: Layer::Li1,
            rect:  Rect::new(100, 100, 270, 600),
        });
        cell
    }

    #[test]
    fn round_trip_keeps_rects() {
        let folder = scratch("round-trip");
        let path = folder.join("nested").join("sample.gds");
        let cell = sample_cell();
        write_gds(&cell, &path).unwrap();

        let mut expected: Vec<(i16, i16, Rect)> =
            cell.shapes.iter().map(|s| (s.layer.gds().0, s.layer.gds().1, s.rect)).collect();
        // Pin shapes, the second one already drawn
        expected.push((68, 20, Rect::new(1500, 200, 1800, 500)));
        expected.push((68, 16, Rect::new(1500, 200, 1800, 500)));
        expected.push((68, 16, Rect::new(1500, 600, 1800, 900)));
        assert_eq!(read_gds_rects(&path).unwrap(), expected);

        // Library header and texts
        let library = GdsLibrary::open(&path).unwrap();
        assert_eq!(library.name, "madlatch");
        assert_eq!(library.units, GdsUnits::new(1e-3, 1e-9));
        assert_eq!(library.structs[0].name, "sample_latch");
        let texts: Vec<(String, i16, i16, GdsPoint)> = library.structs[0]
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype, t.xy.clone())),
                _ => None,
            })
            .collect();
        assert_eq!(
            texts,
            vec![
                ("out".to_string(), 68, 5, GdsPoint::new(1650, 350)),
                ("tail".to_string(), 67, 5, GdsPoint::new(185, 350)),
            ]
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn output_is_byte_identical() {
        let folder = scratch("bytes");
        let cell = sample_cell();
        write_gds(&cell, &folder.join("first.gds")).unwrap();
        write_gds(&cell, &folder.join("second.gds")).unwrap();
        let first = std::fs::read(folder.join("first.gds")).unwrap();
        let second = std::fs::read(folder.join("second.gds")).unwrap();
        assert_eq!(first, second);

        // Dates are fixed, not the time of writing
        let library = GdsLibrary::from_bytes(&first).unwrap();
        assert_eq!(library.dates.modified, fixed_date());
        assert_eq!(library.dates.accessed, fixed_date());
        assert_eq!(library.structs[0].dates.modified, fixed_date());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn pin_on_unlabelled_layer_fails() {
        let folder = scratch("bad-pin");
        let mut cell = sample_cell();
        cell.pins[0].layer = Layer::Poly;
        let error = write_gds(&cell, &folder.join("bad.gds")).unwrap_err().to_string();
        assert!(error.contains("out") && error.contains("Poly"), "{}", error);
    }

    #[test]
    fn non_rectangular_boundary_is_rejected() {
        let folder = scratch("polygon");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("polygon.gds");
        let mut structure = GdsStruct::new("polygon");
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: 68,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 0), (100, 0), (100, 50), (50, 100), (0, 100), (0, 0)]),
            ..Default::default()
        }));
        let mut library = GdsLibrary::new("madlatch");
        library.structs.push(structure);
        library.save(&path).unwrap();

        let error = read_gds_rects(&path).unwrap_err().to_string();
        assert!(error.contains("non-rectangular") && error.contains("polygon.gds"), "{}", error);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
