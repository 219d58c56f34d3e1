// ============================================================================
// report.rs  Pareto table, plot and run report of a sizing run
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};
use plotters::prelude::*;

use super::engine::{FailureKind, Figures, Outcome};
use super::variable_names;

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------

/// One row of a result table: an individual's variables and its outcome.
pub struct Entry {
    pub values:  Vec<f64>,
    pub outcome: Outcome,
}

/// Columns of figures: every figure of the bench at every corner.
pub fn figure_columns(corners: &[String], figures: &[String]) -> Vec<(String, String)> {
    corners.iter().flat_map(|c| figures.iter().map(move |f| (c.clone(), f.clone()))).collect()
}

fn number(value: f64) -> String {
    if value.is_finite() {
        format!("{value}")
    } else {
        String::new()
    }
}

/// How the goals judged an individual: feasible or not, and the names of
/// the constraints that it violates.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub feasible: bool,
    pub violates: Vec<String>,
}

/// CSV of individuals with their sizes, every figure, the reason of any
/// failure and the constraints violated. A comma in a reason is written as
/// a semicolon, and the names of violated constraints are joined by spaces.
pub fn csv(entries: &[Entry], columns: &[(String, String)], verdicts: &[Verdict]) -> String {
    let mut text = variable_names().join(",");
    for (corner, figure) in columns {
        let _ = write!(text, ",{figure}_{corner}");
    }
    text.push_str(",feasible,failure,violates\n");
    for (entry, verdict) in entries.iter().zip(verdicts) {
        let mut cells: Vec<String> = entry.values.iter().map(|v| number(*v)).collect();
        cells.extend(outcome_cells(&entry.outcome, columns, verdict));
        text.push_str(&cells.join(","));
        text.push('\n');
    }
    text
}

/// A batch file: its header, its rows as written and the variables of each
/// row.
#[derive(Debug)]
pub struct Batch {
    pub header: Vec<String>,
    pub rows:   Vec<Vec<String>>,
    pub values: Vec<Vec<f64>>,
}

/// Read a batch file: a header naming every variable of the latch, in any
/// order and with any other columns, then one individual per line.
pub fn read_batch(text: &str) -> Result<Batch> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    let (_, header) = lines.next().context("the batch file has no header line")?;
    let header: Vec<String> = header.split(',').map(|h| h.trim().to_string()).collect();
    let mut columns = vec![];
    for name in variable_names() {
        columns.push(column(&header, &name)?);
    }
    let mut batch = Batch { header, rows: vec![], values: vec![] };
    for (k, line) in lines {
        let cells: Vec<String> = line.split(',').map(|c| c.trim().to_string()).collect();
        if cells.len() != batch.header.len() {
            bail!("batch line {}: {} cells where the header has {}", k + 1, cells.len(), batch.header.len());
        }
        let mut values = vec![];
        for (name, c) in variable_names().iter().zip(&columns) {
            let value: f64 = cells[*c].parse().map_err(|_| anyhow::anyhow!("batch line {}: {name} = '{}' is not a number", k + 1, cells[*c]))?;
            values.push(value);
        }
        batch.rows.push(cells);
        batch.values.push(values);
    }
    if batch.rows.is_empty() {
        bail!("the batch file holds no individual");
    }
    Ok(batch)
}

/// Index of the one column of a header with this name.
fn column(header: &[String], name: &str) -> Result<usize> {
    let found: Vec<usize> = header.iter().enumerate().filter(|(_, h)| *h == name).map(|(k, _)| k).collect();
    match found.len() {
        1 => Ok(found[0]),
        0 => bail!("the header has no column {name}"),
        _ => bail!("the header names column {name} twice"),
    }
}

/// The rows of a batch as they came, followed by every figure, the
/// feasibility and the reason of any failure.
pub fn batch_csv(batch: &Batch, outcomes: &[Outcome], columns: &[(String, String)], verdicts: &[Verdict]) -> String {
    let mut text = batch.header.join(",");
    for (corner, figure) in columns {
        let _ = write!(text, ",{figure}_{corner}");
    }
    text.push_str(",feasible,failure,violates\n");
    for ((row, outcome), verdict) in batch.rows.iter().zip(outcomes).zip(verdicts) {
        let mut cells = row.clone();
        cells.extend(outcome_cells(outcome, columns, verdict));
        text.push_str(&cells.join(","));
        text.push('\n');
    }
    text
}

fn outcome_cells(outcome: &Outcome, columns: &[(String, String)], verdict: &Verdict) -> Vec<String> {
    let empty = Figures::new();
    let (figures, failure) = match outcome {
        Outcome::Figures(f) => (f, String::new()),
        Outcome::Failed { kind, reason } => (&empty, format!("{}: {}", kind.label(), reason.replace([',', '\n'], ";"))),
    };
    let mut cells: Vec<String> = columns.iter().map(|(c, f)| figures.get(c).and_then(|v| v.get(f)).map(|v| number(*v)).unwrap_or_default()).collect();
    cells.push(if verdict.feasible { "yes" } else { "no" }.to_string());
    cells.push(failure);
    cells.push(verdict.violates.join(" "));
    cells
}

