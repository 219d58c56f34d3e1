// ============================================================================
// spec.rs  Corners, rows, guard bands and benches for the sizer
// ============================================================================

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::spice::models::Corner;

/// The specification of the sense amplifier, built into the program.
pub const LIMITS: &str = include_str!("../../signoff/sense_amp.limits.toml");

/// The project's sign-off configuration, whose own rows join the limits.
pub const SIGNOFF: &str = include_str!("../../signoff/sense_amp.toml");

/// The agreement of the sizing netlist with the extraction, as the
/// agreement check of `make test` last wrote it.
pub const AGREEMENT: &str = include_str!("../../netlist/sa_latch.agreement.csv");

/// The transient bench that sign-off runs, built into the program.
pub const TRANSIENT_BENCH: &str = include_str!("../../benches/transient.sp");

/// The bench of the sizing loop, built into the program.
pub const LOOP_BENCH: &str = include_str!("../../benches/sizing_loop.sp");

// ----------------------------------------------------------------------------
// Specification
// ----------------------------------------------------------------------------

/// One row of the specification, as far as the sizer reads it. A row
/// without corners is judged at every corner.
#[derive(Clone, Debug, Deserialize)]
pub struct Row {
    pub name:      String,
    pub figure:    String,
    pub max:       Option<f64>,
    pub min:       Option<f64>,
    pub corners:   Option<Vec<String>>,
    pub at:        Option<toml::Value>,
    pub samples:   Option<u32>,
    pub statistic: Option<String>,
    #[serde(default)]
    pub stretch:   bool,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
    #[serde(default)]
    spec:   Vec<Row>,
}

#[derive(Deserialize)]
struct ProjectFile {
    #[serde(default)]
    spec: Vec<Row>,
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

    /// Add the project's own rows of a sign-off configuration. A name
    /// given twice is refused, because sign-off would judge both.
    pub fn with_project_rows(mut self, text: &str) -> Result<Specification> {
        let file: ProjectFile = toml::from_str(text).context("not a readable sign-off configuration")?;
        for row in file.spec {
            if self.rows.iter().any(|r| r.name == row.name) {
                bail!("row {} is given twice", row.name);
            }
            self.rows.push(row);
        }
        Ok(self)
    }

    /// The specification built into the program: the limits and the
    /// project's rows of the sense amplifier sign-off.
    pub fn builtin() -> Result<Specification> {
        Specification::parse(LIMITS)
            .context("the built-in sense amplifier limits")?
            .with_project_rows(SIGNOFF)
            .context("the built-in sense amplifier sign-off configuration")
    }

    /// Corners at which a row is judged, each one checked.
    pub fn row_corners(&self, row: &Row) -> Result<Vec<String>> {
        match &row.corners {
            Some(list) if list.is_empty() => bail!("row {} names an empty list of corners", row.name),
            Some(list) => list.iter().map(|c| self.corner(c).map(|k| k.name.clone()).with_context(|| format!("row {}", row.name))).collect(),
            None => Ok(self.corners.iter().map(|c| c.name.clone()).collect()),
        }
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
// Guard bands
// ----------------------------------------------------------------------------

/// The guard band of one figure: the largest difference, of either sign,
/// between the sizing netlist and the extraction in the agreement table,
/// with the sizing and corner where it was found.
#[derive(Clone, Debug, PartialEq)]
pub struct Band {
    pub figure:  String,
    pub percent: f64,
    pub sizing:  String,
    pub corner:  String,
}

impl Band {
    /// The fraction by which the band tightens a limit.
    pub fn fraction(&self) -> f64 {
        self.percent / 100.0
    }
}

/// Guard bands of every figure of an agreement table, a CSV file with the
/// columns sizing, corner, figure, extracted, sizing_netlist and
/// difference_pct. The first row holds the band where two are equal.
pub fn bands(text: &str) -> Result<Vec<Band>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    let (_, header) = lines.next().context("the agreement table has no header line")?;
    let header: Vec<&str> = header.split(',').map(str::trim).collect();
    let index = |name: &str| header.iter().position(|h| *h == name).with_context(|| format!("the agreement table has no column {name}"));
    let (sizing, corner, figure, difference) = (index("sizing")?, index("corner")?, index("figure")?, index("difference_pct")?);
    let mut list: Vec<Band> = vec![];
    for (k, line) in lines {
        let cells: Vec<&str> = line.split(',').map(str::trim).collect();
        if cells.len() != header.len() {
            bail!("agreement table line {}: {} cells where the header has {}", k + 1, cells.len(), header.len());
        }
        let value: f64 = cells[difference].parse().map_err(|_| anyhow::anyhow!("agreement table line {}: difference '{}' is not a number", k + 1, cells[difference]))?;
        if !value.is_finite() {
            bail!("agreement table line {}: difference '{}' is not a number", k + 1, cells[difference]);
        }
        let band = Band { figure: cells[figure].to_string(), percent: value.abs(), sizing: cells[sizing].to_string(), corner: cells[corner].to_string() };
        match list.iter_mut().find(|b| b.figure == band.figure) {
            Some(held) if band.percent > held.percent => *held = band,
            Some(_) => {}
            None => list.push(band),
        }
    }
    if list.is_empty() {
        bail!("the agreement table holds no figure");
    }
    Ok(list)
}

/// The band of one figure.
pub fn band<'b>(bands: &'b [Band], figure: &str) -> Result<&'b Band> {
    bands.iter().find(|b| b.figure == figure).with_context(|| format!("the agreement table has no {figure}"))
}

