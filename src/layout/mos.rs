// ============================================================================
// mos.rs  Rows of MOS fingers with shared diffusion and gate straps
// ============================================================================

use anyhow::{bail, Result};

use super::geom::{Cell, Layer, Rect};
use super::resist;
use super::rules::*;
use super::wire::{self, PAD_MET1, STRIPE_WIDTH};
use crate::spice::{Junction, Model};

// ----------------------------------------------------------------------------
// Row geometry
// ----------------------------------------------------------------------------

/// Height of a horizontal poly strap that joins gates.
pub const STRAP_HEIGHT: i64 = 170;

/// Distance from a diffusion edge to the centre of the strap on that side.
/// Gates that stop at their endcap keep poly spacing to the strap.
pub const STRAP_OFFSET: i64 = POLY_ENDCAP + POLY_SPACE + STRAP_HEIGHT / 2;

/// Width of a source or drain region between two gates.
pub const SD_WIDTH: i64 = 2 * LICON_DIFF_GATE_SPACE + LICON_SIZE;

/// Width of the diffusion beyond the outer licon column of a segment.
pub const SD_END: i64 = LICON_DIFF_ENC_END;

/// Distance from a diffusion end to the centre of a gate contact pad beyond it.
pub fn pad_offset(model: Model) -> i64 {
    let licon_space = match model {
        Model::Nfet => POLY_LICON_DIFF_SPACE,
        Model::Pfet => POLY_LICON_PDIFF_SPACE,
    };
    let stripe_edge = SD_END + LICON_SIZE / 2 - STRIPE_WIDTH / 2;
    let by_licon = licon_space + LICON_SIZE / 2;
    let by_met1 = PAD_MET1 / 2 + MET1_SPACE - stripe_edge;
    let by_poly = POLY_DIFF_SPACE + LICON_SIZE / 2 + LICON_POLY_ENC_END;
    let by_npc = NPC_DIFF_LICON_SPACE + LICON_SIZE / 2 + NPC_LICON_ENC - SD_END;
    by_licon.max(by_met1).max(by_poly).max(by_npc)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Side {
    Top,
    Bottom,
}

impl Side {
    pub fn flipped(self) -> Side {
        match self {
            Side::Top => Side::Bottom,
            Side::Bottom => Side::Top,
        }
    }
}

/// One gate to be drawn: which device it belongs to and where its strap runs.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GateSpec {
    pub device:    String,
    pub gate:      String,
    pub side:      Side,
    pub width_nm:  i64,
    pub length_nm: i64,
}

/// Items of a row from left to right. A break leaves a gap of the given
/// width in the diffusion.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Item {
    Sd(String),
    Gate(GateSpec),
    Break(i64),
}

// ----------------------------------------------------------------------------
// Half rows
// ----------------------------------------------------------------------------

/// The left half of a row, read from the outer edge towards the centre.
#[derive(Clone, Debug, Default)]
pub struct HalfRow {
    pub items: Vec<Item>,
}

impl HalfRow {
    pub fn new() -> HalfRow {
        HalfRow::default()
    }

    fn last_sd(&self) -> Option<&str> {
        match self.items.last() {
            Some(Item::Sd(net)) => Some(net),
            _ => None,
        }
    }

    fn last_width(&self) -> Option<(i64, i64)> {
        self.items.iter().rev().find_map(|item| match item {
            Item::Gate(g) => Some((g.width_nm, g.length_nm)),
            _ => None,
        })
    }

    /// Append one gate with the source or drain region that follows it.
    pub fn gate(&mut self, spec: GateSpec, left: &str, right: &str) {
        let shares = self.last_sd() == Some(left) && self.last_width().is_none_or(|(w, _)| w == spec.width_nm);
        if !shares {
            if !self.items.is_empty() {
                self.items.push(Item::Break(DIFF_SPACE));
            }
            self.items.push(Item::Sd(left.to_string()));
        }
        self.items.push(Item::Gate(spec));
        self.items.push(Item::Sd(right.to_string()));
    }