/// Read back the outcomes that `csv` wrote, with the variables of each.
pub fn read_outcomes(text: &str, columns: &[(String, String)]) -> Result<Vec<(Vec<f64>, Outcome)>> {
    let batch = read_batch(text)?;
    let figure_columns: Vec<usize> = columns.iter().map(|(c, f)| column(&batch.header, &format!("{f}_{c}"))).collect::<Result<_>>()?;
    let failure_column = column(&batch.header, "failure")?;
    let mut list = vec![];
    for (row, values) in batch.rows.iter().zip(batch.values) {
        let failure = &row[failure_column];
        let outcome = if failure.is_empty() {
            let mut figures = Figures::new();
            for ((corner, figure), c) in columns.iter().zip(&figure_columns) {
                let value: f64 = row[*c].parse().map_err(|_| anyhow::anyhow!("{figure}_{corner} = '{}' is not a number", row[*c]))?;
                figures.entry(corner.clone()).or_default().insert(figure.clone(), value);
            }
            Outcome::Figures(figures)
        } else {
            let (kind, reason) = failure.split_once(": ").with_context(|| format!("failure '{failure}' has no kind"))?;
            let kind = [FailureKind::Simulator, FailureKind::Measure, FailureKind::Layout]
                .into_iter()
                .find(|k| k.label() == kind)
                .with_context(|| format!("failure kind '{kind}' is not known"))?;
            Outcome::Failed { kind, reason: reason.to_string() }
        };
        list.push((values, outcome));
    }
    Ok(list)
}

// ----------------------------------------------------------------------------
// Plot
// ----------------------------------------------------------------------------

/// Font family of the plot, found through fontconfig
const FONT: &str = "DejaVu Sans";

/// A point of the plot: energy at tt in fJ and decision delay at ss_hot in ns.
pub type Point = (f64, f64);

