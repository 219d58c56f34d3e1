// ============================================================================
// main.rs  madlatch command line
// ============================================================================

use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use madlatch::cells::sa_latch::{self, Sizes};
use madlatch::layout::{gds, lef};

#[derive(Parser)]
#[command(name = "madlatch", version, about = "Sizing and layout of the sky130 sense amplifier")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the netlist, GDS and LEF of every cell from the committed sizes
    Build {
        /// Sense amplifier sizes
        #[arg(long, default_value = "designs/sense_amp.toml")]
        design: PathBuf,
        /// Output folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

fn build(design: &Path, out: &Path) -> Result<()> {
    let sizes = Sizes::load(design)?;
    let drawing = sa_latch::draw(&sizes).context("drawing sa_latch")?;
    let cell = drawing.cell;

    let netlist = out.join("netlist").join(format!("{}.spice", sa_latch::CELL));
    std::fs::create_dir_all(netlist.parent().unwrap())?;
    std::fs::write(&netlist, sa_latch::netlist(&sizes, &design.display().to_string()))
        .with_context(|| format!("cannot write {}", netlist.display()))?;

    let gds_path = out.join("gds").join(format!("{}.gds", sa_latch::CELL));
    gds::write_gds(&cell, &gds_path)?;
    let lef_path = out.join("lef").join(format!("{}.lef", sa_latch::CELL));
    lef::write_lef(&cell, &lef_path)?;

    let bbox = cell.bbox();
    println!(
        "{}: {} fingers, {:.3} x {:.3} um, taps within {:.3} um -> {}, {}, {}",
        sa_latch::CELL,
        drawing.fingers.len(),
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0,
        drawing.tap_reach as f64 / 1000.0,
        netlist.display(),
        gds_path.display(),
        lef_path.display()
    );
    Ok(())
}

fn main() -> Result<()> {
    match Cli::parse().command {
        Command::Build { design, out } => build(&design, &out),
    }
}
