// ============================================================================
// wiring.rs  Wiring capacitance from the extracted layout
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::spice::Model;

/// One wiring capacitance between two nets, with `a < b`.
#[derive(Clone, Debug, PartialEq)]
pub struct Cap {
    pub a:  String,
    pub b:  String,
    pub ff: f64,
}

/// The pair in string order.
fn ordered(x: &str, y: &str) -> (String, String) {
    if x <= y {
        (x.to_string(), y.to_string())
    } else {
        (y.to_string(), x.to_string())
    }
}

fn cap_list(pairs: BTreeMap<(String, String), f64>) -> Vec<Cap> {
    pairs.into_iter().map(|((a, b), ff)| Cap { a, b, ff }).collect()
}

// ----------------------------------------------------------------------------
// Extracted netlist reader
// ----------------------------------------------------------------------------

/// The net of an extracted node. Magic's resistance extraction splits a net
/// into pieces named `NET__piece`, and writes inner nets in lower case.
pub(crate) fn net_of<'a>(node: &str, spelling: &BTreeMap<String, &'a str>) -> Option<&'a str> {
    let net = node.split_once("__").map_or(node, |(net, _)| net);
    spelling.get(&net.to_ascii_uppercase()).copied()
}

/// A SPICE value such as `1.907e-17`, `0.01907f`, `19.07a` or `1.5k`.
pub(crate) fn spice_number(value: &str) -> Option<f64> {
    let lower = value.to_ascii_lowercase();
    let suffixes: [(&str, f64); 9] = [
        ("meg", 1e6),
        ("g",   1e9),
        ("k",   1e3),
        ("m",   1e-3),
        ("u",   1e-6),
        ("n",   1e-9),
        ("p",   1e-12),
        ("f",   1e-15),
        ("a",   1e-18),
    ];
    let (number, scale) = suffixes
        .iter()
        .find_map(|(suffix, scale)| lower.strip_suffix(suffix).map(|number| (number, *scale)))
        .unwrap_or((lower.as_str(), 1.0));
    number.parse::<f64>().ok().map(|x| x * scale)
}

/// Walk the lines of subcircuit `cell` in a flat netlist, after its
/// `.subckt` line and up to its `.ends`, with `$` comments cut and `*`
/// comments and blank lines left out. `visit` takes the fields of each
/// line, and its error is given the line's number and text.
pub(crate) fn walk_subckt(text: &str, cell: &str, mut visit: impl FnMut(&[&str]) -> Result<()>) -> Result<()> {
    let mut start: Option<usize> = None;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.split('$').next().unwrap_or("").trim();
        let fail = |what: String| anyhow!("line {number} `{}`: {what}", raw.trim());
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let keyword = fields[0].to_ascii_lowercase();

        // Subcircuit bounds
        if start.is_none() {
            if keyword == ".subckt" && fields.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell)) {
                start = Some(number);
            }
            continue;
        }
        if keyword == ".ends" {
            if let Some(name) = fields.get(1) {
                if !name.eq_ignore_ascii_case(cell) {
                    return Err(fail(format!("ends subcircuit {name} inside {cell}")));
                }
            }
            return Ok(());
        }
        visit(&fields).map_err(|error| fail(format!("{error:#}")))?;
    }
    match start {
        None => bail!("no `.subckt {cell}` line in the extracted netlist"),
        Some(start) => bail!("the extracted netlist is truncated: no `.ends` after `.subckt {cell}` on line {start}"),
    }
}

/// Wiring capacitances of subcircuit `cell` in a flat netlist written by
/// Magic, with net names in the spelling of `known`. Parallel capacitors
/// are summed.
pub fn read_extracted(text: &str, cell: &str, known: &[&str]) -> Result<Vec<Cap>> {
    let spelling: BTreeMap<String, &str> = known.iter().map(|net| (net.to_ascii_uppercase(), *net)).collect();
    let mut pairs: BTreeMap<(String, String), f64> = BTreeMap::new();
    let mut touched: BTreeSet<&str> = BTreeSet::new();

    // Continuations, refused before any line is read because each one
    // changes the meaning of the line above it
    for (index, raw) in text.lines().enumerate() {
        if raw.trim_start().starts_with('+') {
            bail!("line {} `{}`: continuation lines are not read, join them to the line above", index + 1, raw.trim());
        }
    }

    walk_subckt(text, cell, |fields| {
        match fields[0].to_ascii_lowercase().chars().next() {
            Some('x') | Some('m') => {
                if fields.len() < 6 {
                    bail!("device line has fewer than 6 fields");
                }
                for node in &fields[1..5] {
                    if let Some(name) = net_of(node, &spelling) {
                        touched.insert(name);
                    }
                }
            }
            Some('c') => {
                if fields.len() != 4 {
                    bail!("capacitor line has {} fields, expected 4 (name, net, net, value)", fields.len());
                }
                let mut ends = Vec::with_capacity(2);
                for node in &fields[1..3] {
                    match net_of(node, &spelling) {
                        Some(name) => ends.push(name),
                        None => bail!("capacitor to net {node}, which is not a net of {cell}"),
                    }
                }
                if ends[0] == ends[1] {
                    bail!("capacitor with both ends on net {}", ends[0]);
                }
                let value = spice_number(fields[3]).ok_or_else(|| anyhow!("capacitor value {} does not parse", fields[3]))?;
                if !value.is_finite() || value < 0.0 {
                    bail!("capacitor value {} is not a finite value of at least 0", fields[3]);
                }
                touched.insert(ends[0]);
                touched.insert(ends[1]);
                *pairs.entry(ordered(ends[0], ends[1])).or_insert(0.0) += value * 1e15;
            }
            // resistors are read by resistance::read_network
            Some('r') => {}
            _ => bail!("neither a device, a capacitor nor a comment"),
        }
        Ok(())
    })?;

    // Whole-file checks
    for net in known {
        if !touched.contains(net) {
            bail!("net {net} is missing from the extracted netlist");
        }
    }
    if pairs.is_empty() {
        bail!("subcircuit {cell} holds no capacitor, so the extraction carries no wiring capacitance");
    }
    Ok(cap_list(pairs))
}

