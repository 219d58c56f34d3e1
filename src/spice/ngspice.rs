// ============================================================================
// ngspice.rs  Long-lived ngspice process driven through a pipe
// ============================================================================

use std::collections::{BTreeMap, VecDeque};
use std::fmt;
use std::io::{BufRead, BufReader, PipeReader, Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, ExitStatus, Stdio};
use std::sync::OnceLock;

use anyhow::{bail, Context, Result};

use super::models;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Variable that names the ngspice program.
pub const PROGRAM_VARIABLE: &str = "MADLATCH_NGSPICE";

/// The ngspice program that the environment names, or `ngspice`.
pub fn program() -> String {
    std::env::var(PROGRAM_VARIABLE).ok().filter(|program| !program.is_empty()).unwrap_or_else(|| "ngspice".to_string())
}

/// Lines the sign-off tool adds to the kit's spinit.
const SIGNOFF_SETTINGS: [&str; 3] = ["set num_threads=1", "set norefvalue", "set numdgt=10"];

/// Output lines kept for the message of a lost process.
const TAIL_LINES: usize = 12;

/// Clock ticks per second when `getconf CLK_TCK` cannot tell.
const LINUX_TICKS: f64 = 100.0;

/// Screen height that ngspice's pager takes from `LINES`.
const PAGER_LINES: &str = "1000000000";

// ----------------------------------------------------------------------------
// Jobs and outcomes
// ----------------------------------------------------------------------------

/// One simulation of a deck file. Setup lines run after the deck is
/// sourced; a variable that they `set` stays set for later jobs.
#[derive(Clone, Debug, PartialEq)]
pub struct Job {
    pub deck:       PathBuf,
    pub setup:      Vec<String>,
    pub analysis:   String,
    pub measures:   Vec<String>,
    pub figures:    Vec<String>,
    pub max_points: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum FailureKind {
    Simulator,
    Measure,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Figures(BTreeMap<String, f64>),
    Failed { kind: FailureKind, reason: String },
}

fn failed(kind: FailureKind, reason: impl Into<String>) -> Outcome {
    Outcome::Failed { kind, reason: reason.into() }
}

/// The output ended before the marker of a batch.
#[derive(Debug)]
struct Closed {
    marker: String,
    during: Option<String>,
    tail:   Vec<String>,
}

impl fmt::Display for Closed {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "ngspice closed its output before {}", self.marker)?;
        if let Some(command) = &self.during {
            write!(f, " during `{command}`")?;
        }
        if !self.tail.is_empty() {
            write!(f, "; last lines:\n{}", self.tail.join("\n"))?;
        }
        Ok(())
    }
}

impl std::error::Error for Closed {}

// ----------------------------------------------------------------------------
// Runner
// ----------------------------------------------------------------------------

/// An ngspice process in pipe mode with its working folder.
pub struct Ngspice {
    program: String,
    folder:  PathBuf,
    process: Process,
    counter: u64,
    earlier: u64,
}

impl Ngspice {
    /// Start the program named by `MADLATCH_NGSPICE`, or `ngspice`, in `folder`.
    pub fn start(folder: &Path) -> Result<Ngspice> {
        Ngspice::start_with(&program(), folder)
    }