/// The guard bands built into the program.
pub fn builtin_bands() -> Result<Vec<Band>> {
    bands(AGREEMENT).context("the built-in agreement table")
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

    /// The bench of the sizing loop built into the program.
    pub fn sizing_loop() -> Result<Bench> {
        Bench::parse(LOOP_BENCH).context("the built-in sizing loop bench")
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
    fn builtin_specification_has_the_project_rows() {
        let spec = Specification::builtin().unwrap();
        assert_eq!(spec.max("alternating_decision").unwrap(), 1.0);
        assert_eq!(spec.max("alternating_wrong").unwrap(), 0.0);
        let agreement = spec.rows.iter().find(|r| r.name == "noise_agreement").unwrap();
        assert_eq!(spec.row_corners(agreement).unwrap(), vec!["tt"]);
        let energy = spec.rows.iter().find(|r| r.name == "energy").unwrap();
        assert_eq!(spec.row_corners(energy).unwrap(), vec!["tt", "ss_hot", "ff_cold"]);
        assert!(Specification::builtin().unwrap().with_project_rows("[[spec]]\nname = 3\n").is_err());
    }

    const TABLE: &str = "# agreement\nsizing,corner,figure,extracted,sizing_netlist,difference_pct\n";

    #[test]
    fn band_is_the_largest_difference_of_either_sign() {
        let rows = ["a,tt,decision_ns,1,1,+0.50", "b,ss_hot,decision_ns,1,1,-3.25", "c,tt,energy_fj,1,1,+1.00"];
        for order in [[0, 1, 2], [1, 0, 2], [2, 1, 0]] {
            let text = format!("{TABLE}{}\n", order.iter().map(|k| rows[*k]).collect::<Vec<_>>().join("\n"));
            let list = bands(&text).unwrap();
            let decision = band(&list, "decision_ns").unwrap();
            assert_eq!((decision.percent, decision.sizing.as_str(), decision.corner.as_str()), (3.25, "b", "ss_hot"));
            assert_eq!(band(&list, "energy_fj").unwrap().percent, 1.0);
            assert!(band(&list, "reset_ns").is_err());
        }
        let text = format!("{TABLE}a,tt,energy_fj,1,1,+4.00\nb,tt,energy_fj,1,1,-4.00\n");
        assert_eq!(band(&bands(&text).unwrap(), "energy_fj").unwrap().sizing, "a");
    }

    #[test]
    fn builtin_bands_are_the_datasheet_table() {
        let list = builtin_bands().unwrap();
        let decision = band(&list, "decision_ns").unwrap();
        assert_eq!((decision.percent, decision.sizing.as_str(), decision.corner.as_str()), (20.10, "many_narrow", "ss_hot"));
        let reset = band(&list, "reset_ns").unwrap();
        assert_eq!((reset.percent, reset.sizing.as_str(), reset.corner.as_str()), (22.39, "wide_short", "ff_cold"));
        assert_eq!(band(&list, "energy_fj").unwrap().percent, 6.01);
    }

    #[test]
    fn garbled_agreement_tables_fail() {
        assert!(bands("").is_err());
        assert!(bands(TABLE).is_err());
        assert!(bands(&format!("{TABLE}a,tt,decision_ns,1,1,+x\n")).is_err());
        assert!(bands(&format!("{TABLE}a,tt,decision_ns,1,1,nan\n")).is_err());
        assert!(bands(&format!("{TABLE}a,tt,decision_ns,1,+1\n")).is_err());
        assert!(bands(&TABLE.replace("difference_pct", "difference")).is_err());
    }

    #[test]
    fn limits_are_the_file_that_the_signoff_configuration_includes() {
        let include: toml::Value = toml::from_str(SIGNOFF).unwrap();
        assert_eq!(include["include"].as_str(), Some("signoff/sense_amp.limits.toml"));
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
    fn sizing_loop_bench_splits() {
        let bench = Bench::sizing_loop().unwrap();
        assert_eq!(bench.analysis, "tran 1p 8.2n 0 4p");
        assert_eq!(bench.figures, vec!["decision_ns", "reset_ns", "energy_fj", "clock_fj", "alternating_ns", "residue_mv", "wrong"]);
        assert!(bench.circuit.iter().any(|l| l.contains("low_phase")));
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
