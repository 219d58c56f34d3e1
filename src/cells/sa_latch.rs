// ============================================================================
// sa_latch.rs  StrongARM latch sense amplifier: sizes, netlist, drawing
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::layout::geom::{Cell, Layer, Pin, PinDirection, PinUse, Rect};
use crate::layout::mos::{self, GateSpec, HalfRow, Row, Side};
use crate::layout::rules::*;
use crate::layout::wire::{self, PAD_MET1, RAIL_HEIGHT, STRIPE_WIDTH, TAP_HEIGHT, TRACK_HEIGHT, TRACK_PITCH, TRUNK_PITCH, TRUNK_WIDTH};
use crate::layout::resist;
use crate::resistance::{self, Group, Network, Resistor};
use crate::spice::{self, Finger, Junctions, Model};
use crate::wiring::{self, Route, Wiring};

pub const CELL: &str = "sa_latch";
pub const PORTS: [&str; 7] = ["CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS"];

// ----------------------------------------------------------------------------
// Sizes
// ----------------------------------------------------------------------------

pub const GRID_NM:         i64        = 10;
pub const WIDTH_RANGE_NM:  (i64, i64) = (GATE_MIN_W, 5000);
pub const LENGTH_RANGE_NM: (i64, i64) = (150, 1000);
pub const MAX_FINGERS:     usize      = 32;

/// Device groups in the order of the design file.
pub const GROUPS: [&str; 5] = ["tail", "input", "latch_n", "latch_p", "reset"];

/// One device group: finger width, finger count and length.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DeviceSize {
    pub width_nm:  i64,
    pub fingers:   usize,
    pub length_nm: i64,
}

/// Sizes of the latch. Input, latch and reset counts are per side or per
/// switch; the tail count is the total.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub tail:    DeviceSize,
    pub input:   DeviceSize,
    pub latch_n: DeviceSize,
    pub latch_p: DeviceSize,
    pub reset:   DeviceSize,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SizeEntry {
    finger_width_um: f64,
    fingers:         i64,
    length_um:       f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    cell:    String,
    tail:    SizeEntry,
    input:   SizeEntry,
    latch_n: SizeEntry,
    latch_p: SizeEntry,
    reset:   SizeEntry,
}

/// Nanometres from microns, which must lie on the 10 nm sizing grid.
fn grid_nm(value_um: f64, what: &str) -> Result<i64> {
    let nm = value_um * 1000.0;
    if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 || nm.round() as i64 % GRID_NM != 0 {
        bail!("{what} = {value_um} um is off the {GRID_NM} nm grid");
    }
    Ok(nm.round() as i64)
}

impl SizeEntry {
    fn check(&self, group: &str) -> Result<DeviceSize> {
        let width_nm = grid_nm(self.finger_width_um, &format!("[{group}] finger_width_um"))?;
        let length_nm = grid_nm(self.length_um, &format!("[{group}] length_um"))?;
        if self.fingers < 1 || self.fingers > MAX_FINGERS as i64 {
            bail!("[{group}] fingers = {} lies outside 1 to {MAX_FINGERS}", self.fingers);
        }
        let size = DeviceSize { width_nm, fingers: self.fingers as usize, length_nm };
        size.check(group)?;
        Ok(size)
    }
}

impl DeviceSize {
    /// Hold one group to the grid and the ranges that every drawing accepts.
    pub fn check(&self, group: &str) -> Result<()> {
        for (what, nm) in [("finger_width_um", self.width_nm), ("length_um", self.length_nm)] {
            if nm % GRID_NM != 0 {
                bail!("[{group}] {what} = {} um is off the {GRID_NM} nm grid", spice::microns(nm));
            }
        }
        if self.width_nm < WIDTH_RANGE_NM.0 || self.width_nm > WIDTH_RANGE_NM.1 {
            bail!(
                "[{group}] finger_width_um = {} um lies outside {} to {} um",
                spice::microns(self.width_nm),
                spice::microns(WIDTH_RANGE_NM.0),
                spice::microns(WIDTH_RANGE_NM.1)
            );
        }
        if self.length_nm < LENGTH_RANGE_NM.0 || self.length_nm > LENGTH_RANGE_NM.1 {
            bail!(
                "[{group}] length_um = {} um lies outside {} to {} um",
                spice::microns(self.length_nm),
                spice::microns(LENGTH_RANGE_NM.0),
                spice::microns(LENGTH_RANGE_NM.1)
            );
        }
        if self.fingers < 1 || self.fingers > MAX_FINGERS {
            bail!("[{group}] fingers = {} lies outside 1 to {MAX_FINGERS}", self.fingers);
        }
        Ok(())
    }
}

impl Sizes {
    /// Read and check a design file.
    pub fn load(path: &Path) -> Result<Sizes> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
        Sizes::parse(&text).with_context(|| format!("design file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Sizes> {
        let file: DesignFile = toml::from_str(text).context("not a valid sense amplifier design")?;
        if file.cell != CELL {
            bail!("cell = \"{}\", expected \"{CELL}\"", file.cell);
        }
        let sizes = Sizes {
            tail:    file.tail.check("tail")?,
            input:   file.input.check("input")?,
            latch_n: file.latch_n.check("latch_n")?,
            latch_p: file.latch_p.check("latch_p")?,
            reset:   file.reset.check("reset")?,
        };
        sizes.check()?;
        Ok(sizes)
    }

    /// Hold sizes from any source to the rules of the design file: every
    /// group on the grid and in range, and the finger counts that let the
    /// input pair interdigitate and the halves mirror.
    pub fn check(&self) -> Result<()> {
        for (group, size) in self.groups() {
            size.check(group)?;
        }
        if !self.input.fingers.is_multiple_of(2) || self.input.fingers < 4 {
            bail!("[input] fingers = {} must be even and at least 4, so that the pair interdigitates", self.input.fingers);
        }
        if !self.tail.fingers.is_multiple_of(2) {
            bail!("[tail] fingers = {} must be even so that the halves mirror", self.tail.fingers);
        }
        Ok(())
    }

    /// The groups with their names, in the order of `GROUPS`.
    pub fn groups(&self) -> [(&'static str, DeviceSize); 5] {
        [("tail", self.tail), ("input", self.input), ("latch_n", self.latch_n), ("latch_p", self.latch_p), ("reset", self.reset)]
    }

    /// Sizes from groups in the order of `GROUPS`.
    pub fn from_groups(groups: [DeviceSize; 5]) -> Sizes {
        let [tail, input, latch_n, latch_p, reset] = groups;
        Sizes { tail, input, latch_n, latch_p, reset }
    }
}

// ----------------------------------------------------------------------------
// Finger list, shared by the netlist and the drawing
// ----------------------------------------------------------------------------

/// Device groups as (name, model, drain, gate, source, size, count).
fn devices(s: &Sizes) -> Vec<(&'static str, Model, &'static str, &'static str, &'static str, DeviceSize, usize)> {
    vec![
        ("MTAIL", Model::Nfet, "TAIL", "CLK", "VSS", s.tail, s.tail.fingers),
        ("MINP", Model::Nfet, "DP", "INP", "TAIL", s.input, s.input.fingers),
        ("MINN", Model::Nfet, "DN", "INN", "TAIL", s.input, s.input.fingers),
        ("MDUM", Model::Nfet, "TAIL", "VSS", "VSS", s.input, 2),
        ("MNLN", Model::Nfet, "OUTN", "OUTP", "DP", s.latch_n, s.latch_n.fingers),
        ("MNLP", Model::Nfet, "OUTP", "OUTN", "DN", s.latch_n, s.latch_n.fingers),
        ("MPLN", Model::Pfet, "OUTN", "OUTP", "VDD", s.latch_p, s.latch_p.fingers),
        ("MPLP", Model::Pfet, "OUTP", "OUTN", "VDD", s.latch_p, s.latch_p.fingers),
        ("MRON", Model::Pfet, "OUTN", "CLK", "VDD", s.reset, s.reset.fingers),
        ("MROP", Model::Pfet, "OUTP", "CLK", "VDD", s.reset, s.reset.fingers),
        ("MRDP", Model::Pfet, "DP", "CLK", "VDD", s.reset, s.reset.fingers),
        ("MRDN", Model::Pfet, "DN", "CLK", "VDD", s.reset, s.reset.fingers),
    ]
}

fn body(model: Model) -> &'static str {
    match model {
        Model::Nfet => "VSS",
        Model::Pfet => "VDD",
    }
}

/// Every finger of the latch, one netlist instance each.
pub fn fingers(sizes: &Sizes) -> Vec<Finger> {
    let mut list = vec![];
    for (name, model, drain, gate, source, size, count) in devices(sizes) {
        for k in 0..count {
            list.push(Finger {
                name:      format!("{name}_{k}"),
                model,
                drain:     drain.into(),
                gate:      gate.into(),
                source:    source.into(),
                body:      body(model).into(),
                width_nm:  size.width_nm,
                length_nm: size.length_nm,
                junctions: None,
            });
        }
    }
    list
}

/// Every finger of the latch with the drain and source diffusion that the
/// drawing gives it. The k-th drawn finger of a device takes the k-th name.
pub fn fingers_with_junctions(sizes: &Sizes, drawn: &[Finger]) -> Result<Vec<Finger>> {
    let mut list = fingers(sizes);
    for f in &mut list {
        let Some(d) = drawn.iter().find(|d| d.name == f.name) else { bail!("finger {} is not drawn", f.name) };
        let Some(j) = d.junctions else { bail!("drawn finger {} has no diffusion", f.name) };
        f.junctions = Some(if d.drain == f.drain && d.source == f.source {
            j
        } else if d.drain == f.source && d.source == f.drain {
            Junctions { drain: j.source, source: j.drain }
        } else {
            bail!("drawn finger {} joins {} and {}, not {} and {}", f.name, d.drain, d.source, f.drain, f.source);
        });
    }
    Ok(list)
}

/// Schematic netlist of the latch, with the drawn junctions.
pub fn netlist(sizes: &Sizes, drawn: &[Finger], design: &str) -> Result<String> {
    let header = vec![
        "=".repeat(76),
        format!("{CELL}.spice  StrongARM latch sense amplifier, one instance per finger"),
        format!("Generated by madlatch build from {design}; edit the sizes there."),
        "Drain and source areas and perimeters are those of the drawn diffusion.".to_string(),
        "=".repeat(76),
    ];
    Ok(spice::subckt(CELL, &PORTS, &fingers_with_junctions(sizes, drawn)?, "", &header))
}

/// Nets of the latch: its ports, then its inner nets.
pub fn nets() -> Vec<&'static str> {
    let mut list = PORTS.to_vec();
    list.extend(["DP", "DN", "TAIL"]);
    list
}

/// The supplies, which also stand for the substrate and well in the wiring.
pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Junction totals by net and flavour in µm² and µm that the sizing netlist
/// books for the drawing, and its count of fingers.
pub fn booked_junctions(sizes: &Sizes, drawing: &Drawing) -> Result<(wiring::JunctionTotals, usize)> {
    let list = fingers_with_junctions(sizes, &drawing.fingers)?;
    let mut totals = wiring::JunctionTotals::new();
    for f in &list {
        let Some(j) = f.junctions else { bail!("finger {} has no junctions", f.name) };
        for (net, side) in [(&f.drain, j.drain), (&f.source, j.source)] {
            let total = totals.entry((net.clone(), f.model)).or_insert((0.0, 0.0));
            total.0 += side.area_nm2 as f64 / 1e6;
            total.1 += side.perimeter_nm as f64 / 1e3;
        }
    }
    Ok((totals, list.len()))
}

/// Hold the junctions of the sizing netlist against the extracted netlist
/// of the same drawing: the same count of devices and, on every net and
/// flavour, the same total area and perimeter within 0.5%. Returns the
/// largest difference as a fraction.
pub fn check_junctions(sizes: &Sizes, drawing: &Drawing, extracted: &str) -> Result<f64> {
    let (found, devices) = wiring::read_junctions(extracted, CELL, &nets())?;
    let (booked, fingers) = booked_junctions(sizes, drawing)?;
    if devices != fingers {
        bail!("the extracted netlist holds {devices} devices where the drawing has {fingers} fingers");
    }
    wiring::compare_junctions(&found, &booked, JUNCTION_TOLERANCE)
}