    /// Append `count` fingers of one device, alternating source and drain and
    /// starting from whichever of them the row already ends on.
    pub fn group(&mut self, spec: &GateSpec, count: usize, source: &str, drain: &str) {
        let same_width = self.last_width().is_none_or(|(w, _)| w == spec.width_nm);
        let start = if same_width && self.last_sd() == Some(drain) { drain } else { source };
        self.fingers(spec, count, start, if start == source { drain } else { source });
    }

    /// Append `count` fingers of one device so that the row ends on `last`,
    /// which must be its source or its drain.
    pub fn group_ending(&mut self, spec: &GateSpec, count: usize, source: &str, drain: &str, last: &str) {
        let other = if last == source { drain } else { source };
        let start = if count.is_multiple_of(2) { last } else { other };
        self.fingers(spec, count, start, if start == source { drain } else { source });
    }

    fn fingers(&mut self, spec: &GateSpec, count: usize, start: &str, next: &str) {
        let (mut left, mut right) = (start, next);
        for _ in 0..count {
            self.gate(spec.clone(), left, right);
            (left, right) = (right, left);
        }
    }
}

/// The full row: the left half, then its mirror image with every net and
/// device renamed by `swap`. With `flip_straps` the mirrored gates take their
/// straps on the other side, which makes the row point-symmetric instead.
/// The halves share their centre region where its net is its own mirror,
/// unless `centre_gap` asks for a gap of that width between them.
pub fn mirror_row(left: &HalfRow, swap: &dyn Fn(&str) -> String, flip_straps: bool, centre_gap: Option<i64>) -> Result<Vec<Item>> {
    let centre = match left.items.last() {
        Some(Item::Sd(net)) => net.clone(),
        _ => bail!("a half row must end on a source or drain region"),
    };
    let mut items = left.items.clone();
    match centre_gap {
        Some(gap) if gap < DIFF_SPACE => bail!("a centre gap of {gap} nm is below the diffusion spacing"),
        Some(gap) => items.push(Item::Break(gap)),
        None if swap(&centre) == centre => {
            items.pop();
        }
        None => items.push(Item::Break(DIFF_SPACE)),
    }
    for item in left.items.iter().rev() {
        items.push(match item {
            Item::Sd(net) => Item::Sd(swap(net)),
            Item::Break(gap) => Item::Break(*gap),
            Item::Gate(g) => Item::Gate(GateSpec {
                device:    swap(&g.device),
                gate:      swap(&g.gate),
                side:      if flip_straps { g.side.flipped() } else { g.side },
                width_nm:  g.width_nm,
                length_nm: g.length_nm,
            }),
        });
    }
    Ok(items)
}

// ----------------------------------------------------------------------------
// Placed rows
// ----------------------------------------------------------------------------

/// A gate after placement, with the nets and columns of the regions on
/// either side and the diffusion that it owns of each.
#[derive(Clone, Debug)]
pub struct PlacedGate {
    pub spec:           GateSpec,
    pub x0:             i64,
    pub x1:             i64,
    pub left:           String,
    pub right:          String,
    pub left_column:    usize,
    pub right_column:   usize,
    pub left_junction:  Junction,
    pub right_junction: Junction,
}

/// A contacted source or drain region.
#[derive(Clone, Debug)]
pub struct SdColumn {
    pub net:    String,
    pub x:      i64,
    pub height: i64,
}

/// A stretch of unbroken diffusion.
#[derive(Clone, Copy, Debug)]
pub struct Segment {
    pub x0:     i64,
    pub x1:     i64,
    pub height: i64,
}

/// A row placed from x = 0 with its diffusion starting at y = 0.
#[derive(Clone, Debug)]
pub struct Row {
    pub model:    Model,
    pub gates:    Vec<PlacedGate>,
    pub columns:  Vec<SdColumn>,
    pub segments: Vec<Segment>,
}