    /// Start `program` in pipe mode in `folder`, next to a fresh `.spiceinit`.
    pub fn start_with(program: &str, folder: &Path) -> Result<Ngspice> {
        let mut runner = Ngspice {
            program: program.to_string(),
            folder:  folder.to_path_buf(),
            process: Process::spawn(program, folder)?,
            counter: 0,
            earlier: 0,
        };
        runner.greet()?;
        Ok(runner)
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Send `lines` and return the output up to the end marker, without the
    /// echo of the commands, prompts and blank lines.
    pub fn command(&mut self, lines: &[String]) -> Result<Vec<String>> {
        if let Some(line) = lines.iter().find(|line| line.contains(['\n', '\r'])) {
            bail!("a command line holds a line break: {line:?}");
        }
        self.counter += 1;
        let marker = format!("@@END{}", self.counter);
        let echo = format!("echo {marker}");
        let mut batch = String::new();
        for line in lines.iter().chain([&echo]) {
            batch.push_str(line);
            batch.push('\n');
        }

        // A batch is far below the pipe's buffer, so the write cannot wait on
        // output that nobody reads yet. A failed write means the process is
        // gone, which the read below reports with its last lines.
        let _ = self.process.send(&batch);

        let mut output = Vec::new();
        let mut tail = VecDeque::new();
        let mut during = None;
        let mut raw = Vec::new();
        loop {
            raw.clear();
            let size = self.process.output.read_until(b'\n', &mut raw).context("cannot read the output of ngspice")?;
            if size == 0 {
                let tail = tail.into_iter().collect();
                return Err(Closed { marker, during, tail }.into());
            }
            let text = String::from_utf8_lossy(&raw);
            let text = strip_prompts(text.trim_end_matches(['\n', '\r'])).trim_end();
            if text == marker {
                return Ok(output);
            }
            if text.trim().is_empty() {
                continue;
            }
            if text.trim() == echo || lines.iter().any(|line| line.trim() == text.trim()) {
                during = Some(text.trim().to_string());
                continue;
            }
            if tail.len() == TAIL_LINES {
                tail.pop_front();
            }
            tail.push_back(text.to_string());
            output.push(text.to_string());
        }
    }

    /// User and system CPU time of every ngspice process this runner started.
    pub fn cpu_seconds(&self) -> Result<f64> {
        let ticks = cpu_ticks(self.process.child.id())?;
        Ok((self.earlier + ticks) as f64 / clock_ticks())
    }

    /// Simulate `job`; a lost process is started again and reported as a
    /// failure of the simulator.
    pub fn run(&mut self, job: &Job) -> Result<Outcome> {
        let error = match self.simulate(job) {
            Ok(outcome) => return Ok(outcome),
            Err(error) => error,
        };
        let Some(closed) = error.downcast_ref::<Closed>() else {
            return Err(error);
        };
        let during = closed.during.clone();
        let status = self.restart()?;
        let mut reason = format!("ngspice exited: {status}");
        if let Some(command) = during {
            reason.push_str(&format!(" during `{command}`"));
        }
        Ok(failed(FailureKind::Simulator, reason))
    }

    fn simulate(&mut self, job: &Job) -> Result<Outcome> {
        use FailureKind::{Measure, Simulator};

        // Circuit
        let deck = std::path::absolute(&job.deck).with_context(|| format!("no path for {}", job.deck.display()))?;
        if !deck.is_file() {
            bail!("no deck file {}", deck.display());
        }
        let deck = deck.to_str().with_context(|| format!("deck path is not text: {}", deck.display()))?;
        if deck.contains(char::is_whitespace) {
            bail!("ngspice cannot source a path with spaces: {deck}");
        }
        let load = ["destroy all".to_string(), "remcirc".to_string(), format!("source {deck}")];
        let output = self.command(&load)?;
        if let Some(line) = error_lines(&output).into_iter().next() {
            return Ok(failed(Simulator, line));
        }

        // Analysis
        let mut batch = job.setup.clone();
        batch.push(job.analysis.clone());
        batch.push("display".to_string());
        let output = self.command(&batch)?;
        if let Some(line) = error_lines(&output).into_iter().next() {
            return Ok(failed(Simulator, line));
        }

        // Points
        let Some(scale) = default_scale(&output) else {
            return Ok(failed(Simulator, format!("no scale vector after `{}`", job.analysis)));
        };
        let length = format!("length(\"{scale}\")");
        let output = self.command(&[format!("print {length}")])?;
        let count = match printed_value(&output, &length) {
            Some(count) if count.is_finite() && count >= 0.0 => count.round() as usize,
            _ => return Ok(failed(Simulator, format!("no count of {scale} points after `{}`", job.analysis))),
        };
        if count > job.max_points {
            return Ok(failed(Simulator, format!("{count} {scale} points, over the limit of {}", job.max_points)));
        }

        // Figures
        let mut batch = job.measures.clone();
        batch.extend(job.figures.iter().map(|name| format!("print {name}")));
        let output = self.command(&batch)?;
        let mut figures = BTreeMap::new();
        for name in &job.figures {
            match printed_value(&output, name) {
                Some(value) if value.is_finite() => {
                    figures.insert(name.clone(), value);
                }
                value => {
                    let reason = error_lines(&output).into_iter().next().unwrap_or_else(|| match value {
                        Some(value) => format!("{name} = {value}"),
                        None => format!("no value for {name}"),
                    });
                    return Ok(failed(Measure, reason));
                }
            }
        }
        Ok(Outcome::Figures(figures))
    }

    /// Replace a lost process by a new one in the same folder.
    fn restart(&mut self) -> Result<String> {
        let (status, ticks) = self.process.finish();
        self.earlier += ticks;
        self.process = Process::spawn(&self.program, &self.folder)?;
        self.greet()?;
        Ok(status)
    }

    /// First exchange, whose echo comes without a prompt.
    fn greet(&mut self) -> Result<()> {
        self.command(&[]).with_context(|| format!("`{} -p` did not answer", self.program))?;
        Ok(())
    }
}

impl Drop for Ngspice {
    fn drop(&mut self) {
        self.process.finish();
    }
}

// ----------------------------------------------------------------------------
// Process
// ----------------------------------------------------------------------------

struct Process {
    child:  Child,
    input:  Option<ChildStdin>,
    output: BufReader<PipeReader>,
    status: Option<String>,
}

impl Process {
    fn spawn(program: &str, folder: &Path) -> Result<Process> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        write_spiceinit(folder)?;

