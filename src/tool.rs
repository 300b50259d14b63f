//! Running external EDA tools to completion and capturing their output.
//!
//! Tools such as netgen and `klayout -b` exit 0 on failure, so callers must parse the
//! captured text. No verdict here depends on time: a tool runs until it ends, and where a
//! run's length matters it is bounded by a count (router rounds, ngspice time points). One
//! hang guard, [`HANG_GUARD`], only keeps a wedged process from stalling a run forever;
//! when it fires the run ends in [`ToolError::Hung`], an infrastructure error that names the
//! tool, never a failed check, a grade or a FAIL row.
use std::collections::BTreeMap;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::time::{Duration, Instant};
use wait_timeout::ChildExt;

/// How long a tool may run before it is taken for wedged and killed: far longer than any
/// tool run of the project should take.
pub const HANG_GUARD: Duration = Duration::from_secs(45 * 60);

/// A tool that could not be run to its end: an infrastructure error, not a verdict on the
/// tool's input.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum ToolError {
    #[error("infrastructure error, not a verdict: cannot run {program} in {dir} (`{command}`): {reason}")]
    CannotRun { program: String, dir: PathBuf, command: String, reason: String },
    #[error("infrastructure error, not a verdict: {program} was still running at the hang guard ({guard:?}) and was killed; folder {dir}, command `{command}`")]
    Hung { program: String, dir: PathBuf, command: String, guard: Duration },
    /// The tool ran, but its report is missing, cut short or garbled: a zero read from half a
    /// report would be a false pass, so there is no verdict.
    #[error("infrastructure error, not a verdict: the {program} report {file} cannot be read whole: {what}")]
    UnreadableReport { program: String, file: PathBuf, what: String },
}

impl ToolError {
    /// The tool that could not be run, or whose report could not be read.
    pub fn program(&self) -> &str {
        match self {
            ToolError::CannotRun { program, .. } | ToolError::Hung { program, .. } | ToolError::UnreadableReport { program, .. } => program,
        }
    }

    /// `program`'s report `file` cannot be read whole: `what` is missing or wrong in it.
    pub fn unreadable(program: &str, file: &Path, what: impl Into<String>) -> ToolError {
        ToolError::UnreadableReport { program: program.to_string(), file: file.to_path_buf(), what: what.into() }
    }
}

/// The [`ToolError`] behind `error`, if a tool that could not be run caused it, directly or
/// through a sign-off runner's error.
pub fn infrastructure(error: &anyhow::Error) -> Option<&ToolError> {
    error.chain().find_map(|cause| {
        cause
            .downcast_ref::<ToolError>()
            .or_else(|| cause.downcast_ref::<crate::signoff::SignoffError>().and_then(|e| e.infrastructure()))
    })
}

/// What a finished tool run left behind.
#[derive(Debug, Clone)]
pub struct ToolRun {
    pub program: String,
    pub stdout: String,
    pub stderr: String,
    pub status: Option<i32>,
    /// Wall-clock time, for reports only.
    pub seconds: f64,
}

impl ToolRun {
    /// stdout and stderr together, for parsers that do not care which stream a line came from.
    pub fn text(&self) -> String {
        format!("{}\n{}", self.stdout, self.stderr)
    }
}

/// Tool processes started so far, by working folder (see [`resolved`]).
static STARTED: Mutex<BTreeMap<PathBuf, usize>> = Mutex::new(BTreeMap::new());

/// `folder` with symbolic links and `..` resolved when it exists, else made absolute: one
/// spelling per folder for [`STARTED`].
fn resolved(folder: &Path) -> PathBuf {
    std::fs::canonicalize(folder).or_else(|_| std::path::absolute(folder)).unwrap_or_else(|_| folder.to_path_buf())
}

/// How many tool processes this process has started in `folder` or below it: what a piece
/// of work cost, as a count.
pub fn runs_started_under(folder: &Path) -> usize {
    let folder = resolved(folder);
    let started = STARTED.lock().unwrap_or_else(|e| e.into_inner());
    started.iter().filter(|(dir, _)| dir.starts_with(&folder)).map(|(_, n)| n).sum()
}

/// Runs `program args` in `dir` to its end.
pub fn run(program: &str, args: &[&str], dir: &Path) -> Result<ToolRun, ToolError> {
    run_guarded(program, args, dir, HANG_GUARD)
}

