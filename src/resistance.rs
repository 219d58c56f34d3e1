// ============================================================================
// resistance.rs  Wiring resistance of an extracted net, by terminal group
// ============================================================================

use std::collections::{BTreeMap, BTreeSet, VecDeque};

use anyhow::{anyhow, bail, Result};

use crate::spice::Model;
use crate::wiring::{device_model, net_of, spice_number, walk_subckt};

// ----------------------------------------------------------------------------
// Extracted network
// ----------------------------------------------------------------------------

/// One extracted resistor between two pieces of one net.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub net: String,
    pub a:   String,
    pub b:   String,
    pub ohm: f64,
}

/// A device terminal: the net and the piece of it that the terminal sits on,
/// in lower case because SPICE node names ignore case.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net:  String,
    pub node: String,
}

/// One extracted device with its drain, gate, source and body.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub model:  Model,
    pub drain:  Terminal,
    pub gate:   Terminal,
    pub source: Terminal,
    pub body:   Terminal,
}

/// The devices and resistors of an extracted subcircuit.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Network {
    pub devices:   Vec<Device>,
    pub resistors: Vec<Resistor>,
}

/// Devices and resistors of subcircuit `cell` in a flat netlist written by
/// Magic with resistance extraction, with net names in the spelling of
/// `known`. Capacitors are left to `wiring::read_extracted`.
pub fn read_network(text: &str, cell: &str, known: &[&str]) -> Result<Network> {
    let spelling: BTreeMap<String, &str> = known.iter().map(|net| (net.to_ascii_uppercase(), *net)).collect();
    let terminal = |node: &str| -> Result<Terminal> {
        let net = net_of(node, &spelling).ok_or_else(|| anyhow!("node {node} is on no net of {cell}"))?;
        Ok(Terminal { net: net.to_string(), node: node.to_ascii_lowercase() })
    };
    let mut network = Network::default();
    walk_subckt(text, cell, |fields| {
        match fields[0].to_ascii_lowercase().chars().next() {
            Some('x') => {
                let model = device_model(fields)?;
                network.devices.push(Device {
                    model,
                    drain: terminal(fields[1])?,
                    gate: terminal(fields[2])?,
                    source: terminal(fields[3])?,
                    body: terminal(fields[4])?,
                });
            }
            Some('r') => {
                if fields.len() != 4 {
                    bail!("resistor line has {} fields, expected 4 (name, node, node, value)", fields.len());
                }
                let (a, b) = (terminal(fields[1])?, terminal(fields[2])?);
                if a.net != b.net {
                    bail!("resistor joins net {} to net {}", a.net, b.net);
                }
                if a.node == b.node {
                    bail!("resistor with both ends on node {}", a.node);
                }
                let ohm = spice_number(fields[3]).ok_or_else(|| anyhow!("resistor value {} does not parse", fields[3]))?;
                if !ohm.is_finite() || ohm <= 0.0 {
                    bail!("resistor value {} is not a finite value above 0", fields[3]);
                }
                network.resistors.push(Resistor { net: a.net, a: a.node, b: b.node, ohm });
            }
            Some('c') => {}
            _ => bail!("neither a device, a resistor, a capacitor nor a comment"),
        }
        Ok(())
    })?;
    if network.resistors.is_empty() {
        bail!("subcircuit {cell} holds no resistor, so it was extracted without resistance");
    }
    Ok(network)
}

// ----------------------------------------------------------------------------
// Groups of terminals
// ----------------------------------------------------------------------------

/// A group of terminals of one net that the sizing netlist joins at one
/// point: a port, or the diffusion or the gates of one row, as (net, place).
pub type Group = (String, String);

