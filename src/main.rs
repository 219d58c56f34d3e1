// ============================================================================
// main.rs  madlatch command line
// ============================================================================

use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use madlatch::cells::sa_latch::{self, Sizes};
use madlatch::layout::{gds, lef};
use madlatch::sizer::run::{self, RunPlan, RunSettings};
use madlatch::spice::ngspice;
use madlatch::wiring::{self, Wiring};

#[derive(Parser)]
#[command(name = "madlatch", version, about = "Sizing and layout of the sky130 sense amplifier")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the netlist, sizing netlist, GDS and LEF of every cell from the committed sizes
    Build {
        /// Sense amplifier sizes
        #[arg(long, default_value = "designs/sense_amp.toml")]
        design: PathBuf,
        /// Output folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Wiring of the reference layout, scaled into the sizing netlist
        #[arg(long, default_value = "netlist/sa_latch.wiring.toml")]
        wiring: PathBuf,
        /// Write no sizing netlist, for the layout from which the wiring is extracted
        #[arg(long)]
        no_sizing: bool,
    },
    /// Write the wiring file from the extracted netlist of a drawn design
    Wiring {
        /// Sizes that the extracted layout was drawn from
        #[arg(long, default_value = "designs/sense_amp.toml")]
        design: PathBuf,
        /// Netlist written by signoff extract for that layout
        #[arg(long, default_value = "build/wiring/extracted/sa_latch.spice")]
        extracted: PathBuf,
        /// Wiring file to write
        #[arg(long, default_value = "netlist/sa_latch.wiring.toml")]
        out: PathBuf,
    },
    /// Hold the junctions of the sizing netlist against an extraction of the same sizes
    Junctions {
        /// Sizes that the extracted layout was drawn from
        #[arg(long, default_value = "designs/sense_amp.toml")]
        design: PathBuf,
        /// Netlist written by signoff extract for that layout
        #[arg(long)]
        extracted: PathBuf,
    },
    /// Size sa_latch by NSGA-II on energy and decision delay, resuming a run of the same name
    Size {
        /// Sense amplifier sizes, which join the first generation
        #[arg(long, default_value = "designs/sense_amp.toml")]
        design: PathBuf,
        /// Wiring of the reference layout, scaled into every sizing netlist
        #[arg(long, default_value = "netlist/sa_latch.wiring.toml")]
        wiring: PathBuf,
        /// Individuals per generation
        #[arg(long, default_value_t = RunSettings::default().population)]
        population: usize,
        /// Generations after the first
        #[arg(long, default_value_t = RunSettings::default().generations)]
        generations: usize,
        /// Seed of the one random stream of the run
        #[arg(long, default_value_t = RunSettings::default().seed)]
        seed: u64,
        /// Probability of mutating each variable
        #[arg(long, default_value_t = RunSettings::default().mutation_probability)]
        mutation: f64,
        /// Workers, each with one ngspice per corner; default one per core
        #[arg(long)]
        workers: Option<usize>,
        /// Name of the run folder; default from the seed and sizes of the run
        #[arg(long)]
        name: Option<String>,
        /// Folder that holds the run folders
        #[arg(long, default_value = "runs")]
        runs: PathBuf,
    },
    /// Simulate a CSV file of individuals and write their figures
    Evaluate {
        /// Individuals, one per line, with a header naming the variables
        #[arg(long)]
        batch: PathBuf,
        /// Figures of every individual
        #[arg(long)]
        out: PathBuf,
        /// Folder of the workers
        #[arg(long, default_value = "build/evaluate")]
        work: PathBuf,
        /// Wiring of the reference layout, scaled into every sizing netlist
        #[arg(long, default_value = "netlist/sa_latch.wiring.toml")]
        wiring: PathBuf,
        /// Workers, each with one ngspice per corner; default one per core
        #[arg(long)]
        workers: Option<usize>,
    },
}

fn cores() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

