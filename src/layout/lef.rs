// ============================================================================
// lef.rs  LEF abstract of a drawn cell
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::layout::geom::{Cell, Layer, PinDirection, PinUse, Rect};

// ----------------------------------------------------------------------------
// Units and layers
// ----------------------------------------------------------------------------

/// Nanometres as microns with three decimals.
fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_point(x: i64, y: i64) -> LefPoint {
    LefPoint::new(microns(x), microns(y))
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(lef_point(rect.x0, rect.y0), lef_point(rect.x1, rect.y1)))
}

/// Routing layers that carry pins and obstructions (not cuts).
fn is_routing(layer: Layer) -> bool {
    layer.lef_name().is_some() && layer.label_pin().is_some()
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

/// Write the cell as the single macro of a LEF 5.8 library.
pub fn write_lef(cell: &Cell, path: &Path) -> Result<()> {
    let library = build_library(cell)?;
    let text = library
        .to_string()
        .map_err(|e| anyhow!("cell {}: LEF encoding failed: {}", cell.name, e))?;
    let text = tidy(&text, &cell.name);

    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("cannot create folder {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

/// Drop the semicolon after the macro name and trailing blanks.
///
/// Lef21 3.0.0-pre.2 writes "MACRO name ;", which is not LEF syntax and which
/// its own reader rejects, so that one line is corrected after writing.
fn tidy(text: &str, name: &str) -> String {
    let wrong_header = format!("MACRO {} ;", name);
    let mut out = String::with_capacity(text.len());
    for line in text.lines().map(str::trim_end) {
        if line == wrong_header {
            out.push_str(&format!("MACRO {}", name));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    format!("{}\n", out.trim_end())
}

fn build_library(cell: &Cell) -> Result<LefLibrary> {
    let outline = outline(cell)?;

    let mut pins = Vec::new();
    for pin in &cell.pins {
        let layer_name = pin.layer.lef_name().ok_or_else(|| {
            anyhow!("cell {}: pin {} is on {:?}, which has no LEF name", cell.name, pin.name, pin.layer)
        })?;
        if pin.rects.is_empty() {
            bail!("cell {}: pin {} has no shapes", cell.name, pin.name);
        }
        if let Some(rect) = pin.rects.iter().find(|r| !outline.contains(r)) {
            bail!(
                "cell {}: pin {} shape {:?} lies outside the outline {:?}",
                cell.name,
                pin.name,
                rect,
                outline
            );
        }

        let geometries = LefLayerGeometries {
            layer_name: layer_name.to_string(),
            geometries: pin.rects.iter().map(lef_rect).collect(),
            ..Default::default()
        };
        pins.push(LefPin {
            name:      pin.name.clone(),
            ports:     vec![LefPort { class: None, layers: vec![geometries] }],
            direction: Some(direction(pin.direction)),
            use_:      Some(usage(pin.usage)),
            ..Default::default()
        });
    }

    let origin = lef_point(0, 0);
    let cell_macro = LefMacro {
        name:    cell.name.clone(),
        pins,
        obs:     obstructions(cell),
        class:   Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign { cell_name: cell.name.clone(), pt: Some(origin.clone()), orient: None }),
        origin:  Some(origin),
        size:    Some((microns(outline.width()), microns(outline.height()))),
        ..Default::default()
    };

    Ok(LefLibrary {
        version:        Some(LefDecimal::new(58, 1)),
        bus_bit_chars:  Some(('[', ']')),
        divider_char:   Some('/'),
        macros:         vec![cell_macro],
        ..Default::default()
    })
}

/// Bounding box of the cell, which must start at the origin.
fn outline(cell: &Cell) -> Result<Rect> {
    if cell.shapes.is_empty() {
        bail!("cell {}: no drawn shapes, so no LEF outline", cell.name);
    }
    let bbox = cell.bbox();
    if bbox.x0 != 0 || bbox.y0 != 0 {
        bail!("cell {}: bounding box {:?} does not start at (0, 0)", cell.name, bbox);
    }
    Ok(bbox)
}

fn direction(direction: PinDirection) -> LefPinDirection {
    match direction {
        PinDirection::Input  => LefPinDirection::Input,
        PinDirection::Output => LefPinDirection::Output { tristate: false },
        PinDirection::Inout  => LefPinDirection::Inout,
    }
}

fn usage(usage: PinUse) -> LefPinUse {
    match usage {
        PinUse::Signal => LefPinUse::Signal,
        PinUse::Power  => LefPinUse::Power,
        PinUse::Ground => LefPinUse::Ground,
        PinUse::Clock  => LefPinUse::Clock,
    }
}

/// Routing shapes that no pin shape of the same layer contains, by layer.
fn obstructions(cell: &Cell) -> Vec<LefLayerGeometries> {
    let mut by_layer: BTreeMap<Layer, Vec<LefGeometry>> = BTreeMap::new();
    for shape in cell.shapes.iter().filter(|s| is_routing(s.layer)) {
        let under_pin = cell
            .pins
            .iter()
            .filter(|p| p.layer == shape.layer)
            .flat_map(|p| p.rects.iter())
            .any(|r| r.contains(&shape.rect));
        if !under_pin {
            by_layer.entry(shape.layer).or_default().push(lef_rect(&shape.rect));
        }
    }

    by_layer
        .into_iter()
        .filter_map(|(layer, geometries)| {
            let layer_name = layer.lef_name()?.to_string();
            Some(LefLayerGeometries { layer_name, geometries, ..Default::default() })
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geom::Pin;
    use std::path::PathBuf;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("madlatch-lef-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn pin(name: &str, layer: Layer, rects: Vec<Rect>, direction: PinDirection, usage: PinUse) -> Pin {
        Pin { name: name.to_string(), layer, rects, direction, usage }
    }

    fn sample_cell() -> Cell {
        let mut cell = Cell::new("sample_latch");
        cell.add(Layer::Nwell, Rect::new(0, 1000, 3000, 2000));
        cell.add(Layer::Poly, Rect::new(400, 0, 550, 1900));
        cell.add(Layer::Mcon, Rect::new(600, 550, 770, 720));
        cell.add(Layer::Li1, Rect::new(100, 100, 270, 600));
        cell.add(Layer::Met1, Rect::new(0, 1760, 3000, 2000));
        cell.add(Layer::Met1, Rect::new(500, 500, 1500, 700));
        cell.add(Layer::Met1, Rect::new(2600, 1500, 2900, 1900));
        cell.add(Layer::Met2, Rect::new(2500, 100, 2800, 900));
        let rail = vec![Rect::new(0, 1760, 3000, 2000)];
        let output = vec![Rect::new(2500, 100, 2800, 900)];
        cell.pins.push(pin("vdd", Layer::Met1, rail, PinDirection::Inout, PinUse::Power));
        cell.pins.push(pin("out", Layer::Met2, output, PinDirection::Output, PinUse::Signal));
        cell.pins.push(pin(
            "clk",
            Layer::Li1,
            vec![Rect::new(1000, 100, 1170, 400), Rect::new(1300, 100, 1470, 400)],
            PinDirection::Input,
            PinUse::Clock,
        ));
        cell
    }

    #[test]
    fn written_lef_parses_and_matches_cell() {
        let folder = scratch("parse");
        let path = folder.join("nested").join("sample_latch.lef");
        let cell = sample_cell();
        write_lef(&cell, &path).unwrap();

        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.lines().any(|l| l == "MACRO sample_latch"), "{}", text);
        assert!(text.lines().all(|l| l == l.trim_end()), "{}", text);

        let library = LefLibrary::open(&path).unwrap();
        assert_eq!(library.version, Some(LefDecimal::new(58, 1)));
        assert_eq!(library.macros.len(), 1);
        let parsed = &library.macros[0];
        assert_eq!(parsed.name, "sample_latch");
        assert_eq!(parsed.class, Some(LefMacroClass::Block { tp: None }));
        assert_eq!(parsed.origin, Some(lef_point(0, 0)));
        let foreign = parsed.foreign.as_ref().unwrap();
        assert_eq!(foreign.cell_name, "sample_latch");
        assert_eq!(foreign.pt, Some(lef_point(0, 0)));

        // Size
        let bbox = cell.bbox();
        assert_eq!(parsed.size, Some((microns(bbox.width()), microns(bbox.height()))));
        assert_eq!(parsed.size, Some((LefDecimal::new(3, 0), LefDecimal::new(2, 0))));

        // Pins
        assert_eq!(parsed.pins.len(), 3);
        for (lef_pin, pin) in parsed.pins.iter().zip(&cell.pins) {
            assert_eq!(lef_pin.name, pin.name);
            assert_eq!(lef_pin.direction, Some(direction(pin.direction)));
            assert_eq!(lef_pin.use_, Some(usage(pin.usage)));
            assert_eq!(lef_pin.ports.len(), 1);
            let layers = &lef_pin.ports[0].layers;
            assert_eq!(layers.len(), 1);
            assert_eq!(layers[0].layer_name, pin.layer.lef_name().unwrap());
            assert_eq!(layers[0].geometries, pin.rects.iter().map(lef_rect).collect::<Vec<_>>());
        }
        assert_eq!(parsed.pins[1].direction, Some(LefPinDirection::Output { tristate: false }));
        assert_eq!(parsed.pins[2].use_, Some(LefPinUse::Clock));

        // Obstructions
        let obstruction: Vec<(String, LefGeometry)> = parsed
            .obs
            .iter()
            .flat_map(|g| g.geometries.iter().map(move |r| (g.layer_name.clone(), r.clone())))
            .collect();
        let entry = |name: &str, rect: Rect| (name.to_string(), lef_rect(&rect));
        assert_eq!(
            obstruction,
            vec![
                entry("li1", Rect::new(100, 100, 270, 600)),
                entry("met1", Rect::new(500, 500, 1500, 700)),
                entry("met1", Rect::new(2600, 1500, 2900, 1900)),
            ]
        );
        assert!(!obstruction.contains(&entry("met1", Rect::new(0, 1760, 3000, 2000))));
        assert!(!obstruction.contains(&entry("met2", Rect::new(2500, 100, 2800, 900))));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn shape_partly_under_pin_is_obstruction() {
        let folder = scratch("partial");
        let path = folder.join("partial.lef");
        let mut cell = sample_cell();
        cell.add(Layer::Met1, Rect::new(2000, 1500, 2200, 2000));
        write_lef(&cell, &path).unwrap();

        let library = LefLibrary::open(&path).unwrap();
        let met1 = library.macros[0].obs.iter().find(|g| g.layer_name == "met1").unwrap();
        assert!(met1.geometries.contains(&lef_rect(&Rect::new(2000, 1500, 2200, 2000))));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn output_is_byte_identical() {
        let folder = scratch("bytes");
        let cell = sample_cell();
        write_lef(&cell, &folder.join("first.lef")).unwrap();
        write_lef(&cell, &folder.join("second.lef")).unwrap();
        let first = std::fs::read(folder.join("first.lef")).unwrap();
        let second = std::fs::read(folder.join("second.lef")).unwrap();
        assert_eq!(first, second);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn outline_off_origin_fails() {
        let folder = scratch("origin");
        let path = folder.join("shifted.lef");
        let mut cell = Cell::new("shifted_latch");
        cell.add(Layer::Met1, Rect::new(100, 200, 1100, 700));
        let error = write_lef(&cell, &path).unwrap_err().to_string();
        assert!(error.contains("shifted_latch"), "{}", error);
        assert!(error.contains("x0: 100, y0: 200, x1: 1100, y1: 700"), "{}", error);
        assert!(error.contains("does not start at (0, 0)"), "{}", error);
        assert!(!path.exists());
    }

    #[test]
    fn pin_outside_outline_fails() {
        let mut cell = sample_cell();
        cell.pins[1].rects.push(Rect::new(2900, 100, 3200, 400));
        let error = write_lef(&cell, &scratch("outside").join("outside.lef")).unwrap_err().to_string();
        assert!(error.contains("out") && error.contains("outside the outline"), "{}", error);
    }
}