/// Energy against decision delay: every feasible individual of the run in
/// grey, the front in blue and the committed sizes in red, with the delay
/// limit.
pub fn plot(path: &Path, title: &str, feasible: &[Point], front: &[Point], committed: Option<Point>, delay_limit: f64) -> Result<()> {
    let all: Vec<Point> = feasible.iter().chain(front).chain(committed.iter()).copied().filter(|p| p.0.is_finite() && p.1.is_finite()).collect();
    if all.is_empty() {
        bail!("nothing feasible to plot");
    }
    let (mut x0, mut x1, mut y0, mut y1) = (f64::MAX, f64::MIN, f64::MAX, f64::MIN);
    for (x, y) in &all {
        (x0, x1, y0, y1) = (x0.min(*x), x1.max(*x), y0.min(*y), y1.max(*y));
    }
    y1 = y1.max(delay_limit);
    let (dx, dy) = (((x1 - x0) * 0.08).max(1.0), ((y1 - y0) * 0.08).max(0.02));
    let root = BitMapBackend::new(path, (900, 640)).into_drawing_area();
    let failed = |e: &dyn std::fmt::Display| anyhow::anyhow!("cannot draw {}: {e}", path.display());
    root.fill(&WHITE).map_err(|e| failed(&e))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, (FONT, 20))
        .margin(16)
        .x_label_area_size(44)
        .y_label_area_size(60)
        .build_cartesian_2d((x0 - dx)..(x1 + dx), 0f64.max(y0 - dy)..(y1 + dy))
        .map_err(|e| failed(&e))?;
    chart
        .configure_mesh()
        .label_style((FONT, 14))
        .axis_desc_style((FONT, 15))
        .x_desc("energy per decision at tt (fJ)")
        .y_desc("decision delay at ss_hot (ns)")
        .draw()
        .map_err(|e| failed(&e))?;
    chart
        .draw_series(LineSeries::new([(x0 - dx, delay_limit), (x1 + dx, delay_limit)], RED.mix(0.5)))
        .map_err(|e| failed(&e))?
        .label("decision delay limit less its guard band")
        .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], RED.mix(0.5)));
    chart
        .draw_series(feasible.iter().map(|p| Circle::new(*p, 3, RGBColor(160, 160, 160).filled())))
        .map_err(|e| failed(&e))?
        .label("feasible individuals of the run")
        .legend(|(x, y)| Circle::new((x + 8, y), 3, RGBColor(160, 160, 160).filled()));
    let mut sorted = front.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    chart.draw_series(LineSeries::new(sorted.clone(), BLUE.mix(0.4))).map_err(|e| failed(&e))?;
    chart
        .draw_series(sorted.iter().map(|p| Circle::new(*p, 4, BLUE.filled())))
        .map_err(|e| failed(&e))?
        .label("Pareto front")
        .legend(|(x, y)| Circle::new((x + 8, y), 4, BLUE.filled()));
    if let Some(p) = committed {
        chart
            .draw_series([TriangleMarker::new(p, 7, RED.filled())])
            .map_err(|e| failed(&e))?
            .label("committed sizes")
            .legend(|(x, y)| TriangleMarker::new((x + 8, y), 6, RED.filled()));
    }
    chart
        .configure_series_labels()
        .background_style(WHITE.mix(0.8))
        .border_style(BLACK)
        .label_font((FONT, 14))
        .draw()
        .map_err(|e| failed(&e))?;
    root.present().map_err(|e| failed(&e))?;
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn header() -> String {
        variable_names().join(",")
    }

    #[test]
    fn batch_reads_columns_by_name() {
        let mut names = variable_names();
        names.reverse();
        let values: Vec<String> = (0..names.len()).map(|k| format!("{}", k + 1)).collect();
        let text = format!("{},note\n{},x\n", names.join(","), values.join(","));
        let batch = read_batch(&text).unwrap();
        assert_eq!(batch.values.len(), 1);
        assert_eq!(batch.values[0][0], names.len() as f64);
        assert_eq!(batch.values[0][names.len() - 1], 1.0);
        assert_eq!(batch.rows[0].last().unwrap(), "x");
    }

    #[test]
    fn garbled_batches_fail() {
        let row = vec!["1"; variable_names().len()].join(",");
        assert!(read_batch("").is_err());
        assert!(read_batch(&format!("{}\n", header())).is_err());
        let missing = header().replacen("tail_width_um,", "", 1);
        assert!(read_batch(&format!("{missing}\n{row}\n")).unwrap_err().to_string().contains("tail_width_um"));
        let twice = format!("{},tail_width_um", header());
        assert!(read_batch(&format!("{twice}\n{row},1\n")).unwrap_err().to_string().contains("twice"));
        assert!(read_batch(&format!("{}\n{}\n", header(), row.replacen('1', "x", 1))).unwrap_err().to_string().contains("not a number"));
        assert!(read_batch(&format!("{}\n{},1\n", header(), row)).unwrap_err().to_string().contains("cells"));
    }

    #[test]
    fn csv_writes_failures_without_figures() {
        let columns = figure_columns(&["tt".to_string()], &["energy_fj".to_string()]);
        let mut f = Figures::new();
        f.entry("tt".to_string()).or_default().insert("energy_fj".to_string(), 80.5);
        let entries = vec![
            Entry { values: vec![1.0; 15], outcome: Outcome::Figures(f) },
            Entry { values: vec![2.0; 15], outcome: Outcome::Failed { kind: FailureKind::Measure, reason: "tt: no value, none".into() } },
        ];
        let verdicts = [Verdict { feasible: true, violates: vec![] }, Verdict { feasible: false, violates: vec![] }];
        let text = csv(&entries, &columns, &verdicts);
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].ends_with("energy_fj_tt,feasible,failure,violates"));
        assert!(lines[1].ends_with(",80.5,yes,,"));
        assert!(lines[2].ends_with(",,no,measure: tt: no value; none,"));
        assert_eq!(lines[2].split(',').count(), lines[0].split(',').count());

        // read back
        let back = read_outcomes(&text, &columns).unwrap();
        assert_eq!(back[0].0, vec![1.0; 15]);
        assert_eq!(back[0].1, entries[0].outcome);
        assert_eq!(back[1].1, Outcome::Failed { kind: FailureKind::Measure, reason: "tt: no value; none".into() });
        assert!(read_outcomes(&text.replace(",80.5,", ",8x,"), &columns).is_err());
        assert!(read_outcomes(&text.replace("measure:", "nokit:"), &columns).is_err());
        assert!(read_outcomes(&text.replace("energy_fj_tt", "energy_tt"), &columns).is_err());
    }

    #[test]
    fn csv_names_the_violated_constraints() {
        let columns = figure_columns(&["tt".to_string()], &["energy_fj".to_string()]);
        let mut f = Figures::new();
        f.entry("tt".to_string()).or_default().insert("energy_fj".to_string(), 300.0);
        let entries = vec![Entry { values: vec![1.0; 15], outcome: Outcome::Figures(f) }];
        let verdict = Verdict { feasible: false, violates: vec!["energy_tt".into(), "alternating_wrong_residue_tt".into()] };
        let text = csv(&entries, &columns, &[verdict]);
        assert!(text.lines().nth(1).unwrap().ends_with(",300,no,,energy_tt alternating_wrong_residue_tt"));
        assert!(matches!(read_outcomes(&text, &columns).unwrap()[0].1, Outcome::Figures(_)));
    }

    #[test]
    fn batch_output_keeps_the_input_columns() {
        let mut names = variable_names();
        names.reverse();
        names.insert(0, "job".to_string());
        let row: Vec<String> = (0..names.len()).map(|k| if k == 0 { "a7".to_string() } else { "1".to_string() }).collect();
        let batch = read_batch(&format!("{}\n{}\n", names.join(","), row.join(","))).unwrap();
        let columns = figure_columns(&["tt".to_string()], &["energy_fj".to_string()]);
        let outcome = Outcome::Failed { kind: FailureKind::Layout, reason: "too wide".into() };
        let text = batch_csv(&batch, &[outcome], &columns, &[Verdict { feasible: false, violates: vec![] }]);
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].starts_with("job,reset_length_um,"));
        assert!(lines[1].starts_with("a7,1,"));
        assert!(lines[1].ends_with(",,no,layout: too wide,"));
    }
}
