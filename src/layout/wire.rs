// ============================================================================
// wire.rs  Contacts, vias, tracks, trunks and tap rails
// ============================================================================

use super::geom::{Cell, Layer, Rect};
use super::rules::*;

// ----------------------------------------------------------------------------
// Derived wiring sizes
// ----------------------------------------------------------------------------

/// Width of a met1 stripe that carries mcons and via1 cuts.
pub const STRIPE_WIDTH: i64 = max(VIA_SIZE + 2 * MET1_VIA_ENC, MCON_SIZE + 2 * MET1_MCON_ENC);

/// Height of a met2 track that lands via1 and via2 cuts.
pub const TRACK_HEIGHT: i64 = max(VIA_SIZE + 2 * MET2_VIA_ENC, VIA2_SIZE + 2 * MET2_VIA2_ENC);

/// Centre pitch of met2 tracks.
pub const TRACK_PITCH: i64 = TRACK_HEIGHT + MET2_SPACE;

/// Width of a met3 trunk that lands via2 cuts.
pub const TRUNK_WIDTH: i64 = max(VIA2_SIZE + 2 * MET3_VIA2_ENC, MET3_WIDTH);

/// Centre pitch of met3 trunks.
pub const TRUNK_PITCH: i64 = TRUNK_WIDTH + MET3_SPACE;

/// Side of the square met1 pad of a gate contact.
pub const PAD_MET1: i64 = max(VIA_SIZE + 2 * MET1_VIA_ENC_END, MCON_SIZE + 2 * MET1_MCON_ENC_END);

/// Height of a tap rail in met1.
pub const RAIL_HEIGHT: i64 = 480;

/// Height of the tap under a rail or strip, one licon row with its end
/// enclosure above and below.
pub const TAP_HEIGHT: i64 = LICON_SIZE + 2 * LICON_TAP_ENC_END;

pub const fn max(a: i64, b: i64) -> i64 {
    if a > b {
        a
    } else {
        b
    }
}

/// Count of cuts of size `size` at spacing `space` that fit in `length`.
pub fn cut_count(length: i64, size: i64, space: i64) -> i64 {
    if length < size {
        0
    } else {
        (length + space) / (size + space)
    }
}