/// Largest difference of junction totals between the sizing netlist and
/// the extraction, which prints four significant digits
const JUNCTION_TOLERANCE: f64 = 0.005;

/// The netlist that the sizer simulates: the schematic's fingers with the
/// junctions of their drawn diffusion, and the wiring scaled to these sizes
/// from the extraction of a reference layout. Each finger's source and drain
/// sit on the node of their contact column, which reaches its row's group
/// node through the column's contact resistance. Each gate hangs from the
/// drawn poly ladder of its strap, whose pads reach the row's group node.
/// Each group node and each port reaches its net's hub through its route
/// resistance, and the wiring capacitances join the hubs.
pub fn sizing_netlist(sizes: &Sizes, drawing: &Drawing, wiring: &Wiring, design: &str, wiring_path: &str) -> Result<String> {
    if !wiring.cell.eq_ignore_ascii_case(CELL) {
        bail!("the wiring file is for cell {}, not {CELL}", wiring.cell);
    }
    let mut list = fingers_with_junctions(sizes, &drawing.fingers)?;
    for (net, drawn) in &drawing.wire_nm {
        if !nets().contains(&net.as_str()) {
            bail!("the drawing has wire on net {net}, which the latch does not have");
        }
        if *drawn <= 0 {
            bail!("net {net} has no drawn wire");
        }
    }
    let caps = wiring.scaled(&drawing.wire_um(), &SUPPLIES, &swap)?;
    let routes = wiring.routes(&swap)?;

    // column nodes, numbered within their net and row
    let mut column_nodes = vec![];
    let mut counts: BTreeMap<(String, usize), usize> = BTreeMap::new();
    for c in &drawing.columns {
        let k = counts.entry((c.net.clone(), c.row)).or_default();
        column_nodes.push(format!("{}__{}_{k}", c.net, ROWS[c.row]));
        *k += 1;
    }

    // every group of the drawing needs a route, and every route a group
    let groups = drawn_groups(drawing);
    for group in &groups {
        if !routes.contains_key(group) {
            bail!("the wiring file has no route resistance for net {} at {}", group.0, group.1);
        }
    }
    for (net, place) in routes.keys() {
        if !groups.contains(&(net.clone(), place.clone())) {
            bail!("the wiring file has a route resistance for net {net} at {place}, which the drawing does not have");
        }
    }

    // fingers on their column and gate nodes
    for f in &mut list {
        let Some(k) = drawing.fingers.iter().position(|d| d.name == f.name) else { bail!("finger {} is not drawn", f.name) };
        let (drawn, place) = (&drawing.fingers[k], drawing.places[k]);
        let (drain, source) = if drawn.drain == f.drain { (place.drain, place.source) } else { (place.source, place.drain) };
        for (column, net) in [(drain, &f.drain), (source, &f.source)] {
            if drawing.columns[column].net != *net {
                bail!("finger {} meets column {} of net {} where the netlist has {net}", f.name, column_nodes[column], drawing.columns[column].net);
            }
        }
        f.gate = gate_node(&f.gate, &f.name);
        f.drain = column_nodes[drain].clone();
        f.source = column_nodes[source].clone();
    }

    // contacts, routes and wiring capacitance
    let mut elements = String::new();
    for (c, node) in drawing.columns.iter().zip(&column_nodes) {
        elements.push_str(&format!("Rc_{node} {node} {} {}\n", group_node(&c.net, c.row, false), ohms(c.ohm)?));
    }
    for strap in &drawing.straps {
        for (name, r) in strap_network(drawing, strap)? {
            elements.push_str(&format!("{name} {} {} {}\n", r.a, r.b, ohms(r.ohm)?));
        }
    }
    for ((net, place), ohm) in &routes {
        let from = if place == PORT_PLACE { net.clone() } else { place_node(net, place) };
        elements.push_str(&format!("Rw_{from} {from} {} {}\n", hub(net), ohms(*ohm)?));
    }
    elements.push_str(&wiring::spice(&caps, &hub));

    let header = vec![
        "=".repeat(76),
        format!("{CELL}.spice  Sizing view of the StrongARM latch, with junctions and wiring"),
        format!("Generated by madlatch build from {design}"),
        format!("and {wiring_path}; do not edit it."),
        "Drain and source areas and perimeters are those of the drawn diffusion.".to_string(),
        "Contact resistance is that of the drawn cuts of each column, and gate".to_string(),
        "resistance that of the drawn poly straps. Route resistance of each group".to_string(),
        "of terminals is the reference extraction's, averaged with its mirror".to_string(),
        "image. Wiring of each pair of nets is the reference extraction's, scaled".to_string(),
        "by the drawn wire length of its nets and averaged with its mirror image.".to_string(),
        "=".repeat(76),
    ];
    Ok(spice::subckt(CELL, &PORTS, &list, &elements, &header))
}

/// Place of the terminal group of a port.
pub const PORT_PLACE: &str = "port";

/// Place of the group of a row's diffusion or gate terminals.
pub fn group_place(row: usize, gate: bool) -> String {
    format!("{}.{}", ROWS[row], if gate { "gate" } else { "diff" })
}

/// Node of a row's group of terminals of one net. Nodes of the sizing
/// netlist are named as Magic names the pieces of a net, NET__piece.
fn group_node(net: &str, row: usize, gate: bool) -> String {
    place_node(net, &group_place(row, gate))
}

/// Node of the group of one net at a place of a row.
fn place_node(net: &str, place: &str) -> String {
    format!("{net}__{}", place.replace('.', "_"))
}

/// The node where every group of a net meets: the net itself, or for a port
/// a node apart from it so that the port's own route lies between them.
fn hub(net: &str) -> String {
    if PORTS.contains(&net) {
        format!("{net}__hub")
    } else {
        net.to_string()
    }
}

/// Every group of terminals of the drawing: the diffusion of each net in
/// each row, the gates of each net in each row and the ports.
pub fn drawn_groups(drawing: &Drawing) -> BTreeSet<Group> {
    let mut groups: BTreeSet<Group> = drawing.columns.iter().map(|c| (c.net.clone(), group_place(c.row, false))).collect();
    for (f, place) in drawing.fingers.iter().zip(&drawing.places) {
        groups.insert((f.gate.clone(), group_place(place.row, true)));
    }
    groups.extend(PORTS.iter().map(|port| (port.to_string(), PORT_PLACE.to_string())));
    groups
}

/// A resistance for a SPICE line. A route of 0 ohm, where a group sits at
/// its net's common point, is written as 1 mohm, because ngspice refuses a
/// resistor of 0 ohm.
fn ohms(ohm: f64) -> Result<String> {
    if !ohm.is_finite() || ohm < 0.0 {
        bail!("a resistance of {ohm} ohm cannot be simulated");
    }
    Ok(format!("{:.3}", ohm.max(0.001)))
}

/// Node of the gate of one finger.
fn gate_node(net: &str, finger: &str) -> String {
    format!("{net}__{finger}")
}

/// The fingers whose gates a strap joins, with the x of each gate.
fn strap_gates<'a>(drawing: &'a Drawing, strap: &DrawnStrap) -> Vec<(i64, &'a Finger)> {
    drawing
        .fingers
        .iter()
        .zip(&drawing.places)
        .filter(|(f, p)| p.row == strap.row && p.top == strap.top && f.gate == strap.net)
        .map(|(f, p)| (p.gate_x, f))
        .collect()
}

/// The drawn poly of one gate strap as named resistors: from its group node
/// through each pad's poly contact and mcon onto the strap, along the strap
/// between its pads and gates, and down each gate finger from the strap to
/// the diffusion edge.
pub fn strap_network(drawing: &Drawing, strap: &DrawnStrap) -> Result<Vec<(String, Resistor)>> {
    let row = ROWS[strap.row];
    let side = if strap.top { "top" } else { "bottom" };
    let sheet = resist::poly_sheet_ohm();
    let taps = strap_gates(drawing, strap);
    if taps.is_empty() || strap.pads.is_empty() {
        bail!("the {side} strap of {} in row {row} joins {} gates through {} pads", strap.net, taps.len(), strap.pads.len());
    }

    // points of the strap, from left to right
    let mut points: Vec<i64> = taps.iter().map(|t| t.0).chain(strap.pads.iter().copied()).collect();
    points.sort_unstable();
    points.dedup();
    let name = |k: usize| format!("{}__{row}_{side}_{k}", strap.net);
    let point = |x: i64| name(points.iter().position(|&p| p == x).unwrap_or(0));
    let resistor = |a: String, b: String, ohm: f64| Resistor { net: strap.net.clone(), a, b, ohm };

    let mut network = vec![];
    for &x in &strap.pads {
        let at = point(x);
        network.push((format!("Rp_{at}"), resistor(group_node(&strap.net, strap.row, true), at, resist::poly_contact_ohm() + resist::mcon_ohm())));
    }
    for (k, pair) in points.windows(2).enumerate() {
        let ohm = sheet * (pair[1] - pair[0]) as f64 / mos::STRAP_HEIGHT as f64;
        network.push((format!("Rs_{}", name(k)), resistor(name(k), name(k + 1), ohm)));
    }
    for (x, finger) in &taps {
        let ohm = sheet * (POLY_ENDCAP + POLY_SPACE) as f64 / finger.length_nm as f64;
        network.push((format!("Rg_{}", finger.name), resistor(point(*x), gate_node(&strap.net, &finger.name), ohm)));
    }
    Ok(network)
}

/// Groups of the terminals of an extracted netlist of these sizes, with the
/// pieces of their nets: each port, and the diffusion and the gates of each
/// row. An extracted device is placed by its flavour and the nets of its
/// terminals, which name one device of the latch.
pub fn extracted_groups(sizes: &Sizes, drawing: &Drawing, network: &Network) -> Result<BTreeMap<Group, BTreeSet<String>>> {
    let mut groups: BTreeMap<Group, BTreeSet<String>> = BTreeMap::new();
    let schematic = fingers(sizes);
    for (k, device) in network.devices.iter().enumerate() {
        let ends: BTreeSet<&str> = [device.drain.net.as_str(), device.source.net.as_str()].into();
        let Some(finger) = schematic.iter().find(|f| {
            f.model == device.model && f.gate == device.gate.net && ends == [f.drain.as_str(), f.source.as_str()].into()
        }) else {
            bail!("extracted device {} (gate {}, drain {}, source {}) is no device of {CELL}", k + 1, device.gate.net, device.drain.net, device.source.net);
        };
        let Some(index) = drawing.fingers.iter().position(|d| d.name == finger.name) else { bail!("finger {} is not drawn", finger.name) };
        let row = drawing.places[index].row;
        for (terminal, gate) in [(&device.drain, false), (&device.source, false), (&device.gate, true)] {
            groups.entry((terminal.net.clone(), group_place(row, gate))).or_default().insert(terminal.node.clone());
        }
    }
    for port in PORTS {
        groups.entry((port.to_string(), PORT_PLACE.to_string())).or_default().insert(port.to_ascii_lowercase());
    }
    Ok(groups)
}