fn build(design: &Path, out: &Path, wiring_path: &Path, sizing: bool) -> Result<()> {
    let sizes = Sizes::load(design)?;
    let drawing = sa_latch::draw(&sizes).context("drawing sa_latch")?;
    let cell = &drawing.cell;
    let design_name = design.display().to_string();

    // the reference wiring is read before anything is written
    let sizing_text = if sizing {
        let reference = Wiring::load(wiring_path)?;
        Some(sa_latch::sizing_netlist(&sizes, &drawing, &reference, &design_name, &wiring_path.display().to_string())?)
    } else {
        None
    };

    let netlist = out.join("netlist").join(format!("{}.spice", sa_latch::CELL));
    write(&netlist, &sa_latch::netlist(&sizes, &drawing.fingers, &design_name)?)?;
    let gds_path = out.join("gds").join(format!("{}.gds", sa_latch::CELL));
    gds::write_gds(cell, &gds_path)?;
    let lef_path = out.join("lef").join(format!("{}.lef", sa_latch::CELL));
    lef::write_lef(cell, &lef_path)?;
    let mut views = vec![netlist, gds_path, lef_path];
    if let Some(text) = sizing_text {
        let path = out.join("sizing").join(format!("{}.spice", sa_latch::CELL));
        write(&path, &text)?;
        views.push(path);
    }

    let bbox = cell.bbox();
    let names: Vec<String> = views.iter().map(|p| p.display().to_string()).collect();
    println!(
        "{}: {} fingers, {:.3} x {:.3} um, taps within {:.3} um -> {}",
        sa_latch::CELL,
        drawing.fingers.len(),
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0,
        drawing.tap_reach as f64 / 1000.0,
        names.join(", ")
    );
    Ok(())
}

/// Read an extracted netlist and hold its junctions against the drawing.
fn extraction(design: &Path, extracted: &Path) -> Result<(Sizes, sa_latch::Drawing, String)> {
    let sizes = Sizes::load(design)?;
    let drawing = sa_latch::draw(&sizes).context("drawing sa_latch")?;
    let text = std::fs::read_to_string(extracted).with_context(|| format!("cannot read extracted netlist {}", extracted.display()))?;
    let worst = sa_latch::check_junctions(&sizes, &drawing, &text)
        .with_context(|| format!("junctions of {} against the drawing of {}", extracted.display(), design.display()))?;
    println!("{}: junctions of {} within {:.2}% of the sizing netlist's", sa_latch::CELL, extracted.display(), worst * 100.0);
    Ok((sizes, drawing, text))
}

fn write_wiring(design: &Path, extracted: &Path, out: &Path) -> Result<()> {
    let (sizes, drawing, text) = extraction(design, extracted)?;
    let caps = wiring::read_extracted(&text, sa_latch::CELL, &sa_latch::nets())
        .with_context(|| format!("extracted netlist {}", extracted.display()))?;
    let routes = sa_latch::routes(&sizes, &drawing, &text).with_context(|| format!("resistance of extracted netlist {}", extracted.display()))?;
    let wiring = Wiring {
        cell: sa_latch::CELL.to_string(),
        design: design.display().to_string(),
        extracted: extracted.display().to_string(),
        sizes: sa_latch::summary(&sizes),
        wire_um: drawing.wire_um(),
        caps,
        routes,
    };
    let text = wiring.to_toml("madlatch wiring");
    Wiring::parse(&text).context("the wiring file just written does not read back")?;
    write(out, &text)?;
    let total: f64 = wiring.caps.iter().map(|c| c.ff).sum();
    println!(
        "{}: {} capacitances, {:.2} fF in all, {} route resistances -> {}",
        sa_latch::CELL,
        wiring.caps.len(),
        total,
        wiring.routes.len(),
        out.display()
    );
    Ok(())
}

fn main() -> Result<()> {
    match Cli::parse().command {
        Command::Build { design, out, wiring, no_sizing } => build(&design, &out, &wiring, !no_sizing),
        Command::Wiring { design, extracted, out } => write_wiring(&design, &extracted, &out),
        Command::Junctions { design, extracted } => extraction(&design, &extracted).map(|_| ()),
        Command::Size { design, wiring, population, generations, seed, mutation, workers, name, runs } => {
            let settings = RunSettings { population, generations, seed, mutation_probability: mutation };
            let name = name.unwrap_or_else(|| format!("sa_latch_s{seed}_p{population}_g{generations}"));
            let plan = RunPlan { name, runs, design, wiring, workers: workers.unwrap_or_else(cores), program: ngspice::program(), settings };
            run::size(&plan).map(|_| ())
        }
        Command::Evaluate { batch, out, work, wiring, workers } => {
            run::evaluate_batch(&batch, &out, &work, workers.unwrap_or_else(cores), &ngspice::program(), &wiring)
        }
    }
}
