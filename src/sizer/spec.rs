// ============================================================================
// spec.rs  Corners, limits and the transient bench for the sizer
// ============================================================================

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::spice::models::Corner;

/// The specification of the sense amplifier, built into the program.
pub const LIMITS: &str = include_str!("../../signoff/sense_amp.limits.toml");

/// The transient bench that sign-off runs, built into the program.
pub const TRANSIENT_BENCH: &str = include_str!("../../benches/transient.sp");

// ----------------------------------------------------------------------------
// Specification
// ----------------------------------------------------------------------------

/// One row of the specification, as far as the sizer reads it.
#[derive(Clone, Debug, Deserialize)]
pub struct Row {
    pub name:   String,
    pub figure: String,
    pub max:    Option<f64>,
    pub min:    Option<f64>,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
    #[serde(default)]
    spec:   Vec<Row>,
}

/// Corners and rows of a limits file.
#[derive(Clone, Debug)]
pub struct Specification {
    pub corners: Vec<Corner>,
    pub rows:    Vec<Row>,
}

impl Specification {
    pub fn parse(text: &str) -> Result<Specification> {
        let file: LimitsFile = toml::from_str(text).context("not a readable limits file")?;
        if file.corner.is_empty() {
            bail!("the limits file names no corner");
        }
        Ok(Specification { corners: file.corner, rows: file.spec })
    }

    /// The specification built into the program.
    pub fn builtin() -> Result<Specification> {
        Specification::parse(LIMITS).context("the built-in sense amplifier limits")
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).with_context(|| format!("the specification has no corner {name}"))
    }

    /// Upper limit of a row, which must have one.
    pub fn max(&self, row: &str) -> Result<f64> {
        let found = self.rows.iter().find(|r| r.name == row).with_context(|| format!("the specification has no row {row}"))?;
        found.max.with_context(|| format!("row {row} has no upper limit"))
    }
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

/// A bench deck split into its circuit and the steps of its control block.
#[derive(Clone, Debug, PartialEq)]
pub struct Bench {
    pub circuit:  Vec<String>,
    pub setup:    Vec<String>,
    pub analysis: String,
    pub measures: Vec<String>,
    pub figures:  Vec<String>,
}

impl Bench {
    /// Split a deck: the lines after the title up to `.control` are the
    /// circuit, and the control block holds `set` lines, one analysis, the
    /// `meas` and `let` lines and the `print` lines that give the figures.
    /// Any other control line is refused, so that a change of the bench is
    /// noticed here rather than measured differently.
    pub fn parse(text: &str) -> Result<Bench> {
        let mut lines = text.lines();
        lines.next().context("the bench is empty")?;
        let mut circuit = vec![];
        let mut control = None;
        for line in lines.by_ref() {
            let bare = line.trim().to_ascii_lowercase();
            if bare == ".control" {
                control = Some(vec![]);
                break;
            }
            if bare == ".end" {
                break;
            }
            circuit.push(line.to_string());
        }
        let mut control = control.context("the bench has no .control block")?;
        let mut closed = false;
        for line in lines {
            if line.trim().eq_ignore_ascii_case(".endc") {
                closed = true;
                break;
            }
            control.push(line.trim().to_string());
        }
        if !closed {
            bail!("the .control block of the bench has no .endc");
        }

        let mut bench = Bench { circuit, setup: vec![], analysis: String::new(), measures: vec![], figures: vec![] };
        for line in control.into_iter().filter(|l| !l.is_empty() && !l.starts_with('*')) {
            let word = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
            match word.as_str() {
                "set" if bench.analysis.is_empty() => bench.setup.push(line),
                "tran" if bench.analysis.is_empty() => bench.analysis = line,
                "meas" | "let" if !bench.analysis.is_empty() && bench.figures.is_empty() => bench.measures.push(line),
                "print" if !bench.analysis.is_empty() => {
                    let names: Vec<&str> = line.split_whitespace().skip(1).collect();
                    if names.len() != 1 {
                        bail!("bench line '{line}' must print exactly one figure");
                    }
                    bench.figures.push(names[0].to_string());
                }
                _ => bail!("bench control line '{line}' is not a set, tran, meas, let or print line in that order"),
            }
        }
        if bench.analysis.is_empty() {
            bail!("the bench runs no transient");
        }
        if bench.figures.is_empty() {
            bail!("the bench prints no figure");
        }
        Ok(bench)
    }

    /// The transient bench built into the program.
    pub fn transient() -> Result<Bench> {
        Bench::parse(TRANSIENT_BENCH).context("the built-in transient bench")
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn builtin_specification_has_the_sizing_rows() {
        let spec = Specification::builtin().unwrap();
        assert_eq!(spec.max("decision_delay").unwrap(), 1.0);
        assert_eq!(spec.max("reset_delay").unwrap(), 1.0);
        assert_eq!(spec.max("energy").unwrap(), 250.0);
        let hot = spec.corner("ss_hot").unwrap();
        assert_eq!((hot.process.as_str(), hot.vdd, hot.temp, hot.res.as_str()), ("ss", 1.62, 125.0, "high"));
        assert_eq!(spec.corner("tt").unwrap().cap, "nom");
    }

    #[test]
    fn missing_row_and_corner_fail() {
        let spec = Specification::builtin().unwrap();
        assert!(spec.max("nokit_row").is_err());
        assert!(spec.corner("nokit").is_err());
        assert!(Specification::parse("kind = \"analog\"\n").is_err());
        assert!(Specification::parse("[[corner]]\nname = 1\n").is_err());
    }

    #[test]
    fn builtin_bench_splits() {
        let bench = Bench::transient().unwrap();
        assert_eq!(bench.setup, vec!["set num_threads=1"]);
        assert_eq!(bench.analysis, "tran 1p 5n 0 1p");
        assert_eq!(bench.figures, vec!["decision_ns", "reset_ns", "energy_fj", "clock_fj"]);
        assert!(bench.circuit.iter().any(|l| l.starts_with("Xdut")));
        assert!(bench.measures.iter().all(|l| l.starts_with("meas") || l.starts_with("let")));
    }

    #[test]
    fn garbled_benches_fail() {
        let good = "* t\nR1 a 0 1\n.control\ntran 1p 1n\nmeas tran x find v(a) at=1n\nprint x\n.endc\n.end\n";
        assert!(Bench::parse(good).is_ok());
        assert!(Bench::parse("* t\nR1 a 0 1\n.end\n").is_err());
        assert!(Bench::parse(&good.replace(".endc\n", "")).is_err());
        assert!(Bench::parse(&good.replace("tran 1p 1n\n", "")).is_err());
        assert!(Bench::parse(&good.replace("print x\n", "")).is_err());
        assert!(Bench::parse(&good.replace("print x", "print x y")).is_err());
        assert!(Bench::parse(&good.replace("print x", "plot x")).is_err());
        assert!(Bench::parse(&good.replace("meas tran", "print x\nmeas tran")).is_err());
    }
}