// ----------------------------------------------------------------------------
// Junctions of the extracted devices
// ----------------------------------------------------------------------------

/// The flavour of an extracted device line with its four terminals and model.
pub(crate) fn device_model(fields: &[&str]) -> Result<Model> {
    if fields.len() < 6 {
        bail!("device line has fewer than 6 fields");
    }
    match fields[5] {
        "sky130_fd_pr__nfet_01v8" => Ok(Model::Nfet),
        "sky130_fd_pr__pfet_01v8" => Ok(Model::Pfet),
        other => bail!("device of model {other}, which the latch does not use"),
    }
}

/// Total drain and source area in µm² and perimeter in µm on each net, by
/// device flavour.
pub type JunctionTotals = BTreeMap<(String, Model), (f64, f64)>;

/// The junction totals of the devices of subcircuit `cell` in a flat netlist
/// written by Magic, with net names in the spelling of `known`, and the count
/// of devices.
pub fn read_junctions(text: &str, cell: &str, known: &[&str]) -> Result<(JunctionTotals, usize)> {
    let spelling: BTreeMap<String, &str> = known.iter().map(|net| (net.to_ascii_uppercase(), *net)).collect();
    let mut totals = JunctionTotals::new();
    let mut count = 0;
    walk_subckt(text, cell, |fields| {
        if !fields[0].to_ascii_lowercase().starts_with('x') {
            return Ok(());
        }
        let model = device_model(fields)?;
        let mut values = BTreeMap::new();
        for pair in &fields[6..] {
            let Some((key, value)) = pair.split_once('=') else { bail!("parameter {pair} has no value") };
            let number: f64 = value.parse().map_err(|_| anyhow!("parameter {pair} does not parse"))?;
            if !number.is_finite() || number < 0.0 {
                bail!("parameter {pair} is not a finite value of at least 0");
            }
            values.insert(key.to_ascii_lowercase(), number);
        }
        for (node, area, perimeter) in [(fields[1], "ad", "pd"), (fields[3], "as", "ps")] {
            let Some(name) = net_of(node, &spelling) else {
                bail!("device terminal on net {node}, which is not a net of {cell}");
            };
            let (Some(a), Some(p)) = (values.get(area), values.get(perimeter)) else {
                bail!("device line gives no {area} and {perimeter}");
            };
            let total = totals.entry((name.to_string(), model)).or_insert((0.0, 0.0));
            total.0 += a;
            total.1 += p;
        }
        count += 1;
        Ok(())
    })?;
    Ok((totals, count))
}

/// Compare the junction totals that the extraction gives with the ones that
/// a netlist books. Every net and flavour must be on both sides, with area
/// and perimeter within `tolerance` (a fraction of the larger). Returns the
/// largest difference found, as a fraction.
pub fn compare_junctions(extracted: &JunctionTotals, booked: &JunctionTotals, tolerance: f64) -> Result<f64> {
    let flavour = |model: &Model| match model {
        Model::Nfet => "nfet",
        Model::Pfet => "pfet",
    };
    let mut worst: f64 = 0.0;
    for key in extracted.keys().chain(booked.keys()) {
        let (net, model) = key;
        let (Some(x), Some(b)) = (extracted.get(key), booked.get(key)) else {
            let side = if extracted.contains_key(key) { "the netlist books none" } else { "the extraction has none" };
            bail!("{} diffusion on net {net}: {side}", flavour(model));
        };
        for (what, from_extraction, from_netlist) in [("area", x.0, b.0), ("perimeter", x.1, b.1)] {
            let larger = from_extraction.max(from_netlist);
            let difference = if larger > 0.0 { (from_extraction - from_netlist).abs() / larger } else { 0.0 };
            if difference > tolerance {
                bail!(
                    "{} {what} on net {net}: the extraction gives {from_extraction:.4}, the netlist books {from_netlist:.4} ({:.2}% apart, more than {:.2}%)",
                    flavour(model),
                    difference * 100.0,
                    tolerance * 100.0
                );
            }
            worst = worst.max(difference);
        }
    }
    Ok(worst)
}

// ----------------------------------------------------------------------------
// Wiring file
// ----------------------------------------------------------------------------

/// The wiring resistance of one group of terminals of a net (a port, or the
/// diffusion or gates of one row), beyond the contacts of its fingers.
#[derive(Clone, Debug, PartialEq)]
pub struct Route {
    pub net:   String,
    pub place: String,
    pub ohm:   f64,
}

