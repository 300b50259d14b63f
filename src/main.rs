//! `gatelabs`: a thin command-line front over the library.
use clap::{Parser, Subcommand};
use gatelabs::build::{self, CellSources};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "gatelabs", about = "SKY130 standard-cell layout labs")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Build a cell's GDS, .mag and LEF from cells/<cell>/ into <out>/<cell>/.
    Build {
        /// Cell folders (cells/<cell>)
        cells: Vec<PathBuf>,
        #[arg(long, default_value = "build/cells")]
        out: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { cells, out } => cells.iter().try_for_each(|dir| {
            let src = CellSources::new(dir);
            let t = std::time::Instant::now();
            let built = build::build(&src.view("sym"))?;
            built.write_views(&src.short_name, &out.join(&src.short_name))?;
            eprintln!("built {} in {:.2} s", src.short_name, t.elapsed().as_secs_f64());
            Ok::<(), anyhow::Error>(())
        }),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("error: {e:#}");
            ExitCode::FAILURE
        }
    }
}
