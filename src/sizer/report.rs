// ============================================================================
// report.rs  Pareto table, plot and run report of a sizing run
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};
use plotters::prelude::*;

use super::engine::{Figures, Outcome};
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

/// CSV of individuals with their sizes, every figure and the reason of any
/// failure. A comma in a reason is written as a semicolon.
pub fn csv(entries: &[Entry], columns: &[(String, String)], feasible: &[bool]) -> String {
    let mut text = variable_names().join(",");
    for (corner, figure) in columns {
        let _ = write!(text, ",{figure}_{corner}");
    }
    text.push_str(",feasible,failure\n");
    for (entry, ok) in entries.iter().zip(feasible) {
        let mut cells: Vec<String> = entry.values.iter().map(|v| number(*v)).collect();
        let empty = Figures::new();
        let (figures, failure) = match &entry.outcome {
            Outcome::Figures(f) => (f, String::new()),
            Outcome::Failed { kind, reason } => (&empty, format!("{}: {}", kind.label(), reason.replace([',', '\n'], ";"))),
        };
        for (corner, figure) in columns {
            cells.push(figures.get(corner).and_then(|f| f.get(figure)).map(|v| number(*v)).unwrap_or_default());
        }
        cells.push(if *ok { "yes" } else { "no" }.to_string());
        cells.push(failure);
        text.push_str(&cells.join(","));
        text.push('\n');
    }
    text
}

/// Read the variables of a batch file: a header naming every variable of
/// the latch, in any order and with any other columns, then one individual
/// per line.
pub fn read_batch(text: &str) -> Result<Vec<Vec<f64>>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    let (_, header) = lines.next().context("the batch file has no header line")?;
    let header: Vec<&str> = header.split(',').map(str::trim).collect();
    let mut columns = vec![];
    for name in variable_names() {
        let found: Vec<usize> = header.iter().enumerate().filter(|(_, h)| **h == name).map(|(k, _)| k).collect();
        match found.len() {
            1 => columns.push(found[0]),
            0 => bail!("the batch header has no column {name}"),
            _ => bail!("the batch header names column {name} twice"),
        }
    }
    let mut batch = vec![];
    for (k, line) in lines {
        let cells: Vec<&str> = line.split(',').map(str::trim).collect();
        if cells.len() != header.len() {
            bail!("batch line {}: {} cells where the header has {}", k + 1, cells.len(), header.len());
        }
        let mut values = vec![];
        for (name, c) in variable_names().iter().zip(&columns) {
            let value: f64 = cells[*c].parse().map_err(|_| anyhow::anyhow!("batch line {}: {name} = '{}' is not a number", k + 1, cells[*c]))?;
            values.push(value);
        }
        batch.push(values);
    }
    if batch.is_empty() {
        bail!("the batch file holds no individual");
    }
    Ok(batch)
}

// ----------------------------------------------------------------------------
// Plot
// ----------------------------------------------------------------------------

/// Font family of the plot, found through fontconfig
const FONT: &str = "DejaVu Sans";

/// A point of the plot: energy at tt in fJ and decision delay at ss_hot in ns.
pub type Point = (f64, f64);

/// Energy against decision delay: the feasible population in grey, the
/// front in blue and the committed sizes in red, with the delay limit.
pub fn plot(path: &Path, title: &str, population: &[Point], front: &[Point], committed: Option<Point>, delay_limit: f64) -> Result<()> {
    let all: Vec<Point> = population.iter().chain(front).chain(committed.iter()).copied().filter(|p| p.0.is_finite() && p.1.is_finite()).collect();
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
        .label("decision delay limit")
        .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], RED.mix(0.5)));
    chart
        .draw_series(population.iter().map(|p| Circle::new(*p, 3, RGBColor(160, 160, 160).filled())))
        .map_err(|e| failed(&e))?
        .label("final population, feasible")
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
        assert_eq!(batch.len(), 1);
        assert_eq!(batch[0][0], names.len() as f64);
        assert_eq!(batch[0][names.len() - 1], 1.0);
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
            Entry { values: vec![2.0; 15], outcome: Outcome::Failed { kind: super::super::engine::FailureKind::Measure, reason: "tt: no value, none".into() } },
        ];
        let text = csv(&entries, &columns, &[true, false]);
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].ends_with("energy_fj_tt,feasible,failure"));
        assert!(lines[1].ends_with(",80.5,yes,"));
        assert!(lines[2].ends_with(",,no,measure: tt: no value; none"));
        assert_eq!(lines[2].split(',').count(), lines[0].split(',').count());
    }
}