/// Route resistance in ohms of each group of a net to a common point, from
/// the extracted resistors and the part of each group's resistance that is
/// known apart (`known`, such as the drawn contacts of its fingers). The
/// pieces of each group are joined, the network of each net is reduced to
/// the effective resistance between every two of its groups, the known
/// parts of both are taken off, and a star is fitted to the rest by least
/// squares: with m groups the star's leg i is (T_i - S) / (m - 2), where T_i
/// sums row i and S is the whole sum over 2m - 2. Two groups share their
/// resistance evenly, and a lone group has none. A leg that comes out below
/// -1 ohm means that the network is no star, or that the known parts are
/// too large, and fails; a smaller negative leg counts as 0.
pub fn group_resistance(resistors: &[Resistor], known: &BTreeMap<Group, f64>, groups: &BTreeMap<Group, BTreeSet<String>>) -> Result<BTreeMap<Group, f64>> {
    let mut nets: BTreeMap<&str, Vec<&Group>> = BTreeMap::new();
    for (group, nodes) in groups {
        if nodes.is_empty() {
            bail!("group {} of net {} has no node", group.1, group.0);
        }
        nets.entry(group.0.as_str()).or_default().push(group);
    }
    for group in known.keys() {
        if !groups.contains_key(group) {
            bail!("net {} has no group {}", group.0, group.1);
        }
    }

    let mut legs = BTreeMap::new();
    for (net, members) in nets {
        let own: Vec<&Resistor> = resistors.iter().filter(|r| r.net == net).collect();
        let mut effective = effective_resistance(net, &members, groups, &own)?;
        let part = |g: &Group| known.get(g).copied().unwrap_or(0.0);
        for (i, a) in members.iter().enumerate() {
            for (j, b) in members.iter().enumerate() {
                if i != j {
                    effective[i][j] -= part(a) + part(b);
                }
            }
        }
        for (group, leg) in members.iter().zip(star_legs(&effective)) {
            if leg < -1.0 {
                bail!("net {net}: the route of {} fits to {leg:.1} ohm, which no star of positive legs gives", group.1);
            }
            legs.insert((*group).clone(), leg.max(0.0));
        }
    }
    Ok(legs)
}

/// Effective resistance between two sets of nodes of a resistor network,
/// each set joined into one node.
pub fn merged_resistance(resistors: &[Resistor], a: &BTreeSet<String>, b: &BTreeSet<String>) -> Result<f64> {
    let groups: BTreeMap<Group, BTreeSet<String>> = [((String::new(), "a".to_string()), a.clone()), ((String::new(), "b".to_string()), b.clone())].into();
    for nodes in groups.values() {
        if nodes.is_empty() {
            bail!("a set of nodes is empty");
        }
    }
    let members: Vec<&Group> = groups.keys().collect();
    let own: Vec<&Resistor> = resistors.iter().collect();
    Ok(effective_resistance("", &members, &groups, &own)?[0][1])
}

/// The legs of the least-squares star of a symmetric matrix of effective
/// resistances.
pub fn star_legs(effective: &[Vec<f64>]) -> Vec<f64> {
    let m = effective.len();
    match m {
        0 => vec![],
        1 => vec![0.0],
        2 => vec![effective[0][1] / 2.0; 2],
        _ => {
            let rows: Vec<f64> = effective.iter().map(|row| row.iter().sum()).collect();
            let whole = rows.iter().sum::<f64>() / (2 * m - 2) as f64;
            rows.iter().map(|t| (t - whole) / (m - 2) as f64).collect()
        }
    }
}

/// Effective resistance between every two groups of one net, each group's
/// pieces joined into one node.
fn effective_resistance(net: &str, members: &[&Group], groups: &BTreeMap<Group, BTreeSet<String>>, resistors: &[&Resistor]) -> Result<Vec<Vec<f64>>> {
    let m = members.len();

    // nodes: the joined groups first, then every other piece
    let mut index: BTreeMap<&str, usize> = BTreeMap::new();
    for (k, group) in members.iter().enumerate() {
        for node in &groups[*group] {
            if let Some(other) = index.insert(node.as_str(), k) {
                if other != k {
                    bail!("node {node} of net {net} is in groups {} and {}", members[other].1, group.1);
                }
            }
        }
    }
    let mut count = m;
    let mut edges = vec![];
    for r in resistors {
        let mut ends = [0; 2];
        for (end, node) in ends.iter_mut().zip([r.a.as_str(), r.b.as_str()]) {
            *end = *index.entry(node).or_insert_with(|| {
                count += 1;
                count - 1
            });
        }
        if ends[0] != ends[1] {
            edges.push((ends[0], ends[1], 1.0 / r.ohm));
        }
    }

    // only the pieces that reach the first group take part
    let mut reached = vec![false; count];
    let mut queue = VecDeque::from([0]);
    reached[0] = true;
    while let Some(i) = queue.pop_front() {
        for &(a, b, _) in &edges {
            let next = if a == i { b } else if b == i { a } else { continue };
            if !reached[next] {
                reached[next] = true;
                queue.push_back(next);
            }
        }
    }
    for (k, group) in members.iter().enumerate() {
        if !reached[k] {
            bail!("net {net}: {} has no resistive path to {}", group.1, members[0].1);
        }
    }
    if m == 1 {
        return Ok(vec![vec![0.0]]);
    }

    // conductance matrix with the first group as ground
    let live: Vec<usize> = (1..count).filter(|&i| reached[i]).collect();
    let position: BTreeMap<usize, usize> = live.iter().enumerate().map(|(p, &i)| (i, p)).collect();
    let n = live.len();
    let mut g = vec![vec![0.0; n]; n];
    for &(a, b, conductance) in &edges {
        if !reached[a] {
            continue;
        }
        for (x, y) in [(a, b), (b, a)] {
            if let Some(&p) = position.get(&x) {
                g[p][p] += conductance;
                if let Some(&q) = position.get(&y) {
                    g[p][q] -= conductance;
                }
            }
        }
    }

    // impedance columns of the other groups, which sit at positions 0..m-1
    let columns: Vec<Vec<f64>> = (0..m - 1)
        .map(|k| {
            let mut unit = vec![0.0; n];
            unit[k] = 1.0;
            solve(&g, unit)
        })
        .collect::<Result<_>>()
        .map_err(|e| anyhow!("net {net}: {e}"))?;
    let z = |i: usize, j: usize| if i == 0 || j == 0 { 0.0 } else { columns[j - 1][i - 1] };
    Ok((0..m).map(|i| (0..m).map(|j| z(i, i) + z(j, j) - 2.0 * z(i, j)).collect()).collect())
}