/// Starting offsets of `count` cuts centred in `length`, kept on the grid.
pub fn cut_offsets(length: i64, count: i64, size: i64, space: i64) -> Vec<i64> {
    let span = count * size + (count - 1) * space;
    let start = snap_down((length - span) / 2);
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// Round down to the manufacturing grid.
pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

// ----------------------------------------------------------------------------
// Cut columns
// ----------------------------------------------------------------------------

/// A column of cuts centred on x, spread over y0..y1; returns the cut rects.
pub fn cut_column(cell: &mut Cell, layer: Layer, size: i64, space: i64, x: i64, y0: i64, y1: i64) -> Vec<Rect> {
    let count = cut_count(y1 - y0, size, space).max(1);
    let rects: Vec<Rect> = cut_offsets(y1 - y0, count, size, space)
        .into_iter()
        .map(|dy| Rect::new(x - size / 2, y0 + dy, x - size / 2 + size, y0 + dy + size))
        .collect();
    for r in &rects {
        cell.add(layer, *r);
    }
    rects
}

/// A row of cuts centred on y, spread over x0..x1; returns the cut rects.
pub fn cut_row(cell: &mut Cell, layer: Layer, size: i64, space: i64, x0: i64, x1: i64, y: i64) -> Vec<Rect> {
    let count = cut_count(x1 - x0, size, space).max(1);
    let rects: Vec<Rect> = cut_offsets(x1 - x0, count, size, space)
        .into_iter()
        .map(|dx| Rect::new(x0 + dx, y - size / 2, x0 + dx + size, y - size / 2 + size))
        .collect();
    for r in &rects {
        cell.add(layer, *r);
    }
    rects
}

/// Bounding box of a set of rects.
pub fn span(rects: &[Rect]) -> Rect {
    rects.iter().skip(1).fold(rects[0], |b, r| b.union(r))
}

// ----------------------------------------------------------------------------
// Vias
// ----------------------------------------------------------------------------

/// A via1 cut centred on a point; the metals around it are drawn by the caller.
pub fn via1(cell: &mut Cell, x: i64, y: i64) {
    cell.add(Layer::Via, Rect::centred(x, y, VIA_SIZE, VIA_SIZE));
}

/// A via2 cut centred on a point.
pub fn via2(cell: &mut Cell, x: i64, y: i64) {
    cell.add(Layer::Via2, Rect::centred(x, y, VIA2_SIZE, VIA2_SIZE));
}

/// A met2 track from x0 to x1 at height y, long enough to enclose end cuts at x0 and x1.
pub fn track(cell: &mut Cell, x0: i64, x1: i64, y: i64) -> Rect {
    let reach = max(VIA_SIZE / 2 + MET2_VIA_ENC_END, VIA2_SIZE / 2 + MET2_VIA2_ENC_END);
    let rect = Rect::new(x0.min(x1) - reach, y - TRACK_HEIGHT / 2, x0.max(x1) + reach, y + TRACK_HEIGHT / 2);
    cell.add(Layer::Met2, rect);
    rect
}

/// A met3 trunk at x from y0 to y1, enclosing via2 cuts at both ends.
pub fn trunk(y0: i64, y1: i64, x: i64) -> Rect {
    let reach = VIA2_SIZE / 2 + MET3_VIA2_ENC_END;
    Rect::new(x - TRUNK_WIDTH / 2, y0.min(y1) - reach, x - TRUNK_WIDTH / 2 + TRUNK_WIDTH, y0.max(y1) + reach)
}

// ----------------------------------------------------------------------------
// Tap rails
// ----------------------------------------------------------------------------

/// Substrate or well tap under a met1 rail centred on y, from x0 to x1.
/// The implant and the rail reach `reach` beyond the tap, to the cell edge,
/// so that cells placed side by side share them. Returns the met1 rail.
pub fn tap_rail(cell: &mut Cell, ntap: bool, x0: i64, x1: i64, y: i64, reach: i64) -> Rect {
    tap_strip(cell, ntap, (x0, x1, reach), y, RAIL_HEIGHT, reach)
}

/// Substrate or well tap between rows: a strip of met1 `met1_height` tall
/// over it, with the implant `implant_y` above and below the tap and, like
/// a rail, out to the cell edge `reach` beyond its ends. Returns the met1.
pub fn tap_strip(cell: &mut Cell, ntap: bool, (x0, x1, reach): (i64, i64, i64), y: i64, met1_height: i64, implant_y: i64) -> Rect {
    let tap = Rect::new(x0, y - TAP_HEIGHT / 2, x1, y - TAP_HEIGHT / 2 + TAP_HEIGHT);
    cell.add(Layer::Tap, tap);
    let implant = if ntap { Layer::Nsdm } else { Layer::Psdm };
    let enclosure = if ntap { NSDM_DIFF_ENC } else { PSDM_DIFF_ENC };
    cell.add(implant, tap.grow_xy(enclosure.max(reach), enclosure.max(implant_y)));

    let licons = cut_row(cell, Layer::Licon, LICON_SIZE, LICON_SPACE, x0 + LICON_TAP_ENC_END, x1 - LICON_TAP_ENC_END, y);
    let licon_span = span(&licons);
    let li = licon_span.grow_xy(LI_LICON_ENC_END, LI_LICON_ENC);
    cell.add(Layer::Li1, li);
    cut_row(cell, Layer::Mcon, MCON_SIZE, MCON_SPACE, li.x0 + LI_MCON_ENC, li.x1 - LI_MCON_ENC, y);

    let metal = Rect::new(x0 - reach, y - met1_height / 2, x1 + reach, y - met1_height / 2 + met1_height);
    cell.add(Layer::Met1, metal);
    metal
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn derived_sizes_enclose_their_cuts() {
        assert!(STRIPE_WIDTH >= VIA_SIZE + 2 * MET1_VIA_ENC);
        assert!(STRIPE_WIDTH >= MCON_SIZE + 2 * MET1_MCON_ENC);
        assert!(TRACK_HEIGHT >= VIA2_SIZE + 2 * MET2_VIA2_ENC);
        assert!(TRUNK_WIDTH >= MET3_WIDTH);
        for v in [STRIPE_WIDTH, TRACK_HEIGHT, TRUNK_WIDTH, PAD_MET1, RAIL_HEIGHT] {
            assert_eq!(v % (2 * GRID), 0, "{v} halves off the grid");
        }
    }

    #[test]
    fn cuts_fit_and_stay_on_the_grid() {
        assert_eq!(cut_count(169, 170, 170), 0);
        assert_eq!(cut_count(170, 170, 170), 1);
        assert_eq!(cut_count(509, 170, 170), 1);
        assert_eq!(cut_count(510, 170, 170), 2);
        let offsets = cut_offsets(600, 2, 170, 170);
        assert_eq!(offsets, vec![45, 385]);
        assert!(offsets.iter().all(|v| v % GRID == 0));
    }
}