/// The part of each group's resistance that the drawing gives: for a
/// diffusion group its contact columns in parallel, and for a gate group its
/// straps from the group node to its gates, the gates joined.
pub fn drawn_resistance(drawing: &Drawing) -> Result<BTreeMap<Group, f64>> {
    let mut conductance: BTreeMap<Group, f64> = BTreeMap::new();
    for c in &drawing.columns {
        *conductance.entry((c.net.clone(), group_place(c.row, false))).or_default() += 1.0 / c.ohm;
    }
    let mut known: BTreeMap<Group, f64> = conductance.into_iter().map(|(group, g)| (group, 1.0 / g)).collect();

    let mut gates: BTreeMap<Group, (Vec<Resistor>, BTreeSet<String>)> = BTreeMap::new();
    for strap in &drawing.straps {
        let entry = gates.entry((strap.net.clone(), group_place(strap.row, true))).or_default();
        entry.0.extend(strap_network(drawing, strap)?.into_iter().map(|(_, r)| r));
        entry.1.extend(strap_gates(drawing, strap).into_iter().map(|(_, f)| gate_node(&strap.net, &f.name)));
    }
    let rows_of: BTreeMap<Group, usize> = drawing.straps.iter().map(|t| ((t.net.clone(), group_place(t.row, true)), t.row)).collect();
    for ((net, place), (network, gate_nodes)) in gates {
        let group: BTreeSet<String> = [group_node(&net, rows_of[&(net.clone(), place.clone())], true)].into();
        let ohm = resistance::merged_resistance(&network, &group, &gate_nodes).with_context(|| format!("gate straps of net {net} at {place}"))?;
        known.insert((net, place), ohm);
    }
    Ok(known)
}

/// Route resistance of every group of terminals, from the resistance
/// extraction of the drawing of these sizes: each group's share of the
/// extracted network beyond the drawn contacts and gate straps.
pub fn routes(sizes: &Sizes, drawing: &Drawing, extracted: &str) -> Result<Vec<Route>> {
    let network = resistance::read_network(extracted, CELL, &nets())?;
    let groups = extracted_groups(sizes, drawing, &network)?;
    let legs = resistance::group_resistance(&network.resistors, &drawn_resistance(drawing)?, &groups)?;
    Ok(legs.into_iter().map(|((net, place), ohm)| Route { net, place, ohm }).collect())
}

/// One line of the sizes, for the wiring file.
pub fn summary(sizes: &Sizes) -> String {
    let parts: Vec<String> = sizes
        .groups()
        .iter()
        .map(|(name, size)| format!("{name} {} x {} / {} um", spice::microns(size.width_nm), size.fingers, spice::microns(size.length_nm)))
        .collect();
    parts.join(", ")
}

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

/// Left-right mirror of a net or device name.
pub fn swap(name: &str) -> String {
    let pairs = [
        ("INP", "INN"),
        ("DP", "DN"),
        ("OUTP", "OUTN"),
        ("MINP", "MINN"),
        ("MNLN", "MNLP"),
        ("MPLN", "MPLP"),
        ("MRON", "MROP"),
        ("MRDP", "MRDN"),
    ];
    for (a, b) in pairs {
        if name == a {
            return b.into();
        }
        if name == b {
            return a.into();
        }
    }
    name.into()
}

fn spec(device: &str, gate: &str, side: Side, size: DeviceSize) -> GateSpec {
    GateSpec { device: device.into(), gate: gate.into(), side, width_nm: size.width_nm, length_nm: size.length_nm }
}

/// Where the source and drain stripes of a net run from their row. A bar
/// joins the stripes just above their row and climbs to the channel above
/// only where the row above lands the same net over it, so two rows of
/// different finger pitch never land one lane at nearby points. A pad stripe
/// runs from an end column of the row to the strap that carries the gate
/// contact pad of its own net beyond that end, and joins the pad.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Reach {
    Up,
    Down,
    Both,
    Rail,
    Bar,
    Pad,
}

/// A met2 lane of a channel: one net across the cell, one net on each half,
/// or a shield that runs between the trunks of its net and takes no stripe.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Lane {
    Full(&'static str),
    Split(&'static str, &'static str),
    Shield(&'static str),
}

/// How the cross-coupled gates of a row cross at its centre, if they do:
/// on which strap, and which of the two centre pads climbs a tab to run
/// above the other (true for the left one).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Cross {
    No,
    Below(bool),
    Above(bool),
}

/// A row of the floorplan, how its stripes leave it, the lanes of the
/// channel above it from the bottom, whether a substrate tap strip runs
/// between the channel below and its bottom strap, and whether the row is
/// point-symmetric, with the lanes above it as far from its top strap as
/// those below it are from its bottom strap.
struct RowPlan {
    row:       Row,
    reach:     Vec<(&'static str, Reach)>,
    lanes:     Vec<Lane>,
    cross:     Cross,
    tap:       bool,
    symmetric: bool,
}

/// Half the distance between the two gate contact pads at the centre of a
/// row. Besides the pad spacing, it keeps the pads and their tab a met3
/// spacing clear of the centre clock trunk, which would otherwise couple the
/// clock edge into one output more than the other.
const INNER_PAD: i64 = largest(&[
    (LICON_SIZE + 2 * NPC_LICON_ENC + NPC_SPACE) / 2,
    (PAD_MET1 + MET1_SPACE) / 2,
    TRUNK_WIDTH / 2 + MET3_SPACE + PAD_MET1 / 2,
]);

const fn largest(values: &[i64]) -> i64 {
    let mut most = values[0];
    let mut k = 1;
    while k < values.len() {
        if values[k] > most {
            most = values[k];
        }
        k += 1;
    }
    most
}

/// Diffusion gap at the centre of a row whose halves are cross-coupled
/// through gate pads placed there.
fn centre_gap(model: Model) -> i64 {
    2 * (mos::pad_offset(model) + INNER_PAD + GRID)
}

/// Rows from bottom to top: tail, input pair, nfet latch, pfet latch with
/// reset. The input row is point-symmetric, so DP runs up and DN down and each
/// crosses the strap of its own input. Its end dummies share their inner
/// diffusion with the input fingers on TAIL and tie their outer diffusion to
/// their own VSS gate pad beyond the row end, below the row on the left and
/// above it on the right. The latch rows mirror, and their
/// cross-coupled gates meet at the centre. The nfet latch crosses below its
/// row, over a VSS shield lane, and the pfet latch crosses above its row, so
/// that the clock trunk, which ends at the reset strap below the pfet row,
/// passes under one crossing only. Both crossings give the tab to the OUTN
/// pad; the clock meets the two from opposite sides, and its coupling into
/// OUTP and OUTN comes out alike. The tail row joins its TAIL stripes with a
/// bar that climbs only where the input row lands TAIL, and a substrate tap
/// strip below the pfet row keeps every nfet row within latch-up reach of a
/// tap at any legal size.
fn floorplan(s: &Sizes) -> Result<Vec<RowPlan>> {
    let mut tail = HalfRow::new();
    tail.group_ending(&spec("MTAIL", "CLK", Side::Bottom, s.tail), s.tail.fingers / 2, "VSS", "TAIL", "TAIL");

    // The left half holds its dummy, then the first n gates of AABB... The
    // dummy's outer diffusion is on VSS, not TAIL, because Magic's extraction
    // does not book the diffusion of a finger whose drain and source are one
    // net as drawn.
    let mut input = HalfRow::new();
    input.gate(spec("MDUM", "VSS", Side::Bottom, s.input), "VSS", "TAIL");
    for k in 0..s.input.fingers {
        let (device, gate, drain) = if (k / 2) % 2 == 0 { ("MINP", "INP", "DP") } else { ("MINN", "INN", "DN") };
        let side = if device == "MINP" { Side::Top } else { Side::Bottom };
        let (left, right) = if k % 2 == 0 { ("TAIL", drain) } else { (drain, "TAIL") };
        input.gate(spec(device, gate, side, s.input), left, right);
    }

    // The latch halves end on their drains at the centre, where the crossing
    // runs, so that it couples the outputs to each other and not to DP or DN.
    let mut latch_n = HalfRow::new();
    latch_n.group_ending(&spec("MNLN", "OUTP", Side::Bottom, s.latch_n), s.latch_n.fingers, "DP", "OUTN", "OUTN");

    let mut latch_p = HalfRow::new();
    latch_p.group(&spec("MRDP", "CLK", Side::Bottom, s.reset), s.reset.fingers, "VDD", "DP");
    latch_p.group(&spec("MRON", "CLK", Side::Bottom, s.reset), s.reset.fingers, "VDD", "OUTN");
    latch_p.group_ending(&spec("MPLN", "OUTP", Side::Top, s.latch_p), s.latch_p.fingers, "VDD", "OUTN", "OUTN");

    let halves = [Lane::Split("OUTN", "OUTP"), Lane::Split("DP", "DN")];
    let rising = |nets: &[&'static str]| nets.iter().map(|n| (*n, Reach::Up)).collect::<Vec<_>>();
    Ok(vec![
        RowPlan {
            row:       Row::place(Model::Nfet, &mos::mirror_row(&tail, &swap, false, None)?)?,
            reach:     vec![("VSS", Reach::Rail), ("TAIL", Reach::Bar)],
            lanes:     vec![Lane::Shield("VSS"), Lane::Full("TAIL"), Lane::Full("DN")],
            cross:     Cross::No,
            tap:       false,
            symmetric: false,
        },
        RowPlan {
            row:       Row::place(Model::Nfet, &mos::mirror_row(&input, &swap, true, None)?)?,
            reach:     vec![("DP", Reach::Up), ("DN", Reach::Down), ("TAIL", Reach::Both), ("VSS", Reach::Pad)],
            lanes:     vec![Lane::Full("DP"), Lane::Full("TAIL"), Lane::Shield("VSS")],
            cross:     Cross::No,
            tap:       false,
            symmetric: true,
        },
        RowPlan {
            row:       Row::place(Model::Nfet, &mos::mirror_row(&latch_n, &swap, false, Some(centre_gap(Model::Nfet)))?)?,
            reach:     rising(&["DP", "DN", "OUTN", "OUTP"]),
            lanes:     halves.to_vec(),
            cross:     Cross::Below(false),
            tap:       false,
            symmetric: false,
        },
        RowPlan {
            row:       Row::place(Model::Pfet, &mos::mirror_row(&latch_p, &swap, false, Some(centre_gap(Model::Pfet)))?)?,
            reach:     [("VDD", Reach::Rail)].into_iter().chain(rising(&["DP", "DN", "OUTN", "OUTP"])).collect(),
            lanes:     halves.to_vec(),
            cross:     Cross::Above(false),
            tap:       true,
            symmetric: false,
        },
    ])
}

/// Met3 trunks from the outer edge inwards, on the left; the right mirrors
/// them. TAIL has none, because the input row's stripes join its lanes.
const LEFT_TRUNKS: [&str; 4] = ["VSS", "INP", "DP", "OUTN"];

/// The net whose one trunk runs up the centre line. Its straps span both
/// halves and are contacted at the centre, so the clock reaches the tail and
/// the reset switches with the shortest wire and loads both halves alike.
const CENTRE_NET: &str = "CLK";

/// Nets whose lanes are joined by stripes alone.
const LANES_WITHOUT_TRUNK: [&str; 1] = ["TAIL"];

/// Reach of a met1 stripe beyond the centre of the via1 that it lands on a lane
const STRIPE_END: i64 = VIA_SIZE / 2 + MET1_VIA_ENC_END;

/// Centre pitch of lanes, which leaves met1 spacing between a stripe that
/// rises to one lane and a stripe that drops to the next.
const LANE_PITCH: i64 = wire::max(TRACK_PITCH, 2 * STRIPE_END + MET1_SPACE);

/// Least height from a top gate strap to the first lane above it, with met2
/// spacing between the strap's track and the lane
const LANE_ABOVE_STRAP: i64 = TRACK_HEIGHT + MET2_SPACE;

/// Least height from the last lane of a channel down to the bottom gate
/// strap of the row above, with met1 spacing between the stripes that end at
/// the lane and the strap's contact pads
const LANE_BELOW_STRAP: i64 = STRIPE_END + MET1_SPACE + PAD_MET1 / 2;

/// Rise of the met1 tab that takes one inner gate pad over the other's met2.
const TAB_RISE: i64 = TRACK_HEIGHT + MET2_SPACE;

/// Extra height between a channel and the centre crossing of the row above
const CROSS_CLEARANCE: i64 = 700;

/// Height of the met1 strip over the substrate tap below the pfet row
const TAP_STRIP_MET1: i64 = STRIPE_WIDTH;

/// Height from the last lane of a channel to the substrate tap strip above
/// it: met1 spacing to the stripes that end at the lane, and met2 spacing
/// from the lane to the track that drops VSS onto the strip.
const LANE_TO_TAP: i64 = largest(&[
    STRIPE_END + MET1_SPACE + TAP_STRIP_MET1 / 2,
    TRACK_HEIGHT + MET2_SPACE,
]);

/// Height from the substrate tap strip to the bottom gate strap of the pfet
/// row above it, with its gate contact pads. Magic measures those pads
/// against a p-tap with the p-diffusion value, which binds here.
const TAP_TO_STRAP: i64 = largest(&[
    TAP_STRIP_MET1 / 2 + MET1_SPACE + PAD_MET1 / 2,
    LICON_SIZE / 2 + LI_LICON_ENC + LI_SPACE + LICON_SIZE / 2 + LI_LICON_ENC_END,
    TAP_HEIGHT / 2 + POLY_TAP_SPACE + LICON_SIZE / 2 + LICON_POLY_ENC,
    TAP_HEIGHT / 2 + POLY_LICON_PDIFF_SPACE + LICON_SIZE / 2,
    TAP_HEIGHT / 2 + NPC_DIFF_LICON_SPACE + LICON_SIZE / 2 + NPC_LICON_ENC,
    TAP_HEIGHT / 2 + PSDM_DIFF_ENC + PSDM_SPACE + PSDM_DIFF_ENC - mos::STRAP_OFFSET,
    TAP_HEIGHT / 2 + PTAP_NWELL_SPACE + PDIFF_NWELL_ENC - mos::STRAP_OFFSET,
]);

/// Distance of the met3 risers of the inner gate pads from the centre.
const RISER_X: i64 = INNER_PAD + (TRUNK_WIDTH + MET3_SPACE) / 2;

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

/// Where each net's met3 trunks stand and which heights they must reach.
struct Trunks {
    x:      BTreeMap<(String, bool), i64>,
    reach:  BTreeMap<(String, bool), Vec<i64>>,
    centre: Vec<i64>,
}

impl Trunks {
    fn has(&self, net: &str, right: bool) -> bool {
        self.x.contains_key(&(net.to_string(), right))
    }

    /// Land a met2 run at height y on the trunk of `net` on one side.
    fn land(&mut self, cell: &mut Cell, net: &str, right: bool, from_x: i64, y: i64) -> Result<()> {
        let x = self.via(cell, net, right, y)?;
        wire::track(cell, from_x, x, y);
        Ok(())
    }

    /// Drop a via2 from the trunk of `net` on one side at height y, onto met2
    /// that the caller draws. Returns the trunk's x.
    fn via(&mut self, cell: &mut Cell, net: &str, right: bool, y: i64) -> Result<i64> {
        let Some(&x) = self.x.get(&(net.to_string(), right)) else {
            bail!("net {net} has no trunk on the {} side", if right { "right" } else { "left" });
        };
        wire::via2(cell, x, y);
        self.reach.entry((net.to_string(), right)).or_default().push(y);
        Ok(x)
    }
}

/// Heights of one row and of the channel above it.
struct Level {
    diff_y: i64,
    lanes:  Vec<i64>,
}

/// Points where stripes and risers land, by channel, lane and net.
type Landings = BTreeMap<(usize, usize, String), Vec<i64>>;

/// A gate contact pad beyond a row end: net, x and y.
type EndPad = (String, i64, i64);

/// The limits of the floorplan at these sizes, for the sizer to check before
/// it simulates them. Returns the largest distance in nm from any diffusion
/// to the nearest tap of its well, or the reason why the sizes cannot be
/// drawn. Every size inside the design file's ranges draws in this floorplan.
pub fn drawable(sizes: &Sizes) -> Result<i64> {
    Ok(draw(sizes)?.tap_reach)
}

/// A drawn met2 lane: net, height and extent.
type DrawnLane = (String, i64, i64, i64);

/// A drawn source or drain contact column: its row, net and the resistance
/// from its contacts to the gate edges beside it.
#[derive(Clone, Debug, PartialEq)]
pub struct DrawnColumn {
    pub row: usize,
    pub net: String,
    pub ohm: f64,
}

/// Where a drawn finger stands: its row, the columns of its drain and
/// source in `Drawing::columns`, the x of its gate and whether its gate
/// strap runs above the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Place {
    pub row:    usize,
    pub drain:  usize,
    pub source: usize,
    pub gate_x: i64,
    pub top:    bool,
}

/// A drawn poly gate strap: its row, net, side and the x of its contact
/// pads. The gates that it joins are the fingers of its row, net and side.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DrawnStrap {
    pub row:  usize,
    pub net:  String,
    pub top:  bool,
    pub pads: Vec<i64>,
}