/// Solve `a x = b` by Gaussian elimination with partial pivoting.
fn solve(a: &[Vec<f64>], mut b: Vec<f64>) -> Result<Vec<f64>> {
    let n = b.len();
    let mut a: Vec<Vec<f64>> = a.to_vec();
    let scale = a.iter().flatten().fold(0.0f64, |s, v| s.max(v.abs()));
    for col in 0..n {
        let pivot = (col..n).max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs())).unwrap_or(col);
        if a[pivot][col].abs() <= scale * 1e-14 {
            bail!("the conductance matrix is singular");
        }
        a.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..n {
            let factor = a[row][col] / a[col][col];
            if factor != 0.0 {
                for k in col..n {
                    a[row][k] -= factor * a[col][k];
                }
                b[row] -= factor * b[col];
            }
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let tail: f64 = (row + 1..n).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - tail) / a[row][row];
    }
    Ok(x)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const NETS: [&str; 4] = ["CLK", "OUTP", "VDD", "TAIL"];

    fn body(lines: &str) -> String {
        format!(".subckt sa_latch CLK OUTP VDD\n{lines}\n.ends sa_latch\n")
    }

    fn resistor(net: &str, a: &str, b: &str, ohm: f64) -> Resistor {
        Resistor { net: net.into(), a: a.into(), b: b.into(), ohm }
    }

    fn groups(entries: &[(&str, &str, &[&str])]) -> BTreeMap<Group, BTreeSet<String>> {
        entries.iter().map(|(net, place, nodes)| ((net.to_string(), place.to_string()), nodes.iter().map(|n| n.to_string()).collect())).collect()
    }

    fn no_known() -> BTreeMap<Group, f64> {
        BTreeMap::new()
    }

    fn leg(legs: &BTreeMap<Group, f64>, net: &str, place: &str) -> f64 {
        legs[&(net.to_string(), place.to_string())]
    }

    fn read_fails(text: &str, expected: &str) {
        let message = format!("{:#}", read_network(text, "sa_latch", &NETS).unwrap_err());
        assert!(message.contains(expected), "'{message}' lacks '{expected}'");
    }

    #[test]
    fn reader_takes_pieces_devices_and_values() {
        let text = body(
            "X0 OUTP__label4xt0 CLK__label0xt1 VDD__label5xt2 VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15\n\
             Rw0 CLK CLK__label0xt1 974.756\n\
             Rw1 OUTP OUTP__label4xt0 1.5k\n\
             Cw0 CLK__label0xt1 OUTP 1e-17",
        );
        let network = read_network(&text, "sa_latch", &NETS).unwrap();
        assert_eq!(network.devices.len(), 1);
        let device = &network.devices[0];
        assert_eq!((device.model, device.gate.net.as_str(), device.gate.node.as_str()), (Model::Pfet, "CLK", "clk__label0xt1"));
        assert_eq!(network.resistors, vec![resistor("CLK", "clk", "clk__label0xt1", 974.756), resistor("OUTP", "outp", "outp__label4xt0", 1500.0)]);
    }

    #[test]
    fn reader_refuses_garbled_lines() {
        read_fails(&body("Rw0 CLK CLK__n1 abc"), "resistor value abc does not parse");
        read_fails(&body("Rw0 CLK CLK__n1 abc"), "line 2 `Rw0 CLK CLK__n1 abc`");
        read_fails(&body("Rw0 CLK CLK__n1"), "has 3 fields");
        read_fails(&body("Rw0 CLK CLK__n1 10 tc=1"), "has 5 fields");
        read_fails(&body("Rw0 CLK CLK__n1 0"), "not a finite value above 0");
        read_fails(&body("Rw0 CLK CLK__n1 -5"), "not a finite value above 0");
        read_fails(&body("Rw0 CLK OUTP__n1 10"), "joins net CLK to net OUTP");
        read_fails(&body("Rw0 CLK clk 10"), "both ends on node");
        read_fails(&body("Rw0 CLK nokit__n1 10"), "node nokit__n1 is on no net");
        read_fails(&body("Cw0 CLK OUTP 1e-17"), "holds no resistor");
        read_fails(&body("Lw0 CLK CLK__n1 1n"), "neither a device");
        read_fails(&body("X0 OUTP CLK VDD VDD\nRw0 CLK CLK__n1 10"), "fewer than 6 fields");
        read_fails(&body("X0 OUTP CLK VDD VDD nokit_pfet\nRw0 CLK CLK__n1 10"), "model nokit_pfet");
        read_fails(".subckt sa_latch CLK\nRw0 CLK CLK__n1 10\n", "truncated");
    }

    #[test]
    fn three_resistors_lump_by_hand() {
        // Port P reaches a node n through 100 ohm, and n reaches the two
        // terminals of one row through 300 and 600 ohm. Those terminals are
        // one group, so they join: the group sits 100 + 300 || 600 = 300 ohm
        // from the port, and two groups share that evenly.
        let resistors = vec![resistor("OUTP", "OUTP", "OUTP__n", 100.0), resistor("OUTP", "OUTP__n", "OUTP__t0", 300.0), resistor("OUTP", "OUTP__n", "OUTP__t1", 600.0)];
        let found = group_resistance(&resistors, &no_known(), &groups(&[("OUTP", "port", &["OUTP"]), ("OUTP", "pfet.diff", &["OUTP__t0", "OUTP__t1"])])).unwrap();
        assert!((leg(&found, "OUTP", "port") - 150.0).abs() < 1e-9);
        assert!((leg(&found, "OUTP", "pfet.diff") - 150.0).abs() < 1e-9);
    }

    #[test]
    fn a_star_is_fitted_exactly() {
        // a true star of 10, 20 and 70 ohm round a hub that no group holds
        let resistors = vec![resistor("TAIL", "h", "a", 10.0), resistor("TAIL", "h", "b", 20.0), resistor("TAIL", "h", "c", 70.0)];
        let found = group_resistance(&resistors, &no_known(), &groups(&[("TAIL", "a", &["a"]), ("TAIL", "b", &["b"]), ("TAIL", "c", &["c"])])).unwrap();
        for (place, ohm) in [("a", 10.0), ("b", 20.0), ("c", 70.0)] {
            assert!((leg(&found, "TAIL", place) - ohm).abs() < 1e-9, "{place}: {}", leg(&found, "TAIL", place));
        }

        // the same star given in another order of groups and resistors
        let resistors = vec![resistor("TAIL", "c", "h", 70.0), resistor("TAIL", "b", "h", 20.0), resistor("TAIL", "a", "h", 10.0)];
        let found = group_resistance(&resistors, &no_known(), &groups(&[("TAIL", "z", &["a"]), ("TAIL", "y", &["b"]), ("TAIL", "x", &["c"])])).unwrap();
        assert!((leg(&found, "TAIL", "z") - 10.0).abs() < 1e-9 && (leg(&found, "TAIL", "x") - 70.0).abs() < 1e-9);
    }

    #[test]
    fn a_mesh_is_reduced_before_the_fit() {
        // a triangle of 30 ohm sides: 20 ohm between any two corners, so a
        // leg of 10 ohm each
        let resistors = vec![resistor("CLK", "a", "b", 30.0), resistor("CLK", "b", "c", 30.0), resistor("CLK", "c", "a", 30.0)];
        let found = group_resistance(&resistors, &no_known(), &groups(&[("CLK", "a", &["a"]), ("CLK", "b", &["b"]), ("CLK", "c", &["c"])])).unwrap();
        for place in ["a", "b", "c"] {
            assert!((leg(&found, "CLK", place) - 10.0).abs() < 1e-9);
        }
    }

    #[test]
    fn a_group_with_no_path_fails() {
        let resistors = vec![resistor("OUTP", "OUTP", "OUTP__n", 100.0), resistor("OUTP", "OUTP__t0", "OUTP__t1", 50.0)];
        let message = format!("{:#}", group_resistance(&resistors, &no_known(), &groups(&[("OUTP", "port", &["OUTP"]), ("OUTP", "pfet.diff", &["OUTP__t0"])])).unwrap_err());
        assert!(message.contains("net OUTP: port has no resistive path to pfet.diff"), "{message}");
        let message = format!("{:#}", group_resistance(&resistors, &no_known(), &groups(&[("OUTP", "port", &["OUTP"]), ("OUTP", "pfet.diff", &[])])).unwrap_err());
        assert!(message.contains("has no node"), "{message}");
    }

    #[test]
    fn a_lone_group_has_no_resistance() {
        let resistors = vec![resistor("VDD", "VDD", "VDD__t0", 5.0)];
        let found = group_resistance(&resistors, &no_known(), &groups(&[("VDD", "pfet.diff", &["VDD", "VDD__t0"])])).unwrap();
        assert_eq!(leg(&found, "VDD", "pfet.diff"), 0.0);
    }

    #[test]
    fn known_parts_come_off_before_the_fit() {
        // 40 ohm of contacts on one of two groups leaves 60 of the 100 ohm
        // between them, shared evenly
        let resistors = vec![resistor("TAIL", "a", "b", 100.0)];
        let known = [(("TAIL".to_string(), "a".to_string()), 40.0)].into();
        let found = group_resistance(&resistors, &known, &groups(&[("TAIL", "a", &["a"]), ("TAIL", "b", &["b"])])).unwrap();
        assert!((leg(&found, "TAIL", "a") - 30.0).abs() < 1e-9 && (leg(&found, "TAIL", "b") - 30.0).abs() < 1e-9);

        // known parts just past the whole resistance fail, just inside pass
        let too_much = [(("TAIL".to_string(), "a".to_string()), 102.4)].into();
        let message = format!("{:#}", group_resistance(&resistors, &too_much, &groups(&[("TAIL", "a", &["a"]), ("TAIL", "b", &["b"])])).unwrap_err());
        assert!(message.contains("net TAIL: the route of a fits to -1.2 ohm"), "{message}");
        let nearly = [(("TAIL".to_string(), "a".to_string()), 101.9)].into();
        let found = group_resistance(&resistors, &nearly, &groups(&[("TAIL", "a", &["a"]), ("TAIL", "b", &["b"])])).unwrap();
        assert_eq!((leg(&found, "TAIL", "a"), leg(&found, "TAIL", "b")), (0.0, 0.0));

        let stray = [(("TAIL".to_string(), "c".to_string()), 1.0)].into();
        assert!(group_resistance(&resistors, &stray, &groups(&[("TAIL", "a", &["a"]), ("TAIL", "b", &["b"])])).is_err());
    }

    #[test]
    fn merged_sets_by_hand() {
        // a ladder g -100- s0 -50- s1, with taps t0 on s0 and t1 on s1 through
        // 200 ohm each: with t0 and t1 joined, 100 + 200 || 250 = 211.1 ohm
        let resistors = vec![
            resistor("CLK", "g", "s0", 100.0),
            resistor("CLK", "s0", "s1", 50.0),
            resistor("CLK", "s0", "t0", 200.0),
            resistor("CLK", "s1", "t1", 200.0),
        ];
        let set = |nodes: &[&str]| nodes.iter().map(|n| n.to_string()).collect::<BTreeSet<String>>();
        let found = merged_resistance(&resistors, &set(&["g"]), &set(&["t0", "t1"])).unwrap();
        assert!((found - (100.0 + 1.0 / (1.0 / 200.0 + 1.0 / 250.0))).abs() < 1e-9, "{found}");
        assert!(merged_resistance(&resistors, &set(&["g"]), &set(&[])).is_err());
        assert!(merged_resistance(&resistors, &set(&["g"]), &set(&["nokit"])).is_err());
    }
}