        // One pipe for stdout and stderr keeps the order of their lines
        let (reader, writer) = std::io::pipe().context("cannot open a pipe for ngspice")?;
        let errors = writer.try_clone().context("cannot share the pipe of ngspice")?;

        // The pager of ngspice stays on in pipe mode for some commands, such
        // as setscale, and counts their lines across commands. After a
        // screenful it reads its answer from the command lines and can eat
        // the end marker, so the screen is made too tall to fill.
        let spawned = Command::new(program)
            .arg("-p")
            .current_dir(folder)
            .env("LINES", PAGER_LINES)
            .stdin(Stdio::piped())
            .stdout(writer)
            .stderr(errors)
            .spawn();
        let mut child = match spawned {
            Ok(child) => child,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
                bail!("ngspice not found: cannot start `{program} -p` ({error}); {PROGRAM_VARIABLE} names another program")
            }
            Err(error) => bail!("cannot start `{program} -p`: {error}"),
        };
        Ok(Process {
            input:  child.stdin.take(),
            child,
            output: BufReader::new(reader),
            status: None,
        })
    }

    fn send(&mut self, batch: &str) -> std::io::Result<()> {
        let input = self.input.as_mut().ok_or(std::io::ErrorKind::BrokenPipe)?;
        input.write_all(batch.as_bytes())?;
        input.flush()
    }

    /// Ask the process to quit, close its input, read its output to the end
    /// and reap it; returns its exit status and CPU ticks.
    fn finish(&mut self) -> (String, u64) {
        if let Some(status) = &self.status {
            return (status.clone(), 0);
        }
        if let Some(mut input) = self.input.take() {
            let _ = input.write_all(b"quit\n");
        }
        let _ = std::io::copy(&mut self.output.by_ref(), &mut std::io::sink());

        // The stat file of an unreaped process still holds its CPU time
        let ticks = cpu_ticks(self.child.id()).unwrap_or(0);
        let status = match self.child.try_wait() {
            Ok(Some(status)) => Ok(status),
            _ => {
                let _ = self.child.kill();
                self.child.wait()
            }
        };
        let status = status.map_or_else(|error| format!("unknown status ({error})"), |status: ExitStatus| status.to_string());
        self.status = Some(status.clone());
        (status, ticks)
    }
}

/// The kit's spinit followed by the sign-off settings.
fn write_spiceinit(folder: &Path) -> Result<()> {
    let root = models::kit_root(std::env::var_os("PDK_ROOT"))?;
    let spinit = models::combined_folder(&root).join("spinit");
    let mut text = std::fs::read_to_string(&spinit).with_context(|| format!("cannot read the kit file {}", spinit.display()))?;
    if !text.ends_with('\n') {
        text.push('\n');
    }
    for line in SIGNOFF_SETTINGS {
        text.push_str(line);
        text.push('\n');
    }
    let path = folder.join(".spiceinit");
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))
}

// ----------------------------------------------------------------------------
// CPU time
// ----------------------------------------------------------------------------

