// ============================================================================
// models.rs  Corners and the two-device model file of sky130A
// ============================================================================

use std::ffi::OsString;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

/// A corner of the specification: model section, supply, temperature and
/// the resistor and capacitor sections.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name:    String,
    pub process: String,
    pub vdd:     f64,
    pub temp:    f64,
    #[serde(default = "nominal")]
    pub res:     String,
    #[serde(default = "nominal")]
    pub cap:     String,
}

fn nominal() -> String {
    "nom".to_string()
}

// ----------------------------------------------------------------------------
// Kit layout
// ----------------------------------------------------------------------------

/// Folder of the combined sky130A library under the kit root.
const COMBINED: &str = "sky130A/libs.tech/combined";

/// Sections of `sky130.lib.spice` that must open with the same switches.
const BASIC_SECTIONS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// The two devices of the latch.
const DEVICES: [&str; 2] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"];

/// Folder of the combined library below `$PDK_ROOT`.
pub fn combined_folder(root: &Path) -> PathBuf {
    root.join(COMBINED)
}

/// The kit root from the value of `PDK_ROOT`.
pub fn kit_root(value: Option<OsString>) -> Result<PathBuf> {
    match value {
        Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => bail!("PDK_ROOT is not set: it must name the folder that holds sky130A"),
    }
}

// ----------------------------------------------------------------------------
// Model file
// ----------------------------------------------------------------------------

/// Write the model file of `corner`: the switches of the kit, its parameter
/// files by absolute path and a copy of the nfet_01v8 and pfet_01v8 blocks.
pub fn write_models(corner: &Corner, path: &Path) -> Result<()> {
    let root = kit_root(std::env::var_os("PDK_ROOT"))?;
    let text = models_text(&root, corner)?;
    std::fs::write(path, text).with_context(|| format!("cannot write the model file {}", path.display()))
}

/// Text of the model file of `corner` from the kit at `root`.
pub fn models_text(root: &Path, corner: &Corner) -> Result<String> {
    // Includes are absolute because ngspice runs in a folder of its own
    let root = std::path::absolute(root).with_context(|| format!("no path for {}", root.display()))?;
    let combined = combined_folder(&root);
    let library = read(&combined.join("sky130.lib.spice"))?;
    let switches = switches(&library)?;

    let continuous = combined.join("continuous");
    let parameters = [
        (format!("process \"{}\"", corner.process), format!("parameters_fet_{}.spice", corner.process)),
        (format!("res \"{}\"", corner.res), format!("parameters_res_{}.spice", corner.res)),
        (format!("cap \"{}\"", corner.cap), format!("parameters_cap_{}.spice", corner.cap)),
        ("the global models".to_string(), "models_global.spice".to_string()),
    ];
    let parameters = parameters.map(|(what, file)| (what, continuous.join(file)));
    for (what, file) in &parameters {
        if !file.is_file() {
            bail!("no kit file for {what} of corner {}: {} does not exist", corner.name, file.display());
        }
    }

    let fets = read(&continuous.join("models_fet.spice"))?;
    let mut text = String::new();
    let _ = writeln!(
        text,
        "* sky130A {} and {} of corner {} ({} {} {})",
        DEVICES[0], DEVICES[1], corner.name, corner.process, corner.res, corner.cap
    );
    for line in &switches {
        let _ = writeln!(text, "{line}");
    }
    for (_, file) in &parameters {
        let _ = writeln!(text, ".include \"{}\"", file.display());
    }
    for device in DEVICES {
        let block = subckt_block(&fets, device)
            .with_context(|| format!("in {}", continuous.join("models_fet.spice").display()))?;
        text.push_str(block);
    }
    Ok(text)
}

/// The `.temp` and `.param vdd=` lines of `corner`.
pub fn corner_header(corner: &Corner) -> String {
    format!(".temp {}\n.param vdd={}\n", corner.temp, corner.vdd)
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read the kit file {}", path.display()))
}

/// The `.param` lines that open `.lib tt`, the same in every basic section.
fn switches(library: &str) -> Result<Vec<String>> {
    let typical = section_switches(library, "tt")?;
    for section in &BASIC_SECTIONS[1..] {
        let other = section_switches(library, section)?;
        if other != typical {
            bail!("section {section} of sky130.lib.spice sets {other:?}, section tt sets {typical:?}");
        }
    }
    Ok(typical)
}