/// The committed wiring of one layout: capacitances, route resistances and
/// the drawn wire length of each net at the sizes the layout was drawn with.
#[derive(Clone, Debug, PartialEq)]
pub struct Wiring {
    pub cell:      String,
    pub design:    String,
    pub extracted: String,
    pub sizes:     String,
    pub wire_um:   BTreeMap<String, f64>,
    pub caps:      Vec<Cap>,
    pub routes:    Vec<Route>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CapEntry {
    nets: Vec<String>,
    ff:   f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RouteEntry {
    net:   String,
    place: String,
    ohm:   f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct WiringFile {
    cell:      String,
    design:    String,
    extracted: String,
    sizes:     String,
    wire_um:   BTreeMap<String, f64>,
    cap:       Vec<CapEntry>,
    route:     Vec<RouteEntry>,
}

const RULE_DOUBLE: &str = "# ============================================================================";
const RULE_SINGLE: &str = "# ----------------------------------------------------------------------------";

/// A TOML basic string.
fn quoted(text: &str) -> String {
    let mut out = String::from("\"");
    for c in text.chars() {
        match c {
            '"' => out.push_str("\\\""),
            '\\' => out.push_str("\\\\"),
            '\n' => out.push_str("\\n"),
            '\t' => out.push_str("\\t"),
            '\r' => out.push_str("\\r"),
            c if c.is_control() => {
                let _ = write!(out, "\\u{:04X}", c as u32);
            }
            c => out.push(c),
        }
    }
    out.push('"');
    out
}

/// A TOML key, bare where TOML allows it.
fn key(name: &str) -> String {
    let bare = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-');
    if bare {
        name.to_string()
    } else {
        quoted(name)
    }
}

/// Text for a comment line, kept on one line.
fn one_line(text: &str) -> String {
    text.chars().map(|c| if c.is_control() { ' ' } else { c }).collect()
}

impl Wiring {
    /// The wiring file, written by hand so that its layout stays stable.
    pub fn to_toml(&self, generator: &str) -> String {
        let mut text = String::new();

        // Banner and provenance
        let _ = writeln!(text, "{RULE_DOUBLE}");
        let _ = writeln!(text, "# {}.wiring.toml  Wiring capacitance and resistance of {}", one_line(&self.cell), one_line(&self.cell));
        let _ = writeln!(text, "{RULE_DOUBLE}");
        let _ = writeln!(text, "# Generated by {} from {},", one_line(generator), one_line(&self.extracted));
        let _ = writeln!(text, "# the Magic extraction with resistance of the layout that `madlatch build`");
        let _ = writeln!(text, "# draws from {}.", one_line(&self.design));
        let _ = writeln!(text, "# Do not edit this file. Refresh it with `make wiring`.");
        let _ = writeln!(text);
        let _ = writeln!(text, "cell      = {}", quoted(&self.cell));
        let _ = writeln!(text, "design    = {}", quoted(&self.design));
        let _ = writeln!(text, "extracted = {}", quoted(&self.extracted));
        let _ = writeln!(text, "sizes     = {}", quoted(&self.sizes));

        // Wire lengths
        let _ = writeln!(text);
        let _ = writeln!(text, "{RULE_SINGLE}");
        let _ = writeln!(text, "# Drawn wire length per net, um");
        let _ = writeln!(text, "{RULE_SINGLE}");
        let _ = writeln!(text);
        let _ = writeln!(text, "[wire_um]");
        let keys: Vec<(String, f64)> = self.wire_um.iter().map(|(net, um)| (key(net), *um)).collect();
        let width = keys.iter().map(|(name, _)| name.chars().count()).max().unwrap_or(0);
        for (name, um) in &keys {
            let _ = writeln!(text, "{name:<width$} = {um:.3}");
        }

        // Capacitances
        let _ = writeln!(text);
        let _ = writeln!(text, "{RULE_SINGLE}");
        let _ = writeln!(text, "# Wiring capacitance per pair of nets, fF");
        let _ = writeln!(text, "{RULE_SINGLE}");
        for cap in &self.caps {
            let _ = writeln!(text);
            let _ = writeln!(text, "[[cap]]");
            let _ = writeln!(text, "nets = [{}, {}]", quoted(&cap.a), quoted(&cap.b));
            let _ = writeln!(text, "ff   = {:.5}", cap.ff);
        }

        // Route resistances
        let _ = writeln!(text);
        let _ = writeln!(text, "{RULE_SINGLE}");
        let _ = writeln!(text, "# Route resistance per net and group of terminals, ohm, beyond the");
        let _ = writeln!(text, "# contacts of the fingers");
        let _ = writeln!(text, "{RULE_SINGLE}");
        for route in &self.routes {
            let _ = writeln!(text);
            let _ = writeln!(text, "[[route]]");
            let _ = writeln!(text, "net   = {}", quoted(&route.net));
            let _ = writeln!(text, "place = {}", quoted(&route.place));
            let _ = writeln!(text, "ohm   = {:.3}", route.ohm);
        }
        text
    }

    /// Read and check a wiring file.
    pub fn load(path: &Path) -> Result<Wiring> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read wiring file {}", path.display()))?;
        Wiring::parse(&text).with_context(|| format!("wiring file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Wiring> {
        let file: WiringFile = toml::from_str(text).context("not a valid wiring file")?;

        // Wire lengths
        for (net, um) in &file.wire_um {
            if !um.is_finite() || *um <= 0.0 {
                bail!("[wire_um] {net} = {um} is not a positive length");
            }
        }

        // Capacitances
        let mut pairs: BTreeMap<(String, String), f64> = BTreeMap::new();
        for (index, entry) in file.cap.iter().enumerate() {
            let place = format!("[[cap]] {} (nets = {:?})", index + 1, entry.nets);
            if entry.nets.len() != 2 {
                bail!("{place} must name exactly two nets");
            }
            if entry.nets[0] == entry.nets[1] {
                bail!("{place} names the same net twice");
            }
            if !entry.ff.is_finite() || entry.ff < 0.0 {
                bail!("{place}: ff = {} is not a finite value of at least 0", entry.ff);
            }
            for net in &entry.nets {
                if !file.wire_um.contains_key(net) {
                    bail!("{place}: net {net} has no entry in [wire_um]");
                }
            }
            if pairs.insert(ordered(&entry.nets[0], &entry.nets[1]), entry.ff).is_some() {
                bail!("{place}: this pair of nets appears twice");
            }
        }

        // Route resistances
        let mut routes: BTreeMap<(String, String), f64> = BTreeMap::new();
        for (index, entry) in file.route.iter().enumerate() {
            let place = format!("[[route]] {} (net = {:?}, place = {:?})", index + 1, entry.net, entry.place);
            if !file.wire_um.contains_key(&entry.net) {
                bail!("{place}: net {} has no entry in [wire_um]", entry.net);
            }
            if entry.place.trim().is_empty() {
                bail!("{place}: the place is empty");
            }
            if !entry.ohm.is_finite() || entry.ohm < 0.0 {
                bail!("{place}: ohm = {} is not a finite value of at least 0", entry.ohm);
            }
            if routes.insert((entry.net.clone(), entry.place.clone()), entry.ohm).is_some() {
                bail!("{place}: this net and place appear twice");
            }
        }

        Ok(Wiring {
            cell:      file.cell,
            design:    file.design,
            extracted: file.extracted,
            sizes:     file.sizes,
            wire_um:   file.wire_um,
            caps:      cap_list(pairs),
            routes:    routes.into_iter().map(|((net, place), ohm)| Route { net, place, ohm }).collect(),
        })
    }

    // ------------------------------------------------------------------------
    // Scaling to other sizes
    // ------------------------------------------------------------------------

    /// The wiring at the wire lengths `wire_um`, made mirror-symmetric.
    /// A signal net scales by its ratio of wire lengths to the reference and
    /// a supply net by 1. A cap between two signal nets takes the geometric
    /// mean of their ratios. Each cap is then replaced by the mean of itself
    /// and its mirrored pair, a missing pair counting as 0 fF.
    pub fn scaled(&self, wire_um: &BTreeMap<String, f64>, supplies: &[&str], mirror: &dyn Fn(&str) -> String) -> Result<Vec<Cap>> {
        let ratio = |net: &str| self.ratio(net, wire_um, supplies);

        // Scaling
        let mut pairs: BTreeMap<(String, String), f64> = BTreeMap::new();
        for cap in &self.caps {
            let (a_signal, b_signal) = (!supplies.contains(&cap.a.as_str()), !supplies.contains(&cap.b.as_str()));
            let (s_a, s_b) = (ratio(&cap.a)?, ratio(&cap.b)?);
            let scale = match (a_signal, b_signal) {
                (true, true) => (s_a * s_b).sqrt(),
                (true, false) => s_a,
                (false, true) => s_b,
                (false, false) => 1.0,
            };
            *pairs.entry(ordered(&cap.a, &cap.b)).or_insert(0.0) += cap.ff * scale;
        }

        // Mirror images
        let image = |a: &str, b: &str| -> Result<(String, String)> {
            let (x, y) = (mirror(a), mirror(b));
            for (net, net_image) in [(a, &x), (b, &y)] {
                let back = mirror(net_image);
                if back != net {
                    bail!("the mirror maps {net} to {net_image} but {net_image} to {back}");
                }
            }
            if x == y {
                bail!("the mirror maps both nets of cap {a}-{b} to {x}");
            }
            Ok(ordered(&x, &y))
        };

        // Symmetric mean
        let mut symmetric: BTreeMap<(String, String), f64> = BTreeMap::new();
        for ((a, b), ff) in &pairs {
            let other = image(a, b)?;
            let other_ff = pairs.get(&other).copied().unwrap_or(0.0);
            let mean = 0.5 * (ff + other_ff);
            symmetric.insert((a.clone(), b.clone()), mean);
            symmetric.insert(other, mean);
        }
        Ok(cap_list(symmetric))
    }

    /// Ratio of a net's wire length at the new sizes to the reference's; 1
    /// for a supply.
    fn ratio(&self, net: &str, wire_um: &BTreeMap<String, f64>, supplies: &[&str]) -> Result<f64> {
        if supplies.contains(&net) {
            return Ok(1.0);
        }
        let now = *wire_um.get(net).ok_or_else(|| anyhow!("net {net} has no wire length at the new sizes"))?;
        let reference = *self.wire_um.get(net).ok_or_else(|| anyhow!("net {net} has no reference wire length in the wiring of {}", self.cell))?;
        if !now.is_finite() || now <= 0.0 {
            bail!("net {net} has wire length {now} um at the new sizes, which is not a positive length");
        }
        if !reference.is_finite() || reference <= 0.0 {
            bail!("net {net} has reference wire length {reference} um, which is not a positive length");
        }
        Ok(now / reference)
    }

    /// Route resistances for other sizes, as (net, place) to ohms: each
    /// route as the reference extraction gives it, replaced by the mean of
    /// itself and its mirror image, which must exist. Routes are not scaled
    /// with the drawn wire length. What grows with the drawing, the contacts
    /// and the poly gate straps, is drawn into the sizing netlist, and the
    /// metal that remains changed little over the size corners, whereas
    /// scaling it with the wire length of its net made it up to eight times
    /// too large.
    pub fn routes(&self, mirror: &dyn Fn(&str) -> String) -> Result<BTreeMap<(String, String), f64>> {
        let scaled: BTreeMap<(String, String), f64> = self.routes.iter().map(|r| ((r.net.clone(), r.place.clone()), r.ohm)).collect();
        let mut symmetric = BTreeMap::new();
        for ((net, place), ohm) in &scaled {
            let image = (mirror(net), place.clone());
            let Some(other) = scaled.get(&image) else {
                bail!("the route of net {net} at {place} has no mirror image on net {}", image.0);
            };
            symmetric.insert((net.clone(), place.clone()), 0.5 * (ohm + other));
        }
        Ok(symmetric)
    }
}

// ----------------------------------------------------------------------------
// SPICE lines
// ----------------------------------------------------------------------------

/// One capacitor line per cap, named `Cw_A_B`, between the nodes that
/// `node` gives for its nets.
pub fn spice(caps: &[Cap], node: &dyn Fn(&str) -> String) -> String {
    let mut text = String::new();
    for cap in caps {
        let _ = writeln!(text, "Cw_{}_{} {} {} {:.5}f", cap.a, cap.b, node(&cap.a), node(&cap.b), cap.ff);
    }
    text
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const NETS: [&str; 10] = ["CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "DP", "DN", "TAIL"];
    const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

    const ABRIDGED: &str = "\
* sa_latch, extracted by Magic
.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS
X0 tail VSS tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=2.11 ps=19.5 w=1 l=0.15
X13 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
Cw0 CLK INN 1.907e-17
Cw22 OUTN OUTP 1.0763e-15
Cw33 VDD VSS 5.85874e-15
Cw41 dp tail 1.72288e-15
.ends sa_latch
";
    const ABRIDGED_NETS: [&str; 8] = ["CLK", "INN", "OUTP", "OUTN", "VDD", "VSS", "DP", "TAIL"];

    const EXTRACTED: &str = "\
* sa_latch, extracted by Magic
.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS
X0 tail VSS tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=2.11 ps=19.5 w=1 l=0.15
X1 tail INN dn VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 OUTN OUTP dp VSS sky130_fd_pr__nfet_01v8 ad=0.171 pd=1.77 as=0.084 ps=0.88 w=0.6 l=0.15
X3 tail VSS tail VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0 ps=0 w=1 l=0.15
X4 dp OUTP OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.084 pd=0.88 as=0.171 ps=1.77 w=0.6 l=0.15
X5 dp INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X6 VSS CLK tail VSS sky130_fd_pr__nfet_01v8 ad=0.1425 pd=1.57 as=0.07 ps=0.78 w=0.5 l=0.15
X7 dp INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X8 tail INP dp VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X9 tail INP dp VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X10 dn OUTN OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.084 pd=0.88 as=0.171 ps=1.77 w=0.6 l=0.15
X11 OUTP OUTN dn VSS sky130_fd_pr__nfet_01v8 ad=0.171 pd=1.77 as=0.084 ps=0.88 w=0.6 l=0.15
X12 dn INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X13 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X14 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X15 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.171 pd=1.77 as=0.171 ps=1.77 w=0.6 l=0.15
X16 dn INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X17 tail INN dn VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X18 VDD OUTN OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.171 pd=1.77 as=0.171 ps=1.77 w=0.6 l=0.15
X19 VDD CLK OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X20 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=0.15
X21 VDD CLK dn VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
Cw0 CLK INN 1.907e-17
Cw1 CLK INP 2.12e-17
Cw2 CLK OUTN 3.3436e-16
Cw3 CLK OUTP 3.352e-16
Cw4 CLK VDD 4.7078e-16
Cw5 CLK VSS 1.80955e-15
Cw6 CLK dn 2.1998e-16
Cw7 CLK dp 2.1996e-16
Cw8 CLK tail 2.586e-16
Cw9 INN INP 9.829e-17
Cw10 INN OUTN 4.71e-18
Cw11 INN OUTP 3.05e-18
Cw12 INN VSS 1.07852e-15
Cw13 INN dn 4.5737e-16
Cw14 INN dp 1.343e-17
Cw15 INN tail 1.7519e-16
Cw16 INP OUTN 6.46e-18
Cw17 INP OUTP 9.64e-18
Cw18 INP VSS 1.06855e-15
Cw19 INP dn 1.343e-17
Cw20 INP dp 4.5777e-16
Cw21 INP tail 1.7393e-16
Cw22 OUTN OUTP 1.0763e-15
Cw23 OUTN VDD 1.49352e-15
Cw24 OUTN VSS 1.00559e-15
Cw25 OUTN dn 3.492e-17
Cw26 OUTN dp 1.22918e-15
Cw27 OUTN tail 1.758e-17
Cw28 OUTP VDD 1.46038e-15
Cw29 OUTP VSS 1.00698e-15
Cw30 OUTP dn 1.22447e-15
Cw31 OUTP dp 3.466e-17
Cw32 OUTP tail 1.741e-17
Cw33 VDD VSS 5.85874e-15
Cw34 VDD dn 7.9235e-16
Cw35 VDD dp 7.9235e-16
Cw36 VSS dn 1.14361e-15
Cw37 VSS dp 1.13577e-15
Cw38 VSS tail 2.44812e-15
Cw39 dn dp 5.915e-17
Cw40 dn tail 1.72288e-15
Cw41 dp tail 1.72288e-15
.ends sa_latch
";

    fn mirror(net: &str) -> String {
        match net {
            "DP" => "DN",
            "DN" => "DP",
            "OUTP" => "OUTN",
            "OUTN" => "OUTP",
            "INP" => "INN",
            "INN" => "INP",
            other => other,
        }
        .to_string()
    }

    fn cap(a: &str, b: &str, ff: f64) -> Cap {
        Cap { a: a.to_string(), b: b.to_string(), ff }
    }

    fn lengths(entries: &[(&str, f64)]) -> BTreeMap<String, f64> {
        entries.iter().map(|(net, um)| (net.to_string(), *um)).collect()
    }

    fn wiring(wire_um: &[(&str, f64)], caps: Vec<Cap>) -> Wiring {
        Wiring {
            cell:      "sa_latch".to_string(),
            design:    "designs/sense_amp.toml".to_string(),
            extracted: "build/x11/sa_latch.spice".to_string(),
            sizes:     "tail 4x1.0, input 4x1.5".to_string(),
            wire_um:   lengths(wire_um),
            caps,
            routes:    vec![Route { net: "CLK".into(), place: "port".into(), ohm: 228.875 }, Route { net: "TAIL".into(), place: "input.diff".into(), ohm: 0.0 }],
        }
    }

    fn find(caps: &[Cap], a: &str, b: &str) -> f64 {
        caps.iter().find(|c| c.a == a && c.b == b).unwrap_or_else(|| panic!("no cap {a}-{b}")).ff
    }

    fn assert_read_fails(text: &str, known: &[&str], expected: &str) {
        let message = format!("{:#}", read_extracted(text, "sa_latch", known).unwrap_err());
        assert!(message.contains(expected), "'{message}' lacks '{expected}'");
    }

    fn assert_parse_fails(text: &str, expected: &str) {
        let message = format!("{:#}", Wiring::parse(text).unwrap_err());
        assert!(message.contains(expected), "'{message}' lacks '{expected}'");
    }

    /// A one-cap body between the `.subckt` and `.ends` lines.
    fn body(lines: &str) -> String {
        format!(".subckt sa_latch CLK INN\n{lines}\n.ends sa_latch\n")
    }

    // ------------------------------------------------------------------------
    // Reader
    // ------------------------------------------------------------------------

    #[test]
    fn wiring_reads_abridged_netlist() {
        let caps = read_extracted(ABRIDGED, "sa_latch", &ABRIDGED_NETS).unwrap();
        let pairs: Vec<(&str, &str)> = caps.iter().map(|c| (c.a.as_str(), c.b.as_str())).collect();
        assert_eq!(pairs, [("CLK", "INN"), ("DP", "TAIL"), ("OUTN", "OUTP"), ("VDD", "VSS")]);
        assert!((find(&caps, "CLK", "INN") - 0.01907).abs() < 1e-9);
        assert!((find(&caps, "DP", "TAIL") - 1.72288).abs() < 1e-9);
        assert!((find(&caps, "OUTN", "OUTP") - 1.0763).abs() < 1e-9);
        assert!((find(&caps, "VDD", "VSS") - 5.85874).abs() < 1e-9);
    }

    #[test]
    fn wiring_reads_full_netlist() {
        let caps = read_extracted(EXTRACTED, "sa_latch", &NETS).unwrap();
        assert_eq!(caps.len(), 42);
        assert!(caps.windows(2).all(|w| (&w[0].a, &w[0].b) < (&w[1].a, &w[1].b)));
        assert!((find(&caps, "DN", "TAIL") - 1.72288).abs() < 1e-9);
        assert!((find(&caps, "DN", "DP") - 0.05915).abs() < 1e-9);
    }

    #[test]
    fn wiring_sums_parallel_caps() {
        let text = body("Cw0 CLK INN 1e-17\nCw1 inn clk 2e-17");
        let caps = read_extracted(&text, "sa_latch", &["CLK", "INN"]).unwrap();
        assert_eq!(caps.len(), 1);
        assert!((caps[0].ff - 0.03).abs() < 1e-12);
    }

    #[test]
    fn wiring_reads_suffixes() {
        for value in ["1.907e-17", "0.01907f", "19.07a", "1.907E-17", "0.01907F  $ ngspice comment"] {
            let text = body(&format!("Cw0 CLK INN {value}"));
            let caps = read_extracted(&text, "sa_latch", &["CLK", "INN"]).unwrap();
            assert!((caps[0].ff - 0.01907).abs() < 1e-12, "{value} gives {}", caps[0].ff);
        }
    }

    #[test]
    fn wiring_refuses_bad_netlists() {
        let known = ["CLK", "INN"];
        assert_read_fails(&body("Cw0 CLK INN abc"), &known, "value abc does not parse");
        assert_read_fails(&body("Cw0 CLK INN abc"), &known, "line 2 `Cw0 CLK INN abc`");
        assert_read_fails(&body("Cw0 CLK INN"), &known, "has 3 fields");
        assert_read_fails(&body("Cw0 CLK INN -1e-17"), &known, "not a finite value");
        assert_read_fails(&body("Cw0 CLK nokit_net 1e-17"), &known, "net nokit_net");
        assert_read_fails(&body("Cw0 CLK clk 1e-17"), &known, "both ends on net CLK");
        assert_read_fails(&body("Cw0 CLK INN 1e-17\nQ0 CLK INN VSS npn"), &known, "neither a device");
        assert_read_fails(&body("Cw0 CLK INN\n+ 1e-17"), &known, "continuation lines are not read");
        assert_read_fails(&body("Cw0 CLK INN 1e-17"), &["CLK", "INN", "OUTP"], "net OUTP is missing from the extracted netlist");
        assert_read_fails(".subckt sa_latch CLK INN\nCw0 CLK INN 1e-17\n", &known, "truncated");
        assert_read_fails(".subckt nokit_latch CLK INN\nCw0 CLK INN 1e-17\n.ends\n", &known, "no `.subckt sa_latch` line");
    }

    // ------------------------------------------------------------------------
    // Wiring file
    // ------------------------------------------------------------------------

    #[test]
    fn wiring_file_round_trips() {
        let caps = read_extracted(EXTRACTED, "sa_latch", &NETS).unwrap();
        let wire: Vec<(&str, f64)> = NETS.iter().enumerate().map(|(i, net)| (*net, 12.345 + i as f64)).collect();
        let original = wiring(&wire, caps);
        let text = original.to_toml("madlatch wiring");
        assert!(text.starts_with(&format!("# {}\n# sa_latch.wiring.toml  Wiring capacitance", "=".repeat(76))));
        assert!(text.contains("ff   = 0.01907\n") && text.contains("ff   = 5.85874\n"));

        assert!(text.contains("[[route]]\nnet   = \"CLK\"\nplace = \"port\"\nohm   = 228.875\n"), "{text}");

        let read = Wiring::parse(&text).unwrap();
        assert_eq!((&read.cell, &read.design, &read.extracted, &read.sizes), (&original.cell, &original.design, &original.extracted, &original.sizes));
        assert_eq!(read.routes, original.routes);
        assert_eq!(read.caps.len(), original.caps.len());
        for (x, y) in read.caps.iter().zip(&original.caps) {
            assert_eq!((&x.a, &x.b), (&y.a, &y.b));
            assert!((x.ff - y.ff).abs() < 1e-5);
        }
        assert_eq!(read.wire_um.keys().collect::<Vec<_>>(), original.wire_um.keys().collect::<Vec<_>>());
        for (net, um) in &original.wire_um {
            assert!((read.wire_um[net] - um).abs() < 1e-3);
        }
    }

    #[test]
    fn wiring_file_refuses_bad_entries() {
        let head = "cell = \"sa_latch\"\ndesign = \"d.toml\"\nextracted = \"x.spice\"\nsizes = \"s\"\n[wire_um]\nDP = 10.0\nDN = 10.0\n";
        let route = "[[route]]\nnet = \"DP\"\nplace = \"input.diff\"\nohm = 10.0\n";
        let with = |caps: &str| format!("{head}{caps}{route}");
        let with_route = |route: &str| format!("{head}[[cap]]\nnets = [\"DN\", \"DP\"]\nff = 0.1\n{route}");
        assert!(Wiring::parse(&with("[[cap]]\nnets = [\"DN\", \"DP\"]\nff = 0.1\n")).is_ok());
        assert_parse_fails(&with("[[cap]]\nnets = [\"DP\"]\nff = 0.1\n"), "exactly two nets");
        assert_parse_fails(&with("[[cap]]\nnets = [\"DP\", \"DP\"]\nff = 0.1\n"), "same net twice");
        assert_parse_fails(&with("[[cap]]\nnets = [\"DN\", \"DP\"]\nff = -0.1\n"), "not a finite value");
        assert_parse_fails(&with("[[cap]]\nnets = [\"DP\", \"VSS\"]\nff = 0.1\n"), "net VSS has no entry in [wire_um]");
        assert_parse_fails(&with("[[cap]]\nnets = [\"DN\", \"DP\"]\nff = 0.1\n[[cap]]\nnets = [\"DP\", \"DN\"]\nff = 0.2\n"), "appears twice");
        assert_parse_fails(&with("[[cap]]\nnets = [\"DN\", \"DP\"]\nff = 0.1\nnokit = 1\n"), "unknown field `nokit`");
        assert_parse_fails(&with("[[cap]]\nnets = [\"DN\", \"DP\"]\nff = 0.1\n").replace("DN = 10.0", "DN = 0.0"), "not a positive length");

        // route resistances
        assert!(Wiring::parse(&with_route("[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = 0.0\n")).is_ok());
        assert_parse_fails(&with_route(""), "missing field `route`");
        assert_parse_fails(&with_route("[[route]]\nnet = \"VSS\"\nplace = \"port\"\nohm = 1.0\n"), "net VSS has no entry in [wire_um]");
        assert_parse_fails(&with_route("[[route]]\nnet = \"DN\"\nplace = \" \"\nohm = 1.0\n"), "the place is empty");
        assert_parse_fails(&with_route("[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = -0.001\n"), "not a finite value of at least 0");
        assert_parse_fails(&with_route("[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = nan\n"), "not a finite value of at least 0");
        assert_parse_fails(&with_route("[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = inf\n"), "not a finite value of at least 0");
        assert_parse_fails(&with_route("[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = 1.0\n[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = 2.0\n"), "appear twice");
        assert_parse_fails(&with_route("[[route]]\nnet = \"DN\"\nplace = \"port\"\nohm = \"12\"\n"), "not a valid wiring file");
    }

    #[test]
    fn routes_mirror_and_keep_their_value() {
        let reference = [("DP", 10.0), ("DN", 10.0), ("CLK", 40.0)];
        let mut original = wiring(&reference, vec![]);
        original.routes = vec![
            Route { net: "DP".into(), place: "input.diff".into(), ohm: 30.0 },
            Route { net: "DN".into(), place: "input.diff".into(), ohm: 50.0 },
            Route { net: "CLK".into(), place: "port".into(), ohm: 100.0 },
            Route { net: "VSS".into(), place: "port".into(), ohm: 2.0 },
        ];
        let routes = original.routes(&mirror).unwrap();
        let at = |net: &str, place: &str| routes[&(net.to_string(), place.to_string())];
        assert!((at("DP", "input.diff") - 40.0).abs() < 1e-12);
        assert!((at("DN", "input.diff") - 40.0).abs() < 1e-12);
        assert!((at("CLK", "port") - 100.0).abs() < 1e-12);
        assert!((at("VSS", "port") - 2.0).abs() < 1e-12);

        original.routes.remove(1);
        let message = format!("{:#}", original.routes(&mirror).unwrap_err());
        assert!(message.contains("route of net DP at input.diff has no mirror image on net DN"), "{message}");
    }

    // ------------------------------------------------------------------------
    // Scaling and mirroring
    // ------------------------------------------------------------------------

    #[test]
    fn wiring_scales_by_hand() {
        let reference = [("DP", 10.0), ("DN", 10.0), ("OUTP", 20.0), ("OUTN", 20.0), ("CLK", 40.0)];
        let now = lengths(&[("DP", 20.0), ("DN", 20.0), ("OUTP", 20.0), ("OUTN", 20.0), ("CLK", 10.0)]);
        let caps = vec![
            cap("DP", "VSS", 1.0),
            cap("DN", "VSS", 1.0),
            cap("DP", "OUTP", 1.0),
            cap("DN", "OUTN", 1.0),
            cap("CLK", "VDD", 1.0),
            cap("VDD", "VSS", 3.0),
        ];
        let scaled = wiring(&reference, caps).scaled(&now, &SUPPLIES, &mirror).unwrap();
        assert_eq!(scaled.len(), 6);
        assert!((find(&scaled, "DP", "VSS") - 2.0).abs() < 1e-12);
        assert!((find(&scaled, "DN", "VSS") - 2.0).abs() < 1e-12);
        assert!((find(&scaled, "DP", "OUTP") - 2f64.sqrt()).abs() < 1e-12);
        assert!((find(&scaled, "DN", "OUTN") - 2f64.sqrt()).abs() < 1e-12);
        assert!((find(&scaled, "CLK", "VDD") - 0.25).abs() < 1e-12);
        assert!((find(&scaled, "VDD", "VSS") - 3.0).abs() < 1e-12);
        assert!(spice(&scaled, &|net| net.to_string()).contains("Cw_CLK_VDD CLK VDD 0.25000f\n"));
        assert!(spice(&scaled, &|net| format!("{net}__hub")).contains("Cw_CLK_VDD CLK__hub VDD__hub 0.25000f\n"));
    }

    #[test]
    fn wiring_mirrors_by_hand() {
        let reference = [("DP", 10.0), ("DN", 10.0), ("INP", 5.0), ("INN", 5.0)];
        let now = lengths(&reference);
        let pair = |dp: f64, dn: f64| vec![cap("DP", "VSS", dp), cap("DN", "VSS", dn), cap("DP", "INP", 0.4)];

        let first = wiring(&reference, pair(1.0, 1.2)).scaled(&now, &SUPPLIES, &mirror).unwrap();
        let second = wiring(&reference, pair(1.2, 1.0)).scaled(&now, &SUPPLIES, &mirror).unwrap();
        assert_eq!(first, second);
        assert_eq!(first.len(), 4);
        assert!((find(&first, "DP", "VSS") - 1.1).abs() < 1e-12);
        assert!((find(&first, "DN", "VSS") - 1.1).abs() < 1e-12);
        assert!((find(&first, "DP", "INP") - 0.2).abs() < 1e-12);
        assert!((find(&first, "DN", "INN") - 0.2).abs() < 1e-12);
    }

    #[test]
    fn wiring_scaling_needs_every_net() {
        let reference = [("DP", 10.0), ("DN", 10.0)];
        let caps = vec![cap("DN", "DP", 0.1)];
        let message = format!("{:#}", wiring(&reference, caps).scaled(&lengths(&[("DP", 10.0)]), &SUPPLIES, &mirror).unwrap_err());
        assert!(message.contains("net DN"), "'{message}'");
    }

    // ------------------------------------------------------------------------
    // Junctions
    // ------------------------------------------------------------------------

    const DEVICES: &str = "\
.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS
X0 tail VSS tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=2.11 ps=19.5 w=1 l=0.15
X1 tail INN dn VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X13 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
.ends sa_latch
";

    fn totals(entries: &[(&str, Model, f64, f64)]) -> JunctionTotals {
        entries.iter().map(|(net, model, a, p)| ((net.to_string(), *model), (*a, *p))).collect()
    }

    #[test]
    fn junctions_sum_by_net_and_flavour() {
        let (found, count) = read_junctions(DEVICES, "sa_latch", &NETS).unwrap();
        assert_eq!(count, 3);
        let tail = found[&("TAIL".to_string(), Model::Nfet)];
        assert!((tail.0 - 2.39).abs() < 1e-9 && (tail.1 - 22.06).abs() < 1e-9, "{tail:?}");
        assert_eq!(found[&("VDD".to_string(), Model::Pfet)], (0.2394, 2.25));
        assert_eq!(found[&("DN".to_string(), Model::Nfet)], (0.14, 1.28));
        assert!(!found.contains_key(&("VDD".to_string(), Model::Nfet)));
    }

    #[test]
    fn junction_reader_refuses_bad_device_lines() {
        let cases = [
            (DEVICES.replace("ad=0.14 pd=1.28 as=2.11", "ad=abc pd=1.28 as=2.11"), "does not parse"),
            (DEVICES.replace(" ad=0.2394 pd=2.25", ""), "gives no ad and pd"),
            (DEVICES.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"), "model nokit_pfet"),
            (DEVICES.replace("dp CLK", "nokit_net CLK"), "net nokit_net"),
            (DEVICES.replace(".ends sa_latch\n", ""), "truncated"),
            (DEVICES.replace(".subckt sa_latch", ".subckt nokit_latch"), "no `.subckt sa_latch`"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", read_junctions(&text, "sa_latch", &NETS).unwrap_err());
            assert!(message.contains(expected), "'{message}' lacks '{expected}'");
        }
    }

    #[test]
    fn junctions_just_past_the_tolerance_differ_in_either_direction() {
        let booked = totals(&[("TAIL", Model::Nfet, 2.0, 20.0), ("VDD", Model::Pfet, 1.0, 10.0)]);
        let inside = totals(&[("TAIL", Model::Nfet, 2.0 * 1.0049, 20.0), ("VDD", Model::Pfet, 1.0, 10.0 / 1.0049)]);
        let worst = compare_junctions(&inside, &booked, 0.005).unwrap();
        assert!((worst - 0.0049 / 1.0049).abs() < 1e-9, "{worst}");
        for (area, perimeter) in [(2.0 * 1.0051, 20.0), (2.0 / 1.0051, 20.0), (2.0, 20.0 * 1.0051), (2.0, 20.0 / 1.0051)] {
            let found = totals(&[("TAIL", Model::Nfet, area, perimeter), ("VDD", Model::Pfet, 1.0, 10.0)]);
            assert!(compare_junctions(&found, &booked, 0.005).is_err(), "{area} {perimeter}");
            assert!(compare_junctions(&booked, &found, 0.005).is_err(), "{area} {perimeter}, swapped");
        }
    }

    #[test]
    fn junctions_of_a_net_on_one_side_only_differ() {
        let booked = totals(&[("TAIL", Model::Nfet, 2.0, 20.0)]);
        let found = totals(&[("TAIL", Model::Nfet, 2.0, 20.0), ("TAIL", Model::Pfet, 0.1, 1.0)]);
        let message = format!("{:#}", compare_junctions(&found, &booked, 0.005).unwrap_err());
        assert!(message.contains("pfet diffusion on net TAIL: the netlist books none"), "{message}");
        let message = format!("{:#}", compare_junctions(&booked, &found, 0.005).unwrap_err());
        assert!(message.contains("the extraction has none"), "{message}");
    }
}
