// ============================================================================
// spice/mod.rs  Transistor fingers and the SPICE netlist writer
// ============================================================================

use std::fmt::Write as _;

pub mod models;
pub mod ngspice;

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

/// Transistor flavours of sky130A used by the project.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Model {
    Nfet,
    Pfet,
}

impl Model {
    pub fn subckt(self) -> &'static str {
        match self {
            Model::Nfet => "sky130_fd_pr__nfet_01v8",
            Model::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
}

/// Area in nm² and perimeter in nm of the diffusion that one side of a
/// finger owns.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Junction {
    pub area_nm2:     i64,
    pub perimeter_nm: i64,
}

/// Drain and source diffusion of a drawn finger.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Junctions {
    pub drain:  Junction,
    pub source: Junction,
}

/// One drawn finger, which is one instance in the netlist.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Finger {
    pub name:      String,
    pub model:     Model,
    pub drain:     String,
    pub gate:      String,
    pub source:    String,
    pub body:      String,
    pub width_nm:  i64,
    pub length_nm: i64,
    pub junctions: Option<Junctions>,
}

// ----------------------------------------------------------------------------
// Netlist writer
// ----------------------------------------------------------------------------

/// Microns from nanometres, printed with no trailing zeros.
pub fn microns(nm: i64) -> String {
    short(format!("{:.3}", nm as f64 / 1000.0))
}

/// Square microns from square nanometres, printed with no trailing zeros.
pub fn square_microns(nm2: i64) -> String {
    short(format!("{:.6}", nm2 as f64 / 1e6))
}

fn short(text: String) -> String {
    let text = text.trim_end_matches('0');
    text.trim_end_matches('.').to_string()
}

/// A subcircuit with one instance per finger, followed by the element lines
/// of `elements`; `m=` is never written.
pub fn subckt(name: &str, ports: &[&str], fingers: &[Finger], elements: &str, header: &[String]) -> String {
    let mut text = String::new();
    for line in header {
        let _ = writeln!(text, "* {line}");
    }
    let _ = writeln!(text, ".subckt {} {}", name, ports.join(" "));
    for f in fingers {
        let _ = write!(
            text,
            "X{} {} {} {} {} {} w={} l={}",
            f.name,
            f.drain,
            f.gate,
            f.source,
            f.body,
            f.model.subckt(),
            microns(f.width_nm),
            microns(f.length_nm)
        );
        if let Some(j) = f.junctions {
            let _ = write!(
                text,
                " ad={} as={} pd={} ps={}",
                square_microns(j.drain.area_nm2),
                square_microns(j.source.area_nm2),
                microns(j.drain.perimeter_nm),
                microns(j.source.perimeter_nm)
            );
        }
        text.push('\n');
    }
    text.push_str(elements);
    let _ = writeln!(text, ".ends {name}");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn microns_prints_short_values() {
        assert_eq!(microns(420), "0.42");
        assert_eq!(microns(1000), "1");
        assert_eq!(microns(150), "0.15");
        assert_eq!(microns(4995), "4.995");
    }

    #[test]
    fn subckt_writes_one_line_per_finger() {
        let finger = Finger {
            name:      "MTAIL_0".into(),
            model:     Model::Nfet,
            drain:     "TAIL".into(),
            gate:      "CLK".into(),
            source:    "VSS".into(),
            body:      "VSS".into(),
            width_nm:  1000,
            length_nm: 150,
            junctions: None,
        };
        let text = subckt("cell", &["CLK", "VSS"], &[finger.clone(), finger], "", &[]);
        assert!(text.contains(".subckt cell CLK VSS\n"));
        assert_eq!(text.matches("XMTAIL_0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15").count(), 2);
        assert!(!text.contains("m="));
        assert!(text.ends_with(".ends cell\n"));
    }

    #[test]
    fn junctions_print_in_microns() {
        let finger = Finger {
            name:      "MRON_0".into(),
            model:     Model::Pfet,
            drain:     "OUTN".into(),
            gate:      "CLK".into(),
            source:    "VDD".into(),
            body:      "VDD".into(),
            width_nm:  840,
            length_nm: 150,
            junctions: Some(Junctions {
                drain:  Junction { area_nm2: 239_400, perimeter_nm: 2250 },
                source: Junction { area_nm2: 117_600, perimeter_nm: 1120 },
            }),
        };
        let text = subckt("cell", &["CLK"], &[finger], "", &[]);
        assert!(text.contains("XMRON_0 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12\n"), "{text}");
    }
}