impl Row {
    pub fn place(model: Model, items: &[Item]) -> Result<Row> {
        let mut row = Row { model, gates: vec![], columns: vec![], segments: vec![] };
        let mut cursor = 0;
        let mut segment_x0 = 0;
        let mut segment_width: Option<i64> = None;
        let mut segment_columns = 0;
        let mut last_licon_x1: Option<i64> = None;
        let mut pending_gate: Option<(GateSpec, i64, i64)> = None;

        for (k, item) in items.iter().enumerate() {
            match item {
                Item::Sd(net) => {
                    let licon_x0 = match (&pending_gate, last_licon_x1) {
                        (Some((_, _, gate_x1)), _) => gate_x1 + LICON_DIFF_GATE_SPACE,
                        (None, None) => {
                            segment_x0 = cursor;
                            cursor + SD_END
                        }
                        (None, Some(_)) => bail!("row item {k}: two source or drain regions in a row"),
                    };
                    if let Some((spec, x0, x1)) = pending_gate.take() {
                        let left = row.columns.last().map(|c| c.net.clone()).unwrap_or_default();
                        row.gates.push(PlacedGate {
                            spec,
                            x0,
                            x1,
                            left,
                            right: net.clone(),
                            left_column: row.columns.len() - 1,
                            right_column: row.columns.len(),
                            left_junction: Junction::default(),
                            right_junction: Junction::default(),
                        });
                    }
                    row.columns.push(SdColumn { net: net.clone(), x: licon_x0 + LICON_SIZE / 2, height: 0 });
                    segment_columns += 1;
                    last_licon_x1 = Some(licon_x0 + LICON_SIZE);
                }
                Item::Gate(spec) => {
                    let Some(licon_x1) = last_licon_x1 else {
                        bail!("row item {k}: gate {} has no region on its left", spec.device)
                    };
                    if pending_gate.is_some() {
                        bail!("row item {k}: two gates with no region between them");
                    }
                    match segment_width {
                        Some(w) if w != spec.width_nm => {
                            bail!("row item {k}: gate {} of width {} nm in a {} nm segment", spec.device, spec.width_nm, w)
                        }
                        _ => segment_width = Some(spec.width_nm),
                    }
                    let x0 = licon_x1 + LICON_DIFF_GATE_SPACE;
                    pending_gate = Some((spec.clone(), x0, x0 + spec.length_nm));
                }
                Item::Break(gap) => {
                    if *gap < DIFF_SPACE {
                        bail!("row item {k}: a break of {gap} nm is below the diffusion spacing");
                    }
                    let end = close_segment(&mut row, segment_x0, last_licon_x1, segment_width, segment_columns, k)?;
                    cursor = end + gap;
                    segment_width = None;
                    segment_columns = 0;
                    last_licon_x1 = None;
                }
            }
            if pending_gate.is_some() && matches!(item, Item::Break(_)) {
                bail!("row item {k}: a break right after a gate");
            }
        }
        if pending_gate.is_some() {
            bail!("a row must end on a source or drain region");
        }
        close_segment(&mut row, segment_x0, last_licon_x1, segment_width, segment_columns, items.len())?;
        row.assign_junctions();
        Ok(row)
    }

    /// Give each gate the diffusion on either side of it. A region between
    /// two gates is split evenly between them, and a region at the end of a
    /// segment belongs wholly to its one gate. A region's perimeter counts
    /// all four of its edges, gate edges included, which is how Magic
    /// assigns the diffusion of a drawn finger to its terminals.
    fn assign_junctions(&mut self) {
        let segment_of = |x: i64| self.segments.iter().copied().find(|s| s.x0 <= x && x <= s.x1);
        let count = self.gates.len();
        for k in 0..count {
            let (x0, x1, width) = (self.gates[k].x0, self.gates[k].x1, self.gates[k].spec.width_nm);
            let Some(segment) = segment_of(x0) else { continue };
            let before = (k > 0 && self.gates[k - 1].x1 >= segment.x0).then(|| self.gates[k - 1].x1);
            let after = (k + 1 < count && self.gates[k + 1].x0 <= segment.x1).then(|| self.gates[k + 1].x0);
            self.gates[k].left_junction = region(x0 - before.unwrap_or(segment.x0), width, before.is_some());
            self.gates[k].right_junction = region(after.unwrap_or(segment.x1) - x1, width, after.is_some());
        }
    }

    pub fn x0(&self) -> i64 {
        self.segments.iter().map(|s| s.x0).min().unwrap_or(0)
    }