/// Names of the rows of the floorplan, from the bottom.
pub const ROWS: [&str; 4] = ["tail", "input", "latch_n", "pfet"];

/// The drawn latch: the cell, the finger list read back from the drawn rows
/// with the place of each finger, the contact columns, the largest distance
/// in nm from any diffusion to a tap of its well and the drawn wire of each
/// net.
pub struct Drawing {
    pub cell:      Cell,
    pub fingers:   Vec<Finger>,
    pub places:    Vec<Place>,
    pub columns:   Vec<DrawnColumn>,
    pub straps:    Vec<DrawnStrap>,
    pub tap_reach: i64,
    pub wire_nm:   BTreeMap<String, i64>,
    #[cfg_attr(not(test), allow(dead_code))]
    lanes:         Vec<DrawnLane>,
    #[cfg_attr(not(test), allow(dead_code))]
    rows:          Vec<(i64, i64)>,
}

impl Drawing {
    /// Drawn wire of each net in µm.
    pub fn wire_um(&self) -> BTreeMap<String, f64> {
        self.wire_nm.iter().map(|(net, nm)| (net.clone(), *nm as f64 / 1000.0)).collect()
    }
}

/// Largest distance from a point of the span y0..y1 to the nearest of the
/// taps, which run the whole width of the cell.
fn tap_reach(y0: i64, y1: i64, taps: &[i64]) -> i64 {
    let mut points = vec![y0, y1];
    for a in taps {
        for b in taps {
            let middle = (a + b) / 2;
            if a < b && (y0..=y1).contains(&middle) {
                points.push(middle);
            }
        }
    }
    let nearest = |p: i64| taps.iter().map(|t| (p - t).abs()).min().unwrap_or(i64::MAX);
    points.into_iter().map(nearest).max().unwrap_or(0)
}

/// The tap reach of a row of diffusion from y0 to y1, refused at the
/// latch-up limit.
fn check_tap_reach(r: usize, model: Model, y0: i64, y1: i64, taps: &[i64]) -> Result<i64> {
    let reach = tap_reach(y0, y1, taps);
    if reach >= LATCHUP_TAP_DISTANCE {
        bail!(
            "row {r} ({}) has diffusion {:.3} um from the nearest tap of its well, beyond the {:.0} um latch-up limit",
            match model {
                Model::Nfet => "nfet",
                Model::Pfet => "pfet",
            },
            reach as f64 / 1000.0,
            LATCHUP_TAP_DISTANCE as f64 / 1000.0
        );
    }
    Ok(reach)
}