fn section_switches(library: &str, section: &str) -> Result<Vec<String>> {
    let mut lines = library.lines().skip_while(|line| !is_statement(line, ".lib", section)).skip(1);
    let switches: Vec<String> = lines
        .by_ref()
        .take_while(|line| !is_statement(line, ".endl", section))
        .filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".param"))
        .map(|line| line.trim().to_string())
        .collect();
    if switches.is_empty() {
        bail!("no .param lines in section {section} of sky130.lib.spice");
    }
    Ok(switches)
}

/// Whether `line` is `keyword name`, whatever the spacing and case of the keyword.
fn is_statement(line: &str, keyword: &str, name: &str) -> bool {
    let mut words = line.split_whitespace();
    matches!(
        (words.next(), words.next(), words.next()),
        (Some(first), Some(second), None) if first.eq_ignore_ascii_case(keyword) && second == name
    )
}

/// The lines from `.subckt device` to `.ends device`, both included.
fn subckt_block<'a>(text: &'a str, device: &str) -> Result<&'a str> {
    let mut start = None;
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        let mut words = line.split_whitespace();
        let keyword = words.next().unwrap_or("").to_ascii_lowercase();
        let name = words.next().unwrap_or("");
        match (start, keyword.as_str()) {
            (None, ".subckt") if name == device => start = Some(offset),
            (Some(first), ".ends") if name == device => return Ok(&text[first..offset + line.len()]),
            (Some(_), ".subckt") => bail!("{device} holds the start of {name} before its .ends"),
            _ => {}
        }
        offset += line.len();
    }
    match start {
        None => bail!("no .subckt {device}"),
        Some(_) => bail!("no .ends {device}"),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(process: &str) -> Corner {
        Corner {
            name:    "test".to_string(),
            process: process.to_string(),
            vdd:     1.8,
            temp:    27.0,
            res:     nominal(),
            cap:     nominal(),
        }
    }

    fn root() -> PathBuf {
        kit_root(std::env::var_os("PDK_ROOT")).expect("PDK_ROOT for the model tests")
    }

    #[test]
    fn missing_root_names_the_variable() {
        let error = kit_root(None).unwrap_err().to_string();
        assert!(error.contains("PDK_ROOT"), "{error}");
        let error = kit_root(Some(OsString::new())).unwrap_err().to_string();
        assert!(error.contains("PDK_ROOT"), "{error}");
    }

    #[test]
    fn missing_kit_names_the_file() {
        let error = format!("{:#}", models_text(Path::new("no-such-kit"), &corner("tt")).unwrap_err());
        assert!(error.contains("sky130.lib.spice"), "{error}");
    }

    #[test]
    fn unknown_process_is_named() {
        let error = models_text(&root(), &corner("nokit")).unwrap_err().to_string();
        assert!(error.contains("process \"nokit\""), "{error}");
        assert!(error.contains("parameters_fet_nokit.spice"), "{error}");
    }

    #[test]
    fn unknown_cap_is_named() {
        let mut corner = corner("ss");
        corner.cap = "huge".to_string();
        let error = models_text(&root(), &corner).unwrap_err().to_string();
        assert!(error.contains("cap \"huge\""), "{error}");
    }

    #[test]
    fn model_file_holds_exactly_the_two_devices() {
        let text = models_text(&root(), &corner("ss")).unwrap();
        let starts: Vec<&str> = text.lines().filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".subckt")).collect();
        let ends: Vec<&str> = text.lines().filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".ends")).collect();
        assert_eq!(starts.len(), 2, "{starts:?}");
        assert!(starts[0].split_whitespace().nth(1) == Some(DEVICES[0]));
        assert!(starts[1].split_whitespace().nth(1) == Some(DEVICES[1]));
        assert_eq!(ends, [format!(".ends {}", DEVICES[0]), format!(".ends {}", DEVICES[1])]);
        assert!(text.contains("parameters_fet_ss.spice\"\n"));
        assert!(text.contains("parameters_res_nom.spice\"\n"));
        let switches = text.lines().take_while(|line| !line.starts_with(".subckt")).filter(|line| line.starts_with(".param"));
        assert_eq!(switches.count(), 5);
    }

    #[test]
    fn header_sets_temperature_and_supply() {
        let mut corner = corner("ss");
        corner.vdd = 1.62;
        corner.temp = 125.0;
        assert_eq!(corner_header(&corner), ".temp 125\n.param vdd=1.62\n");
    }
}