    pub fn x1(&self) -> i64 {
        self.segments.iter().map(|s| s.x1).max().unwrap_or(0)
    }

    /// Tallest finger of the row, which sets the strap heights.
    pub fn height(&self) -> i64 {
        self.segments.iter().map(|s| s.height).max().unwrap_or(0)
    }

    /// Move the row sideways.
    pub fn shift(&mut self, dx: i64) {
        for g in &mut self.gates {
            g.x0 += dx;
            g.x1 += dx;
        }
        for c in &mut self.columns {
            c.x += dx;
        }
        for s in &mut self.segments {
            s.x0 += dx;
            s.x1 += dx;
        }
    }

    /// Draw diffusion, implant, gates and source and drain contacts up to
    /// mcon, with the diffusion starting at `y`. Returns, for each column,
    /// the span of its mcons.
    pub fn draw(&self, cell: &mut Cell, y: i64) -> Vec<Rect> {
        let (implant, enclosure) = match self.model {
            Model::Nfet => (Layer::Nsdm, NSDM_DIFF_ENC),
            Model::Pfet => (Layer::Psdm, PSDM_DIFF_ENC),
        };
        for s in &self.segments {
            cell.add(Layer::Diff, Rect::new(s.x0, y, s.x1, y + s.height));
        }
        cell.add(implant, Rect::new(self.x0(), y, self.x1(), y + self.height()).grow(enclosure));

        let top_strap = y + self.height() + STRAP_OFFSET;
        let bottom_strap = y - STRAP_OFFSET;
        for g in &self.gates {
            let height = g.spec.width_nm;
            let y0 = match g.spec.side {
                Side::Bottom => bottom_strap - STRAP_HEIGHT / 2,
                Side::Top => y - POLY_ENDCAP,
            };
            let y1 = match g.spec.side {
                Side::Top => top_strap + STRAP_HEIGHT / 2,
                Side::Bottom => y + height + POLY_ENDCAP,
            };
            let start = cell.shapes.len();
            cell.add(Layer::Poly, Rect::new(g.x0, y0, g.x1, y1));
            cell.name_since(start, &g.spec.gate);
        }

        let mut mcon_spans = vec![];
        for c in &self.columns {
            let start = cell.shapes.len();
            let licons = wire::cut_column(
                cell,
                Layer::Licon,
                LICON_SIZE,
                LICON_SPACE,
                c.x,
                y + LICON_DIFF_ENC,
                y + c.height - LICON_DIFF_ENC,
            );
            let li = column_li(wire::span(&licons));
            cell.add(Layer::Li1, li);
            let mcons = wire::cut_column(cell, Layer::Mcon, MCON_SIZE, MCON_SPACE, c.x, li.y0 + LI_MCON_ENC, li.y1 - LI_MCON_ENC);
            cell.name_since(start, &c.net);
            mcon_spans.push(wire::span(&mcons));
        }
        mcon_spans
    }

    /// Gates beside column `k`: one at a segment end, two where the column
    /// is shared.
    pub fn column_gates(&self, k: usize) -> usize {
        self.gates.iter().filter(|g| g.left_column == k || g.right_column == k).count()
    }

    /// Resistance in ohms from column `k` to the gate edges beside it: its
    /// licon cuts on the diffusion and its mcon cuts in parallel, and the
    /// diffusion between the licons and each gate edge, those of a shared
    /// column in parallel. Current enters li1 and met1 along the whole
    /// column, so li1 and the stripe above are left to the wiring.
    pub fn column_ohm(&self, k: usize) -> f64 {
        let column = &self.columns[k];
        let (licons, mcons) = contact_cuts(column.height);
        let edges = self.column_gates(k).max(1) as f64;
        let diffusion = resist::diff_sheet_ohm(self.model) * LICON_DIFF_GATE_SPACE as f64 / column.height as f64 / edges;
        resist::diff_contact_ohm(self.model) / licons as f64 + resist::mcon_ohm() / mcons as f64 + diffusion
    }

    /// Centre height of the strap on one side, for a row drawn at `y`.
    pub fn strap_y(&self, y: i64, side: Side) -> i64 {
        match side {
            Side::Top => y + self.height() + STRAP_OFFSET,
            Side::Bottom => y - STRAP_OFFSET,
        }
    }
}