/// [`run`] with the hang guard `guard` (tests use a short one).
pub(crate) fn run_guarded(program: &str, args: &[&str], dir: &Path, guard: Duration) -> Result<ToolRun, ToolError> {
    let command = std::iter::once(program).chain(args.iter().copied()).collect::<Vec<_>>().join(" ");
    let abs_dir = resolved(dir);
    let cannot_run = |reason: String| ToolError::CannotRun {
        program: program.to_string(),
        dir: abs_dir.clone(),
        command: command.clone(),
        reason,
    };
    let start = Instant::now();
    let mut child = Command::new(program)
        .args(args)
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|e| cannot_run(e.to_string()))?;
    *STARTED.lock().unwrap_or_else(|e| e.into_inner()).entry(abs_dir.clone()).or_default() += 1;
    // Drain pipes on threads so a chatty tool cannot block on a full pipe.
    let drain = |mut pipe: Box<dyn Read + Send>| {
        std::thread::spawn(move || {
            let mut bytes = Vec::new();
            let _ = pipe.read_to_end(&mut bytes);
            String::from_utf8_lossy(&bytes).into_owned()
        })
    };
    let out_thread = drain(Box::new(child.stdout.take().expect("stdout is piped")));
    let err_thread = drain(Box::new(child.stderr.take().expect("stderr is piped")));
    let status = match child.wait_timeout(guard) {
        Ok(Some(status)) => status,
        outcome => {
            let _ = child.kill();
            let _ = child.wait();
            let _ = (out_thread.join(), err_thread.join());
            return Err(match outcome {
                Err(e) => cannot_run(format!("waiting for it failed: {e}")),
                _ => ToolError::Hung { program: program.to_string(), dir: abs_dir, command, guard },
            });
        }
    };
    Ok(ToolRun {
        program: program.to_string(),
        stdout: out_thread.join().unwrap_or_default(),
        stderr: err_thread.join().unwrap_or_default(),
        status: status.code(),
        seconds: start.elapsed().as_secs_f64(),
    })
}

/// The PDK root ($PDK_ROOT), with the sky130A variant appended.
pub fn sky130a() -> std::path::PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    Path::new(&root).join("sky130A")
}

/// The magicrc of the kit, needed by every Magic run.
pub fn magicrc() -> std::path::PathBuf {
    sky130a().join("libs.tech/magic/sky130A.magicrc")
}

/// Simulate `model` (a Verilog file) under the testbench text `testbench` with iverilog
/// and vvp in `work_dir`, and return what the simulation printed.
pub fn simulate_verilog(testbench: &str, model: &Path, work_dir: &Path) -> anyhow::Result<String> {
    std::fs::create_dir_all(work_dir)?;
    std::fs::write(work_dir.join("tb.v"), testbench)?;
    let model_abs = std::path::absolute(model)?;
    let compile = run("iverilog", &["-gspecify", "-o", "tb.vvp", "tb.v", &model_abs.to_string_lossy()], work_dir)?;
    if compile.status != Some(0) {
        anyhow::bail!("iverilog could not compile {}:\n{}", model.display(), compile.text());
    }
    let sim = run("vvp", &["-n", "tb.vvp"], work_dir)?;
    Ok(sim.stdout)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// A fresh folder `build/unit/<name>` for a unit test that runs tools.
    pub(crate) fn scratch(name: &str) -> PathBuf {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/unit").join(name);
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn the_hang_guard_ends_a_run_with_an_error_naming_the_tool_folder_and_command() {
        let dir = scratch("tool_hang");
        let err = run_guarded("sleep", &["600"], &dir, Duration::from_millis(200)).unwrap_err();
        assert!(matches!(err, ToolError::Hung { .. }), "{err:?}");
        assert_eq!(err.program(), "sleep");
        let message = err.to_string();
        for part in ["infrastructure error, not a verdict", "sleep was still running at the hang guard (200ms)", "command `sleep 600`", &dir.display().to_string()] {
            assert!(message.contains(part), "`{part}` missing from: {message}");
        }
        let wrapped = anyhow::Error::new(err.clone()).context("simulating a cell");
        assert_eq!(infrastructure(&wrapped), Some(&err), "found behind context");
        let through_signoff = anyhow::Error::new(crate::signoff::SignoffError::from(err.clone()));
        assert_eq!(infrastructure(&through_signoff), Some(&err), "found behind a sign-off error");
        assert_eq!(infrastructure(&anyhow::anyhow!("a layout problem")), None);
    }

    #[test]
    fn a_missing_program_is_an_infrastructure_error_and_started_runs_are_counted_by_folder() {
        let dir = scratch("tool_count");
        assert_eq!(runs_started_under(&dir), 0);
        let ran = run("true", &[], &dir.join("..").join("tool_count")).unwrap();
        assert_eq!(ran.status, Some(0));
        let err = run("gatelabs-no-such-tool", &["x"], &dir).unwrap_err();
        assert!(matches!(err, ToolError::CannotRun { .. }) && err.program() == "gatelabs-no-such-tool", "{err:?}");
        assert!(err.to_string().contains("`gatelabs-no-such-tool x`"), "{err}");
        std::fs::create_dir_all(dir.join("inner")).unwrap();
        run("true", &[], &dir.join("inner")).unwrap();
        assert_eq!(runs_started_under(&dir), 2, "the folder and its subfolders; a missing program starts nothing");
        assert_eq!(runs_started_under(&dir.join("inner")), 1);
    }
}