/// User and system clock ticks of process `pid`.
fn cpu_ticks(pid: u32) -> Result<u64> {
    let path = format!("/proc/{pid}/stat");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {path}"))?;

    // The command name may hold spaces and parentheses, so fields are
    // counted from the last parenthesis: utime and stime are fields 14 and 15.
    let fields: Vec<&str> = text.rsplit_once(')').map(|(_, rest)| rest.split_whitespace().collect()).unwrap_or_default();
    let field = |index: usize| fields.get(index).and_then(|value| value.parse::<u64>().ok());
    match (field(11), field(12)) {
        (Some(user), Some(system)) => Ok(user + system),
        _ => bail!("no CPU times in {path}"),
    }
}

fn clock_ticks() -> f64 {
    static TICKS: OnceLock<f64> = OnceLock::new();
    *TICKS.get_or_init(|| {
        Command::new("getconf")
            .arg("CLK_TCK")
            .output()
            .ok()
            .and_then(|output| String::from_utf8(output.stdout).ok())
            .and_then(|text| text.trim().parse::<f64>().ok())
            .filter(|ticks| *ticks > 0.0)
            .unwrap_or(LINUX_TICKS)
    })
}

// ----------------------------------------------------------------------------
// Output parsers
// ----------------------------------------------------------------------------

/// `line` without the prompts (`ngspice 12 -> `) that open it.
pub fn strip_prompts(mut line: &str) -> &str {
    loop {
        let Some(rest) = line.strip_prefix("ngspice ") else {
            return line;
        };
        let digits = rest.len() - rest.trim_start_matches(|c: char| c.is_ascii_digit()).len();
        let Some(rest) = rest[digits..].strip_prefix(" ->").filter(|_| digits > 0) else {
            return line;
        };
        line = rest.strip_prefix(' ').unwrap_or(rest);
    }
}

/// The value of the last `name = value` line that `print` wrote.
/// ngspice prints vector names in lower case, so case is ignored.
pub fn printed_value(lines: &[String], name: &str) -> Option<f64> {
    let line = lines.iter().rev().find_map(|line| {
        let (left, right) = line.trim().split_once(" = ")?;
        left.eq_ignore_ascii_case(name).then_some(right)
    })?;
    line.trim().parse::<f64>().ok()
}

/// Lines that report a failure of parsing, analysis or measure; a line
/// that ends in a colon is joined with the line after it.
pub fn error_lines(lines: &[String]) -> Vec<String> {
    let mut errors = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        if !is_error(line) {
            continue;
        }
        let mut error = line.trim().to_string();
        if let Some(next) = lines.get(index + 1).filter(|_| error.ends_with(':')) {
            error.push(' ');
            error.push_str(next.trim());
        }
        errors.push(error);
    }
    errors
}

fn is_error(line: &str) -> bool {
    const ANYWHERE: [&str; 6] = [
        "fatal error",
        "simulation(s) aborted",
        "simulation interrupted due to error",
        "timestep too small",
        "no such command",
        "could not find a valid modelname",
    ];
    let text = line.trim().to_ascii_lowercase();
    if is_value(&text) {
        return false;
    }
    text.starts_with("error")
        || text.starts_with("doanalyses:")
        || ANYWHERE.iter().any(|words| text.contains(words))
        || (text.starts_with("command '") && text.ends_with("failed:"))
        || (text.starts_with("meas") && (text.ends_with("failed") || text.ends_with("failed!")))
}

/// Whether `text` is a result such as `name = 1.5e-09`, whose name may
/// start like a message.
fn is_value(text: &str) -> bool {
    let Some((name, value)) = text.split_once('=') else {
        return false;
    };
    let number = value.split_whitespace().next().unwrap_or("");
    !name.trim().is_empty() && !name.trim().contains(char::is_whitespace) && number.parse::<f64>().is_ok()
}