/// The li1 of a contact column over the span of its licons, grown to the
/// least li1 area.
fn column_li(licons: Rect) -> Rect {
    let li = licons.grow_xy(LI_LICON_ENC, LI_LICON_ENC_END);
    if li.area() >= LI_AREA {
        return li;
    }
    let extra = wire::snap_down((LI_AREA / li.width() - li.height() + 2 * GRID) / 2);
    li.grow_xy(0, extra)
}

/// Licon and mcon cuts that `Row::draw` places in a contact column of a
/// finger `height` nm wide.
pub fn contact_cuts(height: i64) -> (i64, i64) {
    let length = height - 2 * LICON_DIFF_ENC;
    let licons = wire::cut_count(length, LICON_SIZE, LICON_SPACE).max(1);
    let span = licons * LICON_SIZE + (licons - 1) * LICON_SPACE;
    let li = column_li(Rect::new(0, 0, LICON_SIZE, span));
    let mcons = wire::cut_count(li.height() - 2 * LI_MCON_ENC, MCON_SIZE, MCON_SPACE).max(1);
    (licons, mcons)
}

/// The share of a region `length` nm long across a finger `width` nm wide
/// that one gate owns, half of it when `shared` with the next gate.
fn region(length: i64, width: i64, shared: bool) -> Junction {
    let whole = Junction { area_nm2: length * width, perimeter_nm: 2 * (length + width) };
    if shared {
        Junction { area_nm2: whole.area_nm2 / 2, perimeter_nm: whole.perimeter_nm / 2 }
    } else {
        whole
    }
}

fn close_segment(row: &mut Row, x0: i64, licon_x1: Option<i64>, width: Option<i64>, columns: usize, k: usize) -> Result<i64> {
    let Some(licon_x1) = licon_x1 else { bail!("row item {k}: an empty diffusion segment") };
    let Some(height) = width else { bail!("row item {k}: a diffusion segment with no gate") };
    let x1 = licon_x1 + SD_END;
    let first = row.columns.len() - columns;
    for c in &mut row.columns[first..] {
        c.height = height;
    }
    row.segments.push(Segment { x0, x1, height });
    Ok(x1)
}

// ----------------------------------------------------------------------------
// Gate straps and contact pads
// ----------------------------------------------------------------------------

