//! Running external EDA tools under a time limit and capturing their output.
//!
//! Tools such as netgen and `klayout -b` exit 0 on failure, so callers must parse
//! the captured text; this module only guarantees that nothing hangs.
use std::io::Read;
use std::path::Path;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};
use wait_timeout::ChildExt;

/// What a finished (or killed) tool run left behind.
#[derive(Debug, Clone)]
pub struct ToolRun {
    pub program: String,
    pub stdout: String,
    pub stderr: String,
    pub status: Option<i32>,
    pub timed_out: bool,
    pub seconds: f64,
}

impl ToolRun {
    /// stdout and stderr together, for parsers that do not care which stream a line came from.
    pub fn text(&self) -> String {
        format!("{}\n{}", self.stdout, self.stderr)
    }
}

/// Run `program args` in `dir`, killing it after `limit`.
pub fn run(program: &str, args: &[&str], dir: &Path, limit: Duration) -> anyhow::Result<ToolRun> {
    let start = Instant::now();
    let mut child = Command::new(program)
        .args(args)
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|e| anyhow::anyhow!("cannot start {program}: {e}"))?;
    // Drain pipes on threads so a chatty tool cannot block on a full pipe.
    let mut out = child.stdout.take().unwrap();
    let mut err = child.stderr.take().unwrap();
    let out_thread = std::thread::spawn(move || {
        let mut s = Vec::new();
        let _ = out.read_to_end(&mut s);
        s
    });
    let err_thread = std::thread::spawn(move || {
        let mut s = Vec::new();
        let _ = err.read_to_end(&mut s);
        s
    });
    let (status, timed_out) = match child.wait_timeout(limit)? {
        Some(st) => (st.code(), false),
        None => {
            let _ = child.kill();
            let _ = child.wait();
            (None, true)
        }
    };
    let stdout = String::from_utf8_lossy(&out_thread.join().unwrap_or_default()).into_owned();
    let stderr = String::from_utf8_lossy(&err_thread.join().unwrap_or_default()).into_owned();
    Ok(ToolRun {
        program: program.to_string(),
        stdout,
        stderr,
        status,
        timed_out,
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
    let limit = Duration::from_secs(60);
    std::fs::create_dir_all(work_dir)?;
    std::fs::write(work_dir.join("tb.v"), testbench)?;
    let model_abs = std::path::absolute(model)?;
    let compile = run("iverilog", &["-gspecify", "-o", "tb.vvp", "tb.v", &model_abs.to_string_lossy()], work_dir, limit)?;
    if compile.timed_out || compile.status != Some(0) {
        anyhow::bail!("iverilog could not compile {}:\n{}", model.display(), compile.text());
    }
    let sim = run("vvp", &["-n", "tb.vvp"], work_dir, limit)?;
    if sim.timed_out {
        anyhow::bail!("vvp timed out simulating {}", model.display());
    }
    Ok(sim.stdout)
}