/// Draw the latch.
pub fn draw(sizes: &Sizes) -> Result<Drawing> {
    let mut cell = Cell::new(CELL);
    let mut rows = floorplan(sizes)?;

    // centre every row on x = 0
    for plan in &mut rows {
        let shift = wire::snap_down(-(plan.row.x0() + plan.row.x1()) / 2);
        plan.row.shift(shift);
    }

    // Met3 trunks stand over the ends of the widest row, which keeps the met2
    // runs out to them short; met3 crosses the rows without touching them.
    let widest = rows.iter().map(|p| p.row.x1()).max().unwrap_or(0);
    let outer_pad = rows.iter().map(|p| p.row.x1() + mos::pad_offset(p.row.model)).max().unwrap_or(0);
    let inner_trunk = wire::snap_down(widest - 2 * TRUNK_PITCH);
    let mut trunks = Trunks { x: BTreeMap::new(), reach: BTreeMap::new(), centre: vec![] };
    for (i, net) in LEFT_TRUNKS.iter().enumerate() {
        let offset = inner_trunk + (LEFT_TRUNKS.len() - 1 - i) as i64 * TRUNK_PITCH;
        trunks.x.insert((net.to_string(), false), -offset);
        trunks.x.insert((swap(net), true), offset);
    }
    let edge = (inner_trunk + LEFT_TRUNKS.len() as i64 * TRUNK_PITCH).max(outer_pad + PAD_MET1 / 2 + MET1_SPACE);

    // heights, from the substrate rail up
    let vss_y = 0;
    let vss_rail = wire::tap_rail(&mut cell, false, -edge, edge, vss_y, NTAP_NWELL_ENC);
    cell.name_since(0, "VSS");
    let mut levels = vec![];
    let mut tap_strips = vec![];
    let mut last_lane = None;
    let mut bottom_strap = vss_rail.y1 + MET1_SPACE + PAD_MET1 / 2;
    for plan in &rows {
        if plan.tap {
            let Some(lane) = last_lane else { bail!("a substrate tap strip needs a channel below it") };
            tap_strips.push(lane + LANE_TO_TAP);
            bottom_strap = lane + LANE_TO_TAP + TAP_TO_STRAP;
        }
        if let Cross::Below(_) = plan.cross {
            bottom_strap += CROSS_CLEARANCE;
        }
        let diff_y = bottom_strap + mos::STRAP_OFFSET;
        let above = if plan.symmetric { LANE_ABOVE_STRAP.max(LANE_BELOW_STRAP) } else { LANE_ABOVE_STRAP };
        let mut first = plan.row.strap_y(diff_y, Side::Top) + above;
        if let Cross::Above(_) = plan.cross {
            first += TAB_RISE;
        }
        let lanes: Vec<i64> = (0..plan.lanes.len() as i64).map(|k| first + k * LANE_PITCH).collect();
        let last = *lanes.last().unwrap_or(&first);
        levels.push(Level { diff_y, lanes });
        last_lane = Some(last);
        bottom_strap = last + LANE_BELOW_STRAP;
    }
    let vdd_y = top_rail_y(last_lane.unwrap_or(0));

    // every diffusion within latch-up reach of a tap of its own well
    let substrate_taps: Vec<i64> = std::iter::once(vss_y).chain(tap_strips.iter().copied()).collect();
    let mut worst_reach = 0;
    for (r, (plan, level)) in rows.iter().zip(&levels).enumerate() {
        let taps = match plan.row.model {
            Model::Nfet => substrate_taps.as_slice(),
            Model::Pfet => std::slice::from_ref(&vdd_y),
        };
        let reach = check_tap_reach(r, plan.row.model, level.diff_y, level.diff_y + plan.row.height(), taps)?;
        worst_reach = worst_reach.max(reach);
    }

    // devices, straps and stripes of each row
    if rows.len() != ROWS.len() {
        bail!("the floorplan has {} rows where {} are named", rows.len(), ROWS.len());
    }
    let mut landings: Landings = BTreeMap::new();
    let mut bars: BTreeMap<(usize, String), (i64, Vec<i64>)> = BTreeMap::new();
    let mut drawn = vec![];
    let mut places = vec![];
    let mut columns = vec![];
    let mut straps = vec![];
    let mut counters: BTreeMap<String, usize> = BTreeMap::new();
    for (r, plan) in rows.iter().enumerate() {
        let row = &plan.row;
        let level = &levels[r];
        let first_column = columns.len();
        columns.extend((0..row.columns.len()).map(|k| DrawnColumn { row: r, net: row.columns[k].net.clone(), ohm: row.column_ohm(k) }));
        let mcons = row.draw(&mut cell, level.diff_y);
        let end_pads = draw_straps(&mut cell, r, plan, level, &mut trunks, &mut landings, &mut straps)?;

        // a bar runs a met1 spacing above the highest stripe end of its row
        let bar_y = mcons.iter().map(|m| m.y1).max().unwrap_or(level.diff_y) + MET1_MCON_ENC_END + MET1_SPACE;
        if plan.reach.iter().any(|&(_, reach)| reach == Reach::Bar) && plan.reach.iter().any(|&(_, reach)| matches!(reach, Reach::Up | Reach::Both)) {
            bail!("row {r}: a bar would cross the stripes that rise to the lanes");
        }

        for (column, mcon) in row.columns.iter().zip(&mcons) {
            let Some(&(_, reach)) = plan.reach.iter().find(|(net, _)| *net == column.net) else {
                bail!("row {r}: net {} has no stripe direction", column.net);
            };
            let x = column.x;
            let stripe = |y0: i64, y1: i64| Rect::new(x - STRIPE_WIDTH / 2, y0, x + STRIPE_WIDTH / 2, y1);
            let bottom = mcon.y0 - MET1_MCON_ENC_END;
            let top = mcon.y1 + MET1_MCON_ENC_END;
            let start = cell.shapes.len();
            if reach == Reach::Bar {
                cell.add(Layer::Met1, stripe(bottom, bar_y + STRIPE_WIDTH));
                bars.entry((r, column.net.clone())).or_insert((bar_y, vec![])).1.push(x);
            } else if reach == Reach::Rail {
                let rect = if column.net == "VSS" { stripe(vss_rail.y0, top) } else { stripe(bottom, vdd_y) };
                cell.add(Layer::Met1, rect);
            } else if reach == Reach::Pad {
                let (pad_x, pad_y) = end_pad(r, row, &end_pads, &column.net, x)?;
                let (y0, y1) = if pad_y < bottom { (pad_y - PAD_MET1 / 2, top) } else { (bottom, pad_y + PAD_MET1 / 2) };
                cell.add(Layer::Met1, stripe(y0, y1));
                cell.add(Layer::Met1, Rect::new(x.min(pad_x), pad_y - PAD_MET1 / 2, x.max(pad_x), pad_y + PAD_MET1 / 2));
            }
            if matches!(reach, Reach::Up | Reach::Both) {
                let (k, y) = find_lane(&plan.lanes, &level.lanes, &column.net, x)?;
                cell.add(Layer::Met1, stripe(bottom, y + STRIPE_END));
                wire::via1(&mut cell, x, y);
                landings.entry((r, k, column.net.clone())).or_default().push(x);
            }
            if matches!(reach, Reach::Down | Reach::Both) {
                if r == 0 {
                    bail!("the bottom row has no channel below it");
                }
                let (k, y) = find_lane(&rows[r - 1].lanes, &levels[r - 1].lanes, &column.net, x)?;
                cell.add(Layer::Met1, stripe(y - STRIPE_END, top));
                wire::via1(&mut cell, x, y);
                landings.entry((r - 1, k, column.net.clone())).or_default().push(x);
            }
            cell.name_since(start, &column.net);
        }

        // read the fingers back from the drawn row
        for g in &row.gates {
            let k = counters.entry(g.spec.device.clone()).or_default();
            drawn.push(Finger {
                name:      format!("{}_{}", g.spec.device, k),
                model:     row.model,
                drain:     g.right.clone(),
                gate:      g.spec.gate.clone(),
                source:    g.left.clone(),
                body:      body(row.model).into(),
                width_nm:  g.spec.width_nm,
                length_nm: g.spec.length_nm,
                junctions: Some(Junctions { drain: g.right_junction, source: g.left_junction }),
            });
            places.push(Place {
                row:    r,
                drain:  first_column + g.right_column,
                source: first_column + g.left_column,
                gate_x: (g.x0 + g.x1) / 2,
                top:    g.spec.side == Side::Top,
            });
            *k += 1;
        }
    }

    // each bar joins its stripes and climbs at the landings over it
    for ((r, net), (bar_y, xs)) in &bars {
        let (k, lane_y) = find_lane(&rows[*r].lanes, &levels[*r].lanes, net, xs[0])?;
        let Some(above) = landings.get(&(*r, k, net.clone())) else {
            bail!("row {r}: the row above lands no {net} on the lane that its bar climbs to");
        };
        let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let climbs: Vec<i64> = above.iter().copied().filter(|x| (x0..=x1).contains(x)).collect();
        if climbs.is_empty() {
            bail!("row {r}: the row above lands no {net} over the bar");
        }
        let start = cell.shapes.len();
        cell.add(Layer::Met1, Rect::new(x0 - STRIPE_WIDTH / 2, *bar_y, x1 + STRIPE_WIDTH / 2, bar_y + STRIPE_WIDTH));
        for x in climbs {
            cell.add(Layer::Met1, Rect::new(x - STRIPE_WIDTH / 2, *bar_y, x + STRIPE_WIDTH / 2, lane_y + STRIPE_END));
        }
        cell.name_since(start, net);
    }

    // shields run between the trunks of their net
    for (r, plan) in rows.iter().enumerate() {
        for (k, lane) in plan.lanes.iter().enumerate() {
            if let Lane::Shield(net) = *lane {
                let y = levels[r].lanes[k];
                let start = cell.shapes.len();
                trunks.land(&mut cell, net, false, 0, y)?;
                trunks.land(&mut cell, net, true, 0, y)?;
                cell.name_since(start, net);
            }
        }
    }

    // Lanes run over their landings and out to their trunks. A net with no
    // trunk spans all of its landings in every lane, so that its lanes above
    // and below the input row stay images of each other.
    let mut drawn_lanes = vec![];
    for ((r, k, net), xs) in &landings {
        let y = levels[*r].lanes[*k];
        let (mut x0, mut x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        if LANES_WITHOUT_TRUNK.contains(&net.as_str()) {
            let all = landings.iter().filter(|((_, _, n), _)| n == net).flat_map(|(_, v)| v.iter());
            x0 = *all.clone().min().unwrap();
            x1 = *all.max().unwrap();
        }
        let sides: Vec<bool> = match rows[*r].lanes[*k] {
            Lane::Full(_) => vec![false, true],
            Lane::Split(left, _) if left == net => vec![false],
            Lane::Split(..) => vec![true],
            Lane::Shield(_) => bail!("a stripe or riser landed on the shield in channel {r}"),
        };
        let start = cell.shapes.len();
        let mut landed = false;
        for right in sides {
            if trunks.has(net, right) {
                let x = trunks.via(&mut cell, net, right, y)?;
                landed = true;
                x0 = x0.min(x);
                x1 = x1.max(x);
            }
        }
        if !landed && !LANES_WITHOUT_TRUNK.contains(&net.as_str()) {
            bail!("lane of {net} in channel {r} reaches no trunk");
        }
        wire::track(&mut cell, x0, x1, y);
        cell.name_since(start, net);
        drawn_lanes.push((net.clone(), y, x0, x1));
    }

    // top rail over the well tap, and the well
    let start = cell.shapes.len();
    let vdd_rail = wire::tap_rail(&mut cell, true, -edge, edge, vdd_y, NTAP_NWELL_ENC);
    cell.name_since(start, "VDD");
    let Some(pfet) = rows.iter().position(|p| p.row.model == Model::Pfet) else { bail!("the floorplan has no pfet row") };
    let tap_top = vdd_y + LICON_SIZE / 2 + LICON_TAP_ENC_END;
    cell.add(Layer::Nwell, Rect::new(-edge - NTAP_NWELL_ENC, levels[pfet].diff_y - PDIFF_NWELL_ENC, edge + NTAP_NWELL_ENC, tap_top + NTAP_NWELL_ENC));

    // substrate tap strips between rows
    let mut vss_rects = vec![vss_rail];
    let start = cell.shapes.len();
    for &y in &tap_strips {
        vss_rects.push(wire::tap_strip(&mut cell, false, (-edge, edge, NTAP_NWELL_ENC), y, TAP_STRIP_MET1, PSDM_DIFF_ENC));
    }

    // VSS trunks drop onto the substrate rail and strips
    for &y in &substrate_taps {
        for right in [false, true] {
            let x = trunks.x[&("VSS".to_string(), right)];
            let inward = if right { x - TRUNK_PITCH } else { x + TRUNK_PITCH };
            wire::via1(&mut cell, inward, y);
            trunks.land(&mut cell, "VSS", right, inward, y)?;
        }
    }
    cell.name_since(start, "VSS");

    // Trunks, with ports on met3. Each spans the heights of its mirror too,
    // so that a pair of trunks loads its two nets alike.
    let mut port_rects: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for ((net, right), ys) in &trunks.reach {
        let x = trunks.x[&(net.clone(), *right)];
        let mirror = trunks.reach.get(&(swap(net), !*right)).map(|v| v.as_slice()).unwrap_or(&[]);
        let lo = ys.iter().chain(mirror).copied().min().unwrap();
        let hi = ys.iter().chain(mirror).copied().max().unwrap();
        let mut rect = wire::trunk(lo, hi, x);
        let short = (MET3_AREA / rect.width() - rect.height()).max(0);
        rect = rect.grow_xy(0, wire::snap_down(short / 2 + GRID));
        let start = cell.shapes.len();
        cell.add(Layer::Met3, rect);
        cell.name_since(start, net);
        if PORTS.contains(&net.as_str()) && net != "VSS" {
            port_rects.entry(net.clone()).or_default().push(rect);
        }
    }
    let (Some(&lo), Some(&hi)) = (trunks.centre.iter().min(), trunks.centre.iter().max()) else {
        bail!("the {CENTRE_NET} centre trunk reaches no strap");
    };
    let centre_trunk = wire::trunk(lo, hi, 0);
    let start = cell.shapes.len();
    cell.add(Layer::Met3, centre_trunk);
    cell.name_since(start, CENTRE_NET);
    port_rects.entry(CENTRE_NET.to_string()).or_default().push(centre_trunk);

    for (name, rects) in port_rects {
        let (direction, usage) = match name.as_str() {
            "CLK" => (PinDirection::Input, PinUse::Clock),
            "INP" | "INN" => (PinDirection::Input, PinUse::Signal),
            _ => (PinDirection::Output, PinUse::Signal),
        };
        cell.pins.push(Pin { name, layer: Layer::Met3, rects, direction, usage });
    }
    cell.pins.push(Pin { name: "VDD".into(), layer: Layer::Met1, rects: vec![vdd_rail], direction: PinDirection::Inout, usage: PinUse::Power });
    cell.pins.push(Pin { name: "VSS".into(), layer: Layer::Met1, rects: vss_rects, direction: PinDirection::Inout, usage: PinUse::Ground });
    for port in PORTS {
        if !cell.pins.iter().any(|p| p.name == port) {
            bail!("port {port} was not drawn");
        }
    }

    // origin at the lower left corner
    let bbox = cell.bbox();
    cell.translate(-bbox.x0, -bbox.y0);
    cell.check_grid(GRID)?;
    let rows = rows.iter().zip(&levels).map(|(plan, level)| (level.diff_y, level.diff_y + plan.row.height())).collect();
    let wire_nm = cell.wire_lengths();
    Ok(Drawing { cell, fingers: drawn, places, columns, straps, tap_reach: worst_reach, wire_nm, lanes: drawn_lanes, rows })
}

/// The lane of a channel that a stripe of `net` at x lands on.
fn find_lane(lanes: &[Lane], heights: &[i64], net: &str, x: i64) -> Result<(usize, i64)> {
    for (k, lane) in lanes.iter().enumerate() {
        let found = match *lane {
            Lane::Full(n) => n == net,
            Lane::Split(left, right) => (left == net && x < 0) || (right == net && x > 0),
            Lane::Shield(_) => false,
        };
        if found {
            return Ok((k, heights[k]));
        }
    }
    bail!("no lane takes {net} at x = {x} nm")
}

/// The gate contact pad of `net` beyond the row end next to the column at x,
/// which must be the outermost column on its side, so that a met1 run from
/// the column to the pad passes no other column.
fn end_pad(r: usize, row: &Row, pads: &[EndPad], net: &str, x: i64) -> Result<(i64, i64)> {
    let left = x < 0;
    let outermost = row.columns.iter().all(|c| if left { c.x >= x } else { c.x <= x });
    let pad = pads.iter().find(|(n, px, _)| n == net && if left { *px < row.x0() } else { *px > row.x1() });
    match pad {
        Some(&(_, px, py)) if outermost => Ok((px, py)),
        _ => bail!("row {r}: the {net} column at x = {x} nm is not the outermost beside a {net} gate pad"),
    }
}

/// Centre of the top rail above the last channel.
fn top_rail_y(last_lane: i64) -> i64 {
    last_lane + STRIPE_END + MET1_SPACE + RAIL_HEIGHT / 2
}

/// Join the gates of each net on each side with a poly strap. A strap whose
/// net has a trunk on its side is taken to a pad beyond the row end and on
/// to the trunk. The cross-coupled straps of a latch row end in pads at the
/// centre instead, and risers take each to its net's half of the lowest lane
/// above the row. Returns the pads beyond the row ends, and adds each strap
/// to `straps`.
fn draw_straps(
    cell: &mut Cell,
    r: usize,
    plan: &RowPlan,
    level: &Level,
    trunks: &mut Trunks,
    landings: &mut Landings,
    straps: &mut Vec<DrawnStrap>,
) -> Result<Vec<EndPad>> {
    let row = &plan.row;
    let mut groups: BTreeMap<(String, bool), (i64, i64)> = BTreeMap::new();
    for g in &row.gates {
        let key = (g.spec.gate.clone(), g.spec.side == Side::Top);
        let span = groups.entry(key).or_insert((g.x0, g.x1));
        span.0 = span.0.min(g.x0);
        span.1 = span.1.max(g.x1);
    }
    let offset = mos::pad_offset(row.model);
    let mut drawn: Vec<(bool, i64, i64)> = vec![];
    let mut inner: Vec<(String, bool, i64)> = vec![];
    let mut end_pads: Vec<EndPad> = vec![];
    for ((net, top), (gx0, gx1)) in groups {
        let side = if top { Side::Top } else { Side::Bottom };
        let strap_y = row.strap_y(level.diff_y, side);
        let in_left = gx0 < 0;
        let in_right = gx1 > 0;
        let left = trunks.has(&net, false) && in_left;
        let right = trunks.has(&net, true) && in_right;
        let mut pads = vec![];
        let (mut x0, mut x1) = (gx0, gx1);
        let centre = net == CENTRE_NET;
        if centre {
            if !(in_left && in_right) {
                bail!("row {r}: the {net} strap must span the centre");
            }
            pads.push(0);
        }
        if left {
            pads.push(row.x0() - offset);
            x0 = row.x0() - offset;
        }
        if right {
            pads.push(row.x1() + offset);
            x1 = row.x1() + offset;
        }
        if !left && !right && !centre {
            if in_left == in_right {
                bail!("row {r}: gate net {net} spans both halves and reaches no trunk");
            }
            let x = if in_left { -INNER_PAD } else { INNER_PAD };
            pads.push(x);
            x0 = x0.min(x);
            x1 = x1.max(x);
            inner.push((net.clone(), in_right, strap_y));
        }

        // a strap must not touch gates of another net on its side
        for g in &row.gates {
            if g.spec.side == side && g.spec.gate != net && g.x1 + POLY_SPACE > x0 && g.x0 - POLY_SPACE < x1 {
                bail!("row {r}: strap of {net} crosses gate {} of {}", g.spec.device, g.spec.gate);
            }
        }
        let reach = LICON_SIZE / 2 + LICON_POLY_ENC_END;
        for &(other_top, ox0, ox1) in &drawn {
            if other_top == top && ox1 + POLY_SPACE > x0 - reach && ox0 - POLY_SPACE < x1 + reach {
                bail!("row {r}: two gate straps overlap");
            }
        }
        drawn.push((top, x0 - reach, x1 + reach));

        let start = cell.shapes.len();
        mos::strap(cell, x0, x1, strap_y, &pads);
        straps.push(DrawnStrap { row: r, net: net.clone(), top, pads: pads.clone() });
        if centre {
            wire::via1(cell, 0, strap_y);
            wire::track(cell, 0, 0, strap_y);
            wire::via2(cell, 0, strap_y);
            trunks.centre.push(strap_y);
        }
        if left {
            wire::via1(cell, pads[0], strap_y);
            trunks.land(cell, &net, false, pads[0], strap_y)?;
            end_pads.push((net.clone(), pads[0], strap_y));
        }
        if right {
            let x = *pads.last().unwrap();
            wire::via1(cell, x, strap_y);
            trunks.land(cell, &net, true, x, strap_y)?;
            end_pads.push((net.clone(), x, strap_y));
        }
        cell.name_since(start, &net);
    }

    match (inner.as_slice(), plan.cross) {
        ([], Cross::No) => Ok(end_pads),
        ([(a, false, ya), (b, true, yb)] | [(b, true, yb), (a, false, ya)], Cross::Below(tab_left) | Cross::Above(tab_left)) if ya == yb => {
            let expected = match plan.cross {
                Cross::Above(_) => row.strap_y(level.diff_y, Side::Top),
                _ => row.strap_y(level.diff_y, Side::Bottom),
            };
            if *ya != expected {
                bail!("row {r}: the centre gate pads are not on the strap that the plan crosses");
            }
            cross_inner_pads(cell, r, (&plan.lanes, &level.lanes), (a, b), *ya, tab_left, landings)?;
            Ok(end_pads)
        }
        _ => bail!("row {r}: centre gate pads must come as one pair on one strap, in a row planned to cross"),
    }
}

/// Take the inner pad of the left half (net `a`, at -INNER_PAD) and of the
/// right half (net `b`) across each other to the lowest lane that holds both
/// as halves: `a` lands on the right half of that lane and `b` on the left.
/// One pad runs across on met2 at the strap; the other first climbs a met1
/// tab and runs across on met2 above it; both rise on met3.
fn cross_inner_pads(
    cell: &mut Cell,
    r: usize,
    (lanes, heights): (&[Lane], &[i64]),
    (a, b): (&str, &str),
    strap_y: i64,
    tab_left: bool,
    landings: &mut Landings,
) -> Result<()> {
    let Some(k) = lanes.iter().position(|lane| matches!(lane, Lane::Split(left, right) if *left == b && *right == a)) else {
        bail!("row {r}: no lane holds {b} on the left and {a} on the right");
    };
    let lane_y = heights[k];

    // each pad as (net, pad x, riser x, takes the tab)
    let pads = [(a, -INNER_PAD, RISER_X, tab_left), (b, INNER_PAD, -RISER_X, !tab_left)];
    for (net, pad_x, riser_x, tab) in pads {
        let start = cell.shapes.len();
        let run_y = if tab { strap_y + TAB_RISE } else { strap_y };
        if tab {
            let tab_rect = Rect::new(pad_x - PAD_MET1 / 2, strap_y - PAD_MET1 / 2, pad_x + PAD_MET1 / 2, run_y + PAD_MET1 / 2);
            cell.add(Layer::Met1, tab_rect);
        }
        wire::via1(cell, pad_x, run_y);
        wire::track(cell, pad_x, riser_x, run_y);
        wire::via2(cell, riser_x, run_y);
        // both risers start at the strap, so they face the clock trunk alike
        cell.add(Layer::Met3, wire::trunk(strap_y, lane_y, riser_x));
        wire::via2(cell, riser_x, lane_y);
        cell.name_since(start, net);
        landings.entry((r, k, net.to_string())).or_default().push(riser_x);
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;

    use super::*;
    use crate::spice::Junction;

    const FIRST_CUT: &str = r#"
cell = "sa_latch"
[tail]
finger_width_um = 1.0
fingers = 4
length_um = 0.15
[input]
finger_width_um = 1.5
fingers = 4
length_um = 0.15
[latch_n]
finger_width_um = 1.0
fingers = 2
length_um = 0.15
[latch_p]
finger_width_um = 1.0
fingers = 2
length_um = 0.15
[reset]
finger_width_um = 0.84
fingers = 1
length_um = 0.15
"#;

    fn sizes() -> Sizes {
        Sizes::parse(FIRST_CUT).unwrap()
    }

    fn unordered(f: &Finger) -> (String, String, BTreeSet<String>, String, Model, i64, i64) {
        let sd: BTreeSet<String> = [f.drain.clone(), f.source.clone()].into();
        (f.name.clone(), f.gate.clone(), sd, f.body.clone(), f.model, f.width_nm, f.length_nm)
    }

    fn assert_fails(text: &str, expected: &str) {
        let message = format!("{:#}", Sizes::parse(text).unwrap_err());
        assert!(message.contains(expected), "'{message}' lacks '{expected}'");
    }

    #[test]
    fn finger_list_matches_netlist() {
        for (input, tail, latch, reset) in [(4, 4, 2, 1), (4, 2, 1, 2), (6, 6, 3, 3), (8, 2, 4, 1)] {
            let mut s = sizes();
            s.input.fingers = input;
            s.tail.fingers = tail;
            s.latch_n.fingers = latch;
            s.latch_p.fingers = latch + 1;
            s.reset.fingers = reset;
            s.latch_p.width_nm = 420;
            let drawn = draw(&s).unwrap().fingers;
            let mut from_layout: Vec<_> = drawn.iter().map(unordered).collect();
            let mut from_netlist: Vec<_> = fingers(&s).iter().map(unordered).collect();
            from_layout.sort();
            from_netlist.sort();
            assert_eq!(from_layout, from_netlist, "sizes {input} {tail} {latch} {reset}");
        }
    }

    #[test]
    fn netlist_has_one_instance_per_finger() {
        let s = sizes();
        let text = netlist(&s, &draw(&s).unwrap().fingers, "designs/sense_amp.toml").unwrap();
        let instances = text.lines().filter(|l| l.starts_with('X')).count();
        assert_eq!(instances, 4 + 2 * 4 + 2 + 2 * 2 + 2 * 2 + 4);
        assert!(text.contains(".subckt sa_latch CLK INP INN OUTP OUTN VDD VSS"));
        assert!(text.contains("XMINP_3 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 "));
        assert!(text.contains("XMRDN_0 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "));
        assert!(!text.contains(" m="));
    }

    #[test]
    fn junctions_follow_the_finger_count() {
        // nfet latch fingers of 600 nm: an end region is 285 x 600 nm² with
        // 2 x (285 + 600) nm, half a shared one 280 x 600 / 2 nm² with 880 nm
        let end = Junction { area_nm2: 171_000, perimeter_nm: 1770 };
        let shared = Junction { area_nm2: 84_000, perimeter_nm: 880 };
        let cases = [(1, vec![(end, end)]), (2, vec![(end, shared), (end, shared)]), (3, vec![(shared, end), (shared, shared), (end, shared)])];
        for (count, expected) in cases {
            let mut s = sizes();
            s.latch_n = DeviceSize { width_nm: 600, fingers: count, length_nm: 150 };
            let drawing = draw(&s).unwrap();
            let list = fingers_with_junctions(&s, &drawing.fingers).unwrap();
            let mut found: Vec<(Junction, Junction)> =
                list.iter().filter(|f| f.name.starts_with("MNLN")).map(|f| f.junctions.map(|j| (j.drain, j.source)).unwrap()).collect();
            found.sort();
            let mut expected = expected.clone();
            expected.sort();
            assert_eq!(found, expected, "{count} fingers");
        }
    }

    #[test]
    fn every_conductor_carries_one_net_and_nets_never_overlap() {
        for s in [sizes(), uniform(420, 1, 150), uniform(5000, 8, 500)] {
            let cell = draw(&s).unwrap().cell;
            let conductors = [Layer::Poly, Layer::Licon, Layer::Li1, Layer::Mcon, Layer::Met1, Layer::Via, Layer::Met2, Layer::Via2, Layer::Met3];
            let wires: Vec<_> = cell.shapes.iter().filter(|s| conductors.contains(&s.layer)).collect();
            for w in &wires {
                assert!(w.net.is_some(), "{:?} {:?} has no net", w.layer, w.rect);
            }
            for (i, a) in wires.iter().enumerate() {
                for b in &wires[i + 1..] {
                    if a.layer == b.layer && a.net != b.net {
                        assert!(!a.rect.overlaps(&b.rect), "{:?} of {:?} and {:?} overlap", a.layer, a.net, b.net);
                    }
                }
            }
            let lengths = cell.wire_lengths();
            for net in ["CLK", "INP", "INN", "OUTP", "OUTN", "DP", "DN", "TAIL"] {
                assert!(lengths.get(net).copied().unwrap_or(0) > 0, "{net} has no wire");
            }
        }
    }

    /// Instances of a netlist whose drain and source are one net.
    fn one_net_devices(text: &str) -> Vec<String> {
        text.lines()
            .filter(|l| l.starts_with('X'))
            .map(|l| l.split_whitespace().collect::<Vec<_>>())
            .filter(|fields| fields[1] == fields[3])
            .map(|fields| fields[0].to_string())
            .collect()
    }

    #[test]
    fn no_device_has_drain_and_source_on_one_net() {
        let mut designs = vec![std::path::PathBuf::from("designs/sense_amp.toml")];
        let corners = std::fs::read_dir("tests/cases/size_corners").unwrap();
        designs.extend(corners.map(|entry| entry.unwrap().path()).filter(|p| p.extension().is_some_and(|e| e == "toml")));
        assert!(designs.len() > 10, "{designs:?}");
        for path in designs {
            let s = Sizes::load(&path).unwrap();
            let text = netlist(&s, &draw(&s).unwrap().fingers, "d").unwrap();
            assert!(text.contains("XMDUM_1 TAIL VSS VSS VSS "), "{}", path.display());
            assert_eq!(one_net_devices(&text), Vec::<String>::new(), "{}", path.display());
        }

        // a dummy with its outer diffusion on TAIL again is found
        let s = sizes();
        let text = netlist(&s, &draw(&s).unwrap().fingers, "d").unwrap().replace("XMDUM_1 TAIL VSS VSS VSS ", "XMDUM_1 TAIL VSS TAIL VSS ");
        assert_eq!(one_net_devices(&text), ["XMDUM_1"]);
    }

    #[test]
    fn dummies_tie_their_outer_diffusion_to_their_gate_pads() {
        // the outer VSS column's met1 reaches the VSS gate pad beyond each end
        for s in [sizes(), uniform(420, 1, 150), uniform(5000, 8, 500)] {
            let cell = draw(&s).unwrap().cell;
            let met1: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some("VSS")).map(|s| s.rect).collect();
            let diff: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect();
            let bottoms: BTreeSet<i64> = diff.iter().map(|r| r.y0).collect();
            let y0 = *bottoms.iter().nth(1).unwrap();
            let row: Vec<&Rect> = diff.iter().filter(|r| r.y0 == y0).collect();
            let (x0, x1, y1) = (row.iter().map(|r| r.x0).min().unwrap(), row.iter().map(|r| r.x1).max().unwrap(), row[0].y1);
            let (bottom, top) = (y0 - mos::STRAP_OFFSET, y1 + mos::STRAP_OFFSET);
            let reaches = |x: i64, y: i64| met1.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1);
            let column = mos::SD_END + LICON_SIZE / 2;
            let pad = mos::pad_offset(Model::Nfet);
            assert!(reaches(x0 + column, y0) && reaches(x0 - pad, bottom), "left dummy");
            assert!((x0 - pad..=x0 + column).all(|x| reaches(x, bottom)), "left dummy");
            assert!(reaches(x1 - column, y1) && reaches(x1 + pad, top), "right dummy");
            assert!((x1 - column..=x1 + pad).all(|x| reaches(x, top)), "right dummy");
        }
    }

    fn reference_wiring(s: &Sizes, cell: &str) -> Wiring {
        let drawing = draw(s).unwrap();
        Wiring {
            cell:      cell.into(),
            design:    "tests".into(),
            extracted: "tests".into(),
            sizes:     summary(s),
            wire_um:   drawing.wire_um(),
            caps:      vec![
                wiring::Cap { a: "DP".into(), b: "VSS".into(), ff: 1.0 },
                wiring::Cap { a: "DN".into(), b: "VSS".into(), ff: 1.2 },
                wiring::Cap { a: "CLK".into(), b: "TAIL".into(), ff: 0.25 },
            ],
            routes:    drawn_groups(&drawing)
                .into_iter()
                .map(|(net, place)| {
                    let ohm = if net == "DP" && place == "input.diff" { 30.0 } else if net == "DN" && place == "input.diff" { 50.0 } else { 10.0 };
                    Route { net, place, ohm }
                })
                .collect(),
        }
    }

    #[test]
    fn sizing_netlist_carries_junctions_and_mirrored_wiring() {
        let s = sizes();
        let drawing = draw(&s).unwrap();
        let text = sizing_netlist(&s, &drawing, &reference_wiring(&s, CELL), "designs/sense_amp.toml", "wiring.toml").unwrap();
        assert!(text.contains("XMINP_0 DP__input_0 INP__MINP_0 TAIL__input_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=1.78 ps=1.78\n"), "{text}");
        assert!(text.contains("\nCw_DN_VSS DN VSS__hub 1.10000f\nCw_DP_VSS DP VSS__hub 1.10000f\n"), "{text}");
        assert!(text.contains("\nCw_CLK_TAIL CLK__hub TAIL 0.25000f\n"), "{text}");

        // A shared 1.5 um nfet column holds 4 licons and 4 mcons, 185 / 4 +
        // 9.3 / 4 ohm, with 120 ohm/sq over 55 nm to each of two gate edges;
        // an end column has one edge.
        assert!(text.contains("\nRc_TAIL__input_0 TAIL__input_0 TAIL__input_diff 50.775\n"), "{text}");
        assert!(text.contains("\nRc_VSS__input_0 VSS__input_0 VSS__input_diff 52.975\n"), "{text}");

        // routes of 30 and 50 ohm on DP and DN are mirrored to 40
        assert!(text.contains("\nRw_DP__input_diff DP__input_diff DP 40.000\n"), "{text}");
        assert!(text.contains("\nRw_DN__input_diff DN__input_diff DN 40.000\n"), "{text}");
        assert!(text.contains("\nRw_CLK CLK CLK__hub 10.000\n"), "{text}");

        // Gates hang off their poly strap: 48.2 ohm/sq over 340 nm of a 150 nm
        // finger, and 430 nm of 170 nm strap between two INP gates that
        // share a DP column; the pad adds a poly contact and an mcon.
        assert!(text.contains("\nRg_MINP_0 INP__input_top_1 INP__MINP_0 109.253\n"), "{text}");
        assert!(text.contains("\nRs_INP__input_top_1 INP__input_top_1 INP__input_top_2 121.918\n"), "{text}");
        assert!(text.contains("\nRp_INP__input_top_0 INP__input_gate INP__input_top_0 161.300\n"), "{text}");
        assert!(text.ends_with("f\n.ends sa_latch\n"));
        assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), drawing.fingers.len());
    }

    #[test]
    fn sizing_netlist_scales_wiring_capacitance_and_not_routes() {
        // wider tail fingers lengthen the TAIL stripe of the tail row
        let s = sizes();
        let reference = reference_wiring(&s, CELL);
        let mut wide = s;
        wide.tail.width_nm = 3000;
        let drawing = draw(&wide).unwrap();
        let ratio = drawing.wire_um()["TAIL"] / reference.wire_um["TAIL"];
        assert!(ratio > 1.05, "{ratio}");
        let text = sizing_netlist(&wide, &drawing, &reference, "d", "w").unwrap();
        let clk_ratio = drawing.wire_um()["CLK"] / reference.wire_um["CLK"];
        let expected = format!("Cw_CLK_TAIL CLK__hub TAIL {:.5}f", 0.25 * (ratio * clk_ratio).sqrt());
        assert!(text.contains(&expected), "{expected} not in {text}");
        let expected = format!("Rw_TAIL__tail_diff TAIL__tail_diff TAIL {:.3}\n", 10.0);
        assert!(text.contains(&expected), "{expected} not in {text}");
        let expected = format!("Rw_VSS__tail_diff VSS__tail_diff VSS__hub {:.3}\n", 10.0);
        assert!(text.contains(&expected), "{expected} not in {text}");
    }

    #[test]
    fn drawn_resistance_by_hand() {
        // The committed tail row has two 0.5 um fingers on one CLK strap with
        // its pad at the centre, 215 nm from each gate: the gates joined sit
        // 152 + 9.3 ohm of pad and half of 48.2 ohm/sq x (215 / 170 + 340 /
        // 150) from the group node. Its TAIL column is shared by both
        // fingers: one licon and one mcon, with 120 ohm/sq over 55 nm of
        // 0.5 um diffusion to each of two gate edges.
        let s = Sizes::load(Path::new("designs/sense_amp.toml")).unwrap();
        let known = drawn_resistance(&draw(&s).unwrap()).unwrap();
        let at = |net: &str, place: &str| known[&(net.to_string(), place.to_string())];
        let strap = 161.3 + 0.5 * 48.2 * (215.0 / 170.0 + 340.0 / 150.0);
        assert!((at("CLK", "tail.gate") - strap).abs() < 1e-6, "{}", at("CLK", "tail.gate"));
        assert!((at("TAIL", "tail.diff") - (185.0 + 9.3 + 120.0 * 0.055 / 0.5 / 2.0)).abs() < 1e-6, "{}", at("TAIL", "tail.diff"));
        assert_eq!(known.len(), drawn_groups(&draw(&s).unwrap()).len() - PORTS.len());
    }

    #[test]
    fn sizing_netlist_needs_a_route_for_every_group_and_no_other() {
        let s = sizes();
        let drawing = draw(&s).unwrap();
        let mut missing = reference_wiring(&s, CELL);
        missing.routes.retain(|r| !(r.net == "OUTN" && r.place == "pfet.gate"));
        let message = format!("{:#}", sizing_netlist(&s, &drawing, &missing, "d", "w").unwrap_err());
        assert!(message.contains("has no route of net OUTP at pfet.gate") || message.contains("route of net OUTP at pfet.gate has no mirror image"), "{message}");

        let mut both = reference_wiring(&s, CELL);
        both.routes.retain(|r| !(r.place == "pfet.gate" && r.net.starts_with("OUT")));
        let message = format!("{:#}", sizing_netlist(&s, &drawing, &both, "d", "w").unwrap_err());
        assert!(message.contains("no route resistance for net OUTN at pfet.gate"), "{message}");

        let mut stray = reference_wiring(&s, CELL);
        stray.routes.push(Route { net: "TAIL".into(), place: "pfet.diff".into(), ohm: 1.0 });
        let message = format!("{:#}", sizing_netlist(&s, &drawing, &stray, "d", "w").unwrap_err());
        assert!(message.contains("route resistance for net TAIL at pfet.diff, which the drawing does not have"), "{message}");
    }

    #[test]
    fn sizing_netlist_books_the_drawn_dummy_diffusion() {
        // half a shared 280 nm region on TAIL, a 285 nm end on VSS
        let s = sizes();
        let text = sizing_netlist(&s, &draw(&s).unwrap(), &reference_wiring(&s, CELL), "d", "w").unwrap();
        assert!(text.contains("XMDUM_0 TAIL__input_0 VSS__MDUM_0 VSS__input_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57\n"), "{text}");
        assert!(text.contains("XMDUM_1 TAIL__input_4 VSS__MDUM_1 VSS__input_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57\n"), "{text}");
    }

    #[test]
    fn junction_check_holds_the_sizing_netlist_against_an_extraction() {
        // the sizing netlist itself stands in for an extraction that agrees
        let s = sizes();
        let drawing = draw(&s).unwrap();
        let text = sizing_netlist(&s, &drawing, &reference_wiring(&s, CELL), "d", "w").unwrap();
        assert_eq!(check_junctions(&s, &drawing, &text).unwrap(), 0.0);

        // one input finger with twice its drain area, or one finger fewer
        let wider = text.replacen("ad=0.21 as=0.21", "ad=0.42 as=0.21", 1);
        let message = format!("{:#}", check_junctions(&s, &drawing, &wider).unwrap_err());
        assert!(message.contains("nfet area on net DP"), "{message}");
        let fewer: String = text.lines().filter(|l| !l.starts_with("XMRDN_0")).map(|l| format!("{l}\n")).collect();
        let message = format!("{:#}", check_junctions(&s, &drawing, &fewer).unwrap_err());
        assert!(message.contains("25 devices where the drawing has 26 fingers"), "{message}");
    }

    #[test]
    fn mirror_swaps_every_pair_of_halves() {
        for (a, b) in [("INP", "INN"), ("DP", "DN"), ("OUTP", "OUTN")] {
            assert_eq!((swap(a), swap(b)), (b.to_string(), a.to_string()));
        }
        for net in ["CLK", "TAIL", "VDD", "VSS"] {
            assert_eq!(swap(net), net);
        }
    }

    #[test]
    fn sizing_netlist_refuses_wiring_of_another_cell() {
        let s = sizes();
        let message = format!("{:#}", sizing_netlist(&s, &draw(&s).unwrap(), &reference_wiring(&s, "nokit_latch"), "d", "w").unwrap_err());
        assert!(message.contains("nokit_latch"), "{message}");
    }

    #[test]
    fn input_pair_is_interdigitated_with_dummies_at_both_ends() {
        let rows = floorplan(&sizes()).unwrap();
        let devices: Vec<&str> = rows[1].row.gates.iter().map(|g| g.spec.device.as_str()).collect();
        assert_eq!(devices, ["MDUM", "MINP", "MINP", "MINN", "MINN", "MINP", "MINP", "MINN", "MINN", "MDUM"]);
    }

    #[test]
    fn drawing_lies_on_the_grid_and_starts_at_the_origin() {
        let cell = draw(&sizes()).unwrap().cell;
        let bbox = cell.bbox();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        cell.check_grid(GRID).unwrap();
        let names: BTreeSet<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, PORTS.iter().copied().collect());
    }

    #[test]
    fn halves_mirror_each_other() {
        // diffusion mirrors exactly; trunks stand at mirrored places
        let cell = draw(&sizes()).unwrap().cell;
        let bbox = cell.bbox();
        let axis2 = bbox.x0 + bbox.x1;
        let rects = |layer: Layer| -> Vec<Rect> { cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
        let diff = rects(Layer::Diff);
        for r in &diff {
            let m = Rect::new(axis2 - r.x1, r.y0, axis2 - r.x0, r.y1);
            assert!(diff.iter().any(|d| (d.x0 - m.x0).abs() <= GRID && d.y0 == m.y0 && d.y1 == m.y1), "{r:?} has no mirror");
        }
        let trunks = rects(Layer::Met3);
        for r in &trunks {
            assert!(trunks.iter().any(|t| (t.x0 + r.x1 - axis2).abs() <= GRID), "trunk {r:?} has no mirror");
        }
    }

    #[test]
    fn lanes_beside_the_input_row_are_images_of_each_other() {
        // a tail row wider than the input row
        let mut s = sizes();
        s.tail.fingers = 8;
        s.tail.width_nm = 2000;
        s.tail.length_nm = 500;
        let lanes = draw(&s).unwrap().lanes;
        let spans = |net: &str| -> Vec<(i64, i64)> { lanes.iter().filter(|l| l.0 == net).map(|l| (l.2, l.3)).collect() };
        let tail = spans("TAIL");
        assert_eq!(tail.len(), 2);
        assert_eq!(tail[0], tail[1]);
        let (dp, dn) = (spans("DP"), spans("DN"));
        let (dp_low, dn_low) = (dp.iter().min_by_key(|s| s.0).unwrap(), dn.iter().max_by_key(|s| s.1).unwrap());
        assert_eq!(dp_low.0, -dn_low.1, "DP {dp_low:?} against DN {dn_low:?}");
    }

    #[test]
    fn lanes_beside_the_input_row_stand_alike_from_its_straps() {
        for (tail_fingers, latch_fingers) in [(2, 2), (32, 2), (2, 32)] {
            let mut s = sizes();
            s.tail.fingers = tail_fingers;
            s.latch_n.fingers = latch_fingers;
            let drawing = draw(&s).unwrap();
            let (y0, y1) = drawing.rows[1];
            let lane = |net: &str| drawing.lanes.iter().find(|l| l.0 == net).map(|l| l.1).unwrap();
            assert_eq!(lane("DP") - y1, y0 - lane("DN"), "tail {tail_fingers}, nfet latch {latch_fingers}");
        }
    }

    #[test]
    fn rails_and_tap_implants_reach_the_cell_edge() {
        let cell = draw(&sizes()).unwrap().cell;
        let bbox = cell.bbox();
        for layer in [Layer::Met1, Layer::Psdm, Layer::Nsdm] {
            let reaches = |x: i64| cell.shapes.iter().any(|s| s.layer == layer && (s.rect.x0 == x || s.rect.x1 == x));
            assert!(reaches(bbox.x0) && reaches(bbox.x1), "{layer:?} stops short of the cell edge");
        }
        let top_nsdm = cell.shapes.iter().filter(|s| s.layer == Layer::Nsdm).map(|s| s.rect.y1).max().unwrap();
        assert_eq!(top_nsdm, bbox.y1);
    }

    #[test]
    fn width_off_the_grid_fails() {
        assert_fails(&FIRST_CUT.replacen("finger_width_um = 1.5", "finger_width_um = 1.505", 1), "off the 10 nm grid");
    }

    #[test]
    fn finger_under_the_smallest_width_fails() {
        assert_fails(&FIRST_CUT.replacen("finger_width_um = 0.84", "finger_width_um = 0.41", 1), "lies outside 0.42 to 5 um");
        Sizes::parse(&FIRST_CUT.replacen("finger_width_um = 0.84", "finger_width_um = 0.42", 1)).unwrap();
    }

    #[test]
    fn lengths_and_counts_out_of_range_fail() {
        assert_fails(&FIRST_CUT.replacen("length_um = 0.15", "length_um = 0.14", 1), "lies outside 0.15 to 1 um");
        assert_fails(&FIRST_CUT.replacen("length_um = 0.15", "length_um = 1.01", 1), "lies outside 0.15 to 1 um");
        assert_fails(&FIRST_CUT.replacen("fingers = 4", "fingers = 0", 1), "fingers = 0");
        assert_fails(&FIRST_CUT.replacen("fingers = 4", "fingers = 34", 1), "fingers = 34");
        assert_fails(&FIRST_CUT.replacen("finger_width_um = 1.0", "finger_width_um = 5.01", 1), "lies outside 0.42 to 5 um");
        Sizes::parse(&FIRST_CUT.replacen("finger_width_um = 1.0", "finger_width_um = 5.0", 1)).unwrap();
        Sizes::parse(&FIRST_CUT.replacen("length_um = 0.15", "length_um = 1.0", 1)).unwrap();
        Sizes::parse(&FIRST_CUT.replacen("fingers = 4", "fingers = 32", 1)).unwrap();
    }

    fn uniform(width_nm: i64, fingers: usize, length_nm: i64) -> Sizes {
        let size = DeviceSize { width_nm, fingers, length_nm };
        let even = |n: usize| DeviceSize { fingers: n.max(2) + n % 2, ..size };
        Sizes { tail: even(fingers), input: even(fingers.max(4)), latch_n: size, latch_p: size, reset: size }
    }

    #[test]
    fn largest_legal_sizes_draw_within_latch_up_reach() {
        for (width, fingers, length) in [(5000, 32, 1000), (5000, 1, 1000), (5000, 1, 150)] {
            let reach = drawable(&uniform(width, fingers, length)).unwrap();
            assert!(reach < LATCHUP_TAP_DISTANCE, "{width} nm x {fingers} x {length} nm: {reach} nm");
        }
        let mut s = sizes();
        s.input.width_nm = 5000;
        s.latch_n.width_nm = 3500;
        drawable(&s).unwrap();
    }

    #[test]
    fn tap_reach_takes_the_nearest_tap_at_the_worst_point() {
        // a row between two taps is worst at their midpoint, in either order
        assert_eq!(tap_reach(2000, 12000, &[0, 20000]), 10000);
        assert_eq!(tap_reach(2000, 12000, &[20000, 0]), 10000);
        // and at its far edge where the midpoint lies outside it
        assert_eq!(tap_reach(2000, 6000, &[0, 20000]), 6000);
        assert_eq!(tap_reach(14000, 18000, &[20000, 0]), 6000);
        assert_eq!(tap_reach(3000, 7000, &[10000]), 7000);
    }

    #[test]
    fn diffusion_just_past_the_latch_up_reach_is_refused() {
        assert_eq!(check_tap_reach(0, Model::Nfet, 1000, LATCHUP_TAP_DISTANCE - GRID, &[0]).unwrap(), LATCHUP_TAP_DISTANCE - GRID);
        let message = format!("{:#}", check_tap_reach(2, Model::Pfet, 1000, LATCHUP_TAP_DISTANCE, &[0]).unwrap_err());
        assert!(message.contains("row 2 (pfet)") && message.contains("latch-up"), "{message}");
        assert!(check_tap_reach(0, Model::Nfet, 0, 1000, &[]).is_err());
    }

    #[test]
    fn via1_cuts_coincide_or_keep_their_spacing() {
        // tail and input rows of unequal pitch, which once crowded one lane
        let cases = [(4, 500, 200, 150), (6, 500, 300, 150), (4, 1000, 150, 180), (8, 2000, 500, 150), (32, 5000, 1000, 150)];
        for (fingers, width, tail_length, input_length) in cases {
            let mut s = sizes();
            s.tail = DeviceSize { width_nm: width, fingers, length_nm: tail_length };
            s.input.length_nm = input_length;
            let cell = draw(&s).unwrap().cell;
            let mut cuts: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Via).map(|s| s.rect).collect();
            cuts.sort_by_key(|r| (r.x0, r.y0));
            cuts.dedup();
            for (i, a) in cuts.iter().enumerate() {
                for b in &cuts[i + 1..] {
                    let gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(gap >= VIA_SPACE, "tail {fingers} x {width}/{tail_length}: via1 {a:?} and {b:?} {gap} nm apart");
                }
            }
        }
    }

    #[test]
    fn two_input_fingers_per_side_fail() {
        assert_fails(&FIRST_CUT.replacen("fingers = 4\nlength_um = 0.15\n[latch_n]", "fingers = 2\nlength_um = 0.15\n[latch_n]", 1), "at least 4");
    }

    #[test]
    fn odd_tail_finger_count_fails() {
        assert_fails(&FIRST_CUT.replacen("fingers = 4", "fingers = 3", 1), "[tail] fingers = 3 must be even");
        assert_fails(&FIRST_CUT.replacen("fingers = 4", "fingers = 1", 1), "[tail] fingers = 1 must be even");
        Sizes::parse(&FIRST_CUT.replacen("fingers = 4", "fingers = 2", 1)).unwrap();
    }

    #[test]
    fn odd_input_finger_count_fails() {
        assert_fails(&FIRST_CUT.replacen("fingers = 4\nlength_um = 0.15\n[latch_n]", "fingers = 3\nlength_um = 0.15\n[latch_n]", 1), "must be even");
    }

    #[test]
    fn garbled_or_missing_design_file_fails() {
        assert_fails("cell = \"sa_latch\"\n[tail\n", "not a valid sense amplifier design");
        assert_fails(&FIRST_CUT.replace("[reset]", "[rest]"), "not a valid sense amplifier design");
        assert_fails(&FIRST_CUT.replace("cell = \"sa_latch\"", "cell = \"nokit_latch\""), "expected \"sa_latch\"");
        let missing = Sizes::load(Path::new("designs/no_such_design.toml")).unwrap_err();
        assert!(format!("{missing:#}").contains("cannot read design file"));
    }
}
