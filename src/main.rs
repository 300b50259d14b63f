//! `gatelabs`: a thin command-line front over the library.
use clap::{Parser, Subcommand};
use gatelabs::build::CellSources;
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
    /// Build a cell's GDS, .mag and LEF from its folder (cells/<cell>/ or any folder holding one .sym and its .route) into <out>/<folder>/.
    Build {
        /// Cell folders (cells/<cell>, or any folder with one <name>.sym and <name>.route)
        cells: Vec<PathBuf>,
        #[arg(long, default_value = "build/cells")]
        out: PathBuf,
    },
    /// Sign off built cells: DRC (Magic full, KLayout deck) between taps and in an array, LVS, XOR; then their abutment with each other and the kit.
    Signoff {
        cells: Vec<PathBuf>,
        /// Where `build` wrote the views
        #[arg(long, default_value = "build/cells")]
        built: PathBuf,
        #[arg(long, default_value = "build/signoff")]
        out: PathBuf,
    },
    /// Grade a lab submission (or a folder of them): build, template, DRC, extraction, LVS, simulation.
    Grade(gatelabs::grade::GradeArgs),
    /// Write a lab's skeleton.sym and skeleton.route (frame, pins, device list, empty strips) from its lab.toml and netlist.
    Skeleton(gatelabs::grade::skeleton::SkeletonArgs),
    /// Build, extract (with parasitic C) and characterize cells with ngspice; one Liberty file per cell and corner, in the cell's folder. Exits non-zero (INCOMPLETE) when a cell, job or datasheet failed, after writing the rest.
    Characterize(gatelabs::views::library::CharacterizeArgs),
    /// Merge the cells' Liberty files into one library per corner (build/lib/gatelabs__<corner>.lib) and, with level shifters, per corner and VDDL (gatelabs__<corner>_vddl<volts>.lib).
    LibertyMerge(gatelabs::views::cell_libs::MergeArgs),
    /// Split merged libraries gatelabs__<corner>.lib (and pass-gate reports) into the cells' folders.
    LibertySplit(gatelabs::views::cell_libs::SplitArgs),
    /// Level shifters: flip both ways, swing and static current over corners and VDDL (extracted R+C).
    Crossing(gatelabs::crossing::CrossingArgs),
    /// Write cells/<cell>/<cell>.md and .png from the characterized libraries.
    Datasheet(gatelabs::views::datasheet::DatasheetArgs),
    /// The M2 adder bench: delay, power and PDP of cells (ours and the kit's) over VDD and temperature.
    Adders(gatelabs::adderbench::AddersArgs),
    /// Print the ngspice model lines (includes, .temp) of a corner for decks written by scripts.
    SpiceModels {
        /// tt, ss or ff (each at its own supply voltage)
        #[arg(long)]
        process: gatelabs::charz::corner::Process,
        #[arg(long)]
        temp: f64,
        /// Also write the tool's ngspice settings as DIR/.spiceinit
        #[arg(long, value_name = "DIR")]
        spiceinit: Option<std::path::PathBuf>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { cells, out } => cells.iter().try_for_each(|dir| {
            let src = CellSources::find(dir)?;
            let t = std::time::Instant::now();
            let built = src.build()?;
            let folder = std::path::absolute(dir)?.file_name().map(|n| n.to_os_string()).unwrap_or_default();
            built.write_views(&src.short_name, &out.join(folder))?;
            eprintln!("built {} in {:.2} s", src.short_name, t.elapsed().as_secs_f64());
            Ok::<(), anyhow::Error>(())
        }),
        Command::Signoff { cells, built, out } => gatelabs::signoff::cell::sign_off_cells(&cells, &built, &out),
        Command::Grade(args) => gatelabs::grade::run(&args),
        Command::Skeleton(args) => gatelabs::grade::skeleton::run(&args),
        Command::Characterize(args) => gatelabs::views::library::run_command(&args),
        Command::LibertyMerge(args) => gatelabs::views::cell_libs::run_merge(&args),
        Command::LibertySplit(args) => gatelabs::views::cell_libs::run_split(&args),
        Command::Datasheet(args) => gatelabs::views::datasheet::run_command(&args),
        Command::Adders(args) => gatelabs::adderbench::run_command(&args),
        Command::SpiceModels { process, temp, spiceinit } => {
            let corner = gatelabs::charz::corner::Corner::new(process, temp);
            print!("{}", gatelabs::models::model_header(&corner));
            spiceinit.map_or(Ok(()), |dir| gatelabs::models::write_spiceinit(&dir).map_err(Into::into))
        }
        Command::Crossing(args) => gatelabs::crossing::run_command(&args),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("error: {e:#}");
            ExitCode::FAILURE
        }
    }
}