/// A poly strap from x0 to x1 centred on y, with a contact pad at each x of
/// `pads`. Each pad climbs licon, li1 and mcon to a square of met1; the vias
/// above are the caller's.
pub fn strap(cell: &mut Cell, x0: i64, x1: i64, y: i64, pads: &[i64]) {
    cell.add(Layer::Poly, Rect::new(x0, y - STRAP_HEIGHT / 2, x1, y - STRAP_HEIGHT / 2 + STRAP_HEIGHT));
    for &x in pads {
        let licon = Rect::centred(x, y, LICON_SIZE, LICON_SIZE);
        cell.add(Layer::Licon, licon);
        cell.add(Layer::Poly, licon.grow_xy(LICON_POLY_ENC_END, LICON_POLY_ENC));
        cell.add(Layer::Npc, licon.grow(NPC_LICON_ENC));
        cell.add(Layer::Li1, licon.grow_xy(LI_LICON_ENC, LI_LICON_ENC_END));
        cell.add(Layer::Mcon, Rect::centred(x, y, MCON_SIZE, MCON_SIZE));
        cell.add(Layer::Met1, Rect::centred(x, y, PAD_MET1, PAD_MET1));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec(device: &str, gate: &str, width_nm: i64) -> GateSpec {
        GateSpec { device: device.into(), gate: gate.into(), side: Side::Bottom, width_nm, length_nm: 150 }
    }

    fn swap(net: &str) -> String {
        match net {
            "A" => "B".into(),
            "B" => "A".into(),
            "MA" => "MB".into(),
            "MB" => "MA".into(),
            other => other.into(),
        }
    }

    #[test]
    fn groups_share_diffusion_where_nets_allow() {
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 3, "S", "A");
        half.group(&spec("MB", "G", 1000), 2, "S", "A");
        let row = Row::place(Model::Nfet, &half.items).unwrap();
        assert_eq!(row.segments.len(), 1);
        let nets: Vec<&str> = row.columns.iter().map(|c| c.net.as_str()).collect();
        assert_eq!(nets, ["S", "A", "S", "A", "S", "A"]);
    }

    #[test]
    fn a_group_can_end_on_its_drain() {
        for count in 1..5 {
            let mut half = HalfRow::new();
            half.group_ending(&spec("MA", "G", 1000), count, "S", "A", "A");
            assert_eq!(half.items.last(), Some(&Item::Sd("A".into())), "{count} fingers");
        }
    }

    #[test]
    fn unequal_widths_break_the_diffusion() {
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 1, "S", "A");
        half.group(&spec("MB", "G", 500), 1, "A", "S");
        let row = Row::place(Model::Nfet, &half.items).unwrap();
        assert_eq!(row.segments.len(), 2);
        assert!(row.segments[1].x0 - row.segments[0].x1 >= DIFF_SPACE);
    }

    #[test]
    fn mirror_merges_a_shared_centre_and_breaks_otherwise() {
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 2, "S", "A");
        let items = mirror_row(&half, &swap, false, None).unwrap();
        let row = Row::place(Model::Nfet, &items).unwrap();
        assert_eq!(row.segments.len(), 1);
        assert_eq!(row.gates.len(), 4);
        assert_eq!(row.gates[3].spec.device, "MB");

        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 1, "S", "A");
        let items = mirror_row(&half, &swap, true, None).unwrap();
        let row = Row::place(Model::Nfet, &items).unwrap();
        assert_eq!(row.segments.len(), 2);
        assert_eq!(row.gates[1].spec.side, Side::Top);
        assert_eq!((row.gates[1].left.as_str(), row.gates[1].right.as_str()), ("B", "S"));

        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 2, "S", "A");
        let items = mirror_row(&half, &swap, false, Some(1000)).unwrap();
        let row = Row::place(Model::Nfet, &items).unwrap();
        assert_eq!(row.segments.len(), 2);
        assert_eq!(row.segments[1].x0 - row.segments[0].x1, 1000);
        assert!(mirror_row(&half, &swap, false, Some(DIFF_SPACE - GRID)).is_err());
    }

    #[test]
    fn neighbouring_stripes_and_gates_keep_their_spacing() {
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 420), 4, "S", "A");
        let row = Row::place(Model::Nfet, &half.items).unwrap();
        for pair in row.columns.windows(2) {
            assert!(pair[1].x - pair[0].x >= STRIPE_WIDTH + MET1_SPACE);
        }
        for pair in row.gates.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= POLY_SPACE);
        }
        assert!(SD_END + LICON_SIZE + LICON_DIFF_GATE_SPACE >= DIFF_EXT);
    }

    #[test]
    fn a_lone_finger_owns_both_end_regions() {
        // licon.5c 60 + licon.1 170 + licon.11 55 = 285 nm of diffusion on
        // either side of an 840 nm finger: 285 x 840 nm², 2 x (285 + 840) nm
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 840), 1, "S", "A");
        let row = Row::place(Model::Pfet, &half.items).unwrap();
        let end = Junction { area_nm2: 239_400, perimeter_nm: 2250 };
        assert_eq!((row.gates[0].left_junction, row.gates[0].right_junction), (end, end));
    }

    #[test]
    fn two_fingers_split_the_region_that_they_share() {
        // the shared region is 55 + 170 + 55 = 280 nm long; each finger of
        // 1000 nm owns half of 280 x 1000 nm² and of 2 x (280 + 1000) nm
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 2, "S", "A");
        let row = Row::place(Model::Nfet, &half.items).unwrap();
        let end = Junction { area_nm2: 285_000, perimeter_nm: 2570 };
        let shared = Junction { area_nm2: 140_000, perimeter_nm: 1280 };
        assert_eq!((row.gates[0].left_junction, row.gates[0].right_junction), (end, shared));
        assert_eq!((row.gates[1].left_junction, row.gates[1].right_junction), (shared, end));
    }

    #[test]
    fn junctions_add_up_to_the_drawn_diffusion() {
        // a break and a mirrored centre gap, with unequal widths
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 3, "S", "A");
        half.group(&spec("MC", "G", 420), 2, "S", "A");
        let items = mirror_row(&half, &swap, false, Some(1000)).unwrap();
        let row = Row::place(Model::Nfet, &items).unwrap();
        let drawn: i64 = row.segments.iter().map(|s| (s.x1 - s.x0) * s.height).sum::<i64>()
            - row.gates.iter().map(|g| (g.x1 - g.x0) * g.spec.width_nm).sum::<i64>();
        let owned: i64 = row.gates.iter().map(|g| g.left_junction.area_nm2 + g.right_junction.area_nm2).sum();
        assert_eq!(owned, drawn);
    }

    #[test]
    fn malformed_rows_fail() {
        let gate = Item::Gate(spec("MA", "G", 1000));
        assert!(Row::place(Model::Nfet, &[gate.clone(), Item::Sd("S".into())]).is_err());
        assert!(Row::place(Model::Nfet, &[Item::Sd("S".into()), gate.clone()]).is_err());
        assert!(Row::place(Model::Nfet, &[Item::Sd("S".into()), Item::Sd("A".into())]).is_err());
        assert!(Row::place(Model::Nfet, &[Item::Sd("S".into())]).is_err());
    }

    #[test]
    fn contact_cuts_are_the_drawn_ones() {
        for width in (420..=5000).step_by(10) {
            let mut half = HalfRow::new();
            half.group(&spec("MA", "G", width), 2, "S", "A");
            let row = Row::place(Model::Nfet, &half.items).unwrap();
            let mut cell = Cell::new("t");
            row.draw(&mut cell, 0);
            let (licons, mcons) = contact_cuts(width);
            for c in &row.columns {
                let count = |layer| cell.shapes.iter().filter(|s| s.layer == layer && s.rect.x0 < c.x && c.x < s.rect.x1).count() as i64;
                assert_eq!((count(Layer::Licon), count(Layer::Mcon)), (licons, mcons), "{width} nm");
            }
        }
    }

    #[test]
    fn column_resistance_by_hand() {
        // A 1 um nfet column holds 3 licons (920 nm between the enclosures)
        // and 3 mcons on its 1010 nm li1: 185 / 3 + 9.3 / 3 ohm, with 120
        // ohm/sq over 55 nm of 1 um diffusion to each gate edge.
        assert_eq!(contact_cuts(1000), (3, 3));
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 2, "S", "A");
        let row = Row::place(Model::Nfet, &half.items).unwrap();
        assert_eq!((row.column_gates(0), row.column_gates(1)), (1, 2));
        let contacts = 185.0 / 3.0 + 9.3 / 3.0;
        assert!((row.column_ohm(0) - (contacts + 120.0 * 0.055)).abs() < 1e-9);
        assert!((row.column_ohm(1) - (contacts + 120.0 * 0.055 / 2.0)).abs() < 1e-9);

        // a 0.42 um pfet finger has one licon and one mcon
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 420), 1, "S", "A");
        let row = Row::place(Model::Pfet, &half.items).unwrap();
        assert_eq!(contact_cuts(420), (1, 1));
        assert!((row.column_ohm(0) - (585.0 + 9.3 + 197.0 * 0.055 / 0.42)).abs() < 1e-9);
    }

    #[test]
    fn gates_name_the_columns_beside_them() {
        let mut half = HalfRow::new();
        half.group(&spec("MA", "G", 1000), 2, "S", "A");
        half.group(&spec("MB", "G", 500), 1, "S", "A");
        let row = Row::place(Model::Nfet, &half.items).unwrap();
        for g in &row.gates {
            assert_eq!(row.columns[g.left_column].net, g.left);
            assert_eq!(row.columns[g.right_column].net, g.right);
            assert!(row.columns[g.left_column].x < g.x0 && g.x1 < row.columns[g.right_column].x);
        }
        assert_eq!(row.columns.len(), 5);
        assert_eq!((row.gates[2].left_column, row.gates[2].right_column), (3, 4));
    }
}