/// Name of the scale vector that `display` marks.
fn default_scale(lines: &[String]) -> Option<String> {
    let line = lines.iter().find(|line| line.trim_end().ends_with("[default scale]"))?;
    let (name, _) = line.split_once(" : ")?;
    Some(name.trim().to_string()).filter(|name| !name.is_empty())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // Captured outputs
    const PRINT_GOOD:        &str = include_str!("../../tests/cases/ngspice/print_good.txt");
    const PRINT_GARBLED:     &str = include_str!("../../tests/cases/ngspice/print_garbled.txt");
    const MEAS_FAILED:       &str = include_str!("../../tests/cases/ngspice/meas_failed.txt");
    const UNKNOWN_SUBCKT:    &str = include_str!("../../tests/cases/ngspice/source_unknown_subckt.txt");
    const TIMESTEP_TOO_SMALL: &str = include_str!("../../tests/cases/ngspice/timestep_too_small.txt");
    const RAW_PROMPTS:       &str = include_str!("../../tests/cases/ngspice/raw_prompts.txt");

    fn lines(text: &str) -> Vec<String> {
        text.lines().map(str::to_string).collect()
    }

    #[test]
    fn good_print_gives_its_value() {
        let output = lines(PRINT_GOOD);
        assert_eq!(printed_value(&output, "t50"), Some(1.693642e-9));
        assert_eq!(printed_value(&output, "T50"), Some(1.693642e-9));
        assert_eq!(printed_value(&output, "t4"), Some(2.197224e-9));
        assert!(error_lines(&output).is_empty());
    }

    #[test]
    fn name_sharing_first_letters_is_not_taken() {
        let output = lines(PRINT_GOOD);
        assert_eq!(printed_value(&output, "t5"), None);
        assert_eq!(printed_value(&output, "t500"), None);
        assert_eq!(printed_value(&output, "t"), None);
    }

    #[test]
    fn garbled_value_is_none() {
        let output = lines(PRINT_GARBLED);
        assert_eq!(printed_value(&output, "s"), None);
        assert_eq!(printed_value(&output, "t50x"), None);
        assert!(printed_value(&output, "big").is_some_and(f64::is_infinite));
        assert!(printed_value(&output, "nn").is_some_and(f64::is_nan));
        assert!(printed_value(&[" = 1.0".to_string()], "").is_none());
        assert!(printed_value(&["t50 = 1.69e-09 volts".to_string()], "t50").is_none());
    }

    #[test]
    fn failed_meas_leads_the_errors() {
        let errors = error_lines(&lines(MEAS_FAILED));
        assert_eq!(errors[0], "Error: measure  t90  WHEN(WHEN) : out of interval");
        assert_eq!(errors[1], "meas tran t90 WHEN v(out)=5 RISE=1 failed!");
        assert_eq!(errors[2], "Error: RHS \" t90*2\" invalid");
        assert_eq!(errors.len(), 3, "{errors:?}");
    }

    #[test]
    fn unknown_subckt_is_an_error() {
        let errors = error_lines(&lines(UNKNOWN_SUBCKT));
        assert_eq!(errors[0], "Error: unknown subckt: x1 in 0 nosuchcell");
        assert_eq!(errors.len(), 2, "{errors:?}");
        assert!(errors.iter().any(|line| line == "Simulation interrupted due to error!"));
    }

    #[test]
    fn timestep_too_small_is_an_error() {
        let output = lines(TIMESTEP_TOO_SMALL);
        let errors = error_lines(&output);
        assert!(errors[0].starts_with("doAnalyses: TRAN:  Timestep too small;"), "{errors:?}");
        assert_eq!(errors[1], "tran simulation(s) aborted");
        assert_eq!(default_scale(&output).as_deref(), Some("time"));
    }

    #[test]
    fn values_named_like_messages_are_not_errors() {
        let output = lines("error_rate = 1.0000000000e-03\nerror_rate          =  1.000000e-03\nmeas_failed = 2.0000000000e+00");
        assert!(error_lines(&output).is_empty(), "{:?}", error_lines(&output));
        assert_eq!(printed_value(&output, "error_rate"), Some(1e-3));
    }

    #[test]
    fn prompts_are_stripped() {
        let output: Vec<&str> = RAW_PROMPTS.lines().map(strip_prompts).collect();
        assert_eq!(output.iter().filter(|line| **line == "@@END1" || **line == "@@END2" || **line == "@@END3").count(), 3);
        assert!(output.contains(&"source rc.sp"));
        assert!(output.contains(&"1+1 = 2.0000000000e+00"));
        assert!(output.iter().all(|line| !line.starts_with("ngspice 1") && !line.starts_with("ngspice 4")), "{output:?}");
        assert_eq!(strip_prompts("ngspice 1 -> ngspice 2 -> Warning"), "Warning");
        assert_eq!(strip_prompts("ngspice 12 -> "), "");
        assert_eq!(strip_prompts("ngspice-45 done"), "ngspice-45 done");
        assert_eq!(strip_prompts("ngspice  -> x"), "ngspice  -> x");
    }
}
