use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use lifta::access;
use lifta::build::{self, Outcome, Status};
use lifta::carry::{Budget, Term};
use lifta::error::{Error, Result};
use lifta::liberty::Library;
use lifta::rules::RuleTable;
use lifta::stick::{Carry, Stick};
use lifta::template::Template;

#[derive(Parser)]
#[command(name = "lifta", version, about = "Retargets stick cells to SKY130 row templates")]
struct Arguments {
    #[command(flatten)]
    folders: Folders,
    #[command(subcommand)]
    command: Command,
}

// given before the command or after it, but once
#[derive(Args, Clone, Default)]
struct Folders {
    /// folder of the cell sources [default: cells]
    #[arg(long = "cells", id = "cell_folder", value_name = "DIR")]
    cell_folder: Option<PathBuf>,
    #[command(flatten)]
    templates: TemplateFolder,
    /// folder that receives TEMPLATE/... [default: build]
    #[arg(long, value_name = "DIR")]
    out: Option<PathBuf>,
}

#[derive(Args, Clone, Default)]
struct TemplateFolder {
    /// folder of the templates [default: templates]
    #[arg(long, value_name = "DIR")]
    templates: Option<PathBuf>,
}

struct Cli {
    cell_folder: PathBuf,
    templates: PathBuf,
    out: PathBuf,
    command: Command,
}

impl Cli {
    fn new(arguments: Arguments) -> Result<Cli> {
        let before = arguments.folders;
        let (after, name) = match &arguments.command {
            Command::Rules { folder, .. } => {
                if before.cell_folder.is_some() || before.out.is_some() {
                    return Err(Error::Other("lifta rules reads no cells and writes nothing, so it takes neither --cells nor --out".into()));
                }
                (Folders { templates: folder.clone(), ..Folders::default() }, "rules")
            }
            Command::Build { folders, .. } => (folders.clone(), "build"),
            Command::Report { folders, .. } => (folders.clone(), "report"),
            Command::Char { folders, .. } => (folders.clone(), "char"),
            Command::Verilog { folders, .. } => (folders.clone(), "verilog"),
        };
        let pick = |option: &str, before: &Option<PathBuf>, after: &Option<PathBuf>, default: &str| match (before, after) {
            (Some(_), Some(_)) => Err(Error::Other(format!("--{option} is given both before and after {name}"))),
            (Some(path), None) | (None, Some(path)) => Ok(path.clone()),
            (None, None) => Ok(PathBuf::from(default)),
        };
        Ok(Cli {
            cell_folder: pick("cells", &before.cell_folder, &after.cell_folder, "cells")?,
            templates: pick("templates", &before.templates.templates, &after.templates.templates, "templates")?,
            out: pick("out", &before.out, &after.out, "build")?,
            command: arguments.command,
        })
    }
}

#[derive(Subcommand)]
enum Command {
    /// Build cells for a template and write their GDS, LEF and CDL
    Build {
        template: String,
        cells: Vec<String>,
        #[command(flatten)]
        folders: Folders,
    },
    /// Print the rule table in use
    Rules {
        template: String,
        #[command(flatten)]
        folder: TemplateFolder,
    },
    /// List each cell as routed, routed with aid or not routed, and each adder's speed rule and
    /// carry wiring against the template's budget
    Report {
        template: String,
        cells: Vec<String>,
        /// folder of extracted netlists, CELL.spice [default: OUT/extracted]
        #[arg(long, value_name = "DIR")]
        extracted: Option<PathBuf>,
        /// pending list whose lifta:figure:carry-wiring-CELL rows leave a missed carry budget open
        #[arg(long, value_name = "FILE")]
        pending: Option<PathBuf>,
        #[command(flatten)]
        folders: Folders,
    },
    /// Characterise the cells at one corner of the limits file and write its Liberty
    Char {
        template: String,
        corner: String,
        cells: Vec<String>,
        /// how many ngspice processes run at once
        #[arg(short = 'j', long = "jobs", default_value_t = 1)]
        jobs: usize,
        /// limits file that defines the corners [default: signoff/TEMPLATE.limits.toml]
        #[arg(long, value_name = "FILE")]
        limits: Option<PathBuf>,
        /// folder of extracted netlists, CELL.spice [default: OUT/extracted]
        #[arg(long, value_name = "DIR")]
        extracted: Option<PathBuf>,
        #[command(flatten)]
        folders: Folders,
    },
    /// Write each cell's Verilog model, with specify delays from the typical Liberty
    Verilog {
        template: String,
        cells: Vec<String>,
        /// Liberty to take the delays from [default: OUT/TEMPLATE/lib/CORNER/LIBRARY__CORNER.lib]
        #[arg(long, value_name = "FILE", conflicts_with = "corner")]
        liberty: Option<PathBuf>,
        /// corner of the limits file whose Liberty is read [default: the corner of process tt]
        #[arg(long)]
        corner: Option<String>,
        /// limits file that defines the corners [default: signoff/TEMPLATE.limits.toml]
        #[arg(long, value_name = "FILE")]
        limits: Option<PathBuf>,
        /// folder for the models [default: OUT/TEMPLATE/verilog]
        #[arg(long, value_name = "DIR")]
        to: Option<PathBuf>,
        #[command(flatten)]
        folders: Folders,
    },
}

fn load_template(cli: &Cli, name: &str) -> Result<Template> {
    let path = cli.templates.join(format!("{name}.toml"));
    if !path.exists() {
        return Err(Error::Other(format!("{}: no template named {name}", path.display())));
    }
    Template::load(&path)
}

fn load(cli: &Cli, name: &str) -> Result<(Template, RuleTable)> {
    let template = load_template(cli, name)?;
    let rules = RuleTable::for_template(&template)?;
    Ok((template, rules))
}

/// Reads every source first, so that a bad one stops the run before anything is written.
fn outcomes(cli: &Cli, template: &Template, rules: &RuleTable, names: &[String]) -> Result<Vec<(Stick, Outcome)>> {
    let paths = build::stick_paths(&cli.cell_folder, template, names)?;
    let sticks: Vec<Stick> = paths.iter().map(|path| Stick::load(path)).collect::<Result<_>>()?;
    let critical = build::critical_costs(template, rules, &build::load_caps(template)?);
    sticks
        .into_iter()
        .map(|stick| {
            let outcome = build::build_cell(&stick, template, rules, &critical)?;
            Ok((stick, outcome))
        })
        .collect()
}

fn write_text(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| Error::io(folder, error))?;
    }
    lifta::write::replace_file(path, text.as_bytes())
}

/// Runs one command and returns the reasons it fails on, one line each.
fn run(cli: &Cli) -> Result<Vec<String>> {
    match &cli.command {
        Command::Build { template, cells, .. } => {
            let (template, rules) = load(cli, template)?;
            let outcomes: Vec<Outcome> = outcomes(cli, &template, &rules, cells)?.into_iter().map(|(_, outcome)| outcome).collect();
            let folder = cli.out.join(&template.name);
            for view in build::VIEWS {
                let path = folder.join(view);
                std::fs::create_dir_all(&path).map_err(|error| Error::io(&path, error))?;
            }
            lifta::write::lef::write_site(&template, &folder.join("lef").join(format!("{}.site.lef", template.library)))?;
            for outcome in &outcomes {
                build::write_views(outcome, &template, &cli.out)?;
                match &outcome.status {
                    Status::NotRouted => println!("{}: {}, open nets {}", outcome.name, outcome.status.words(), outcome.open.join(", ")),
                    Status::PinBlocked => println!("{}: {}, {}", outcome.name, outcome.status.words(), build::blocked_pins(outcome)),
                    status => println!("{}: {}", outcome.name, status.words()),
                }
            }
            write_text(&folder.join("failed"), &build::failed_text(&outcomes))?;
        }
        Command::Rules { template, .. } => {
            let (_, rules) = load(cli, template)?;
            print!("{}", rules.print());
        }
        Command::Report { template, cells, extracted, pending, .. } => {
            let (template, rules) = load(cli, template)?;
            let model = lifta::cap::Model::read(&lifta::rules::tech_path()?)?;
            let listed = match pending {
                Some(path) => lifta::carry::read_pending(path)?,
                None => BTreeSet::new(),
            };
            let mut report = Report {
                cli,
                template: &template,
                rules: &rules,
                model: &model,
                extracted: extracted.clone().unwrap_or_else(|| cli.out.join("extracted")),
                pending: pending.as_deref(),
                listed,
                cells: BTreeMap::new(),
                failures: Vec::new(),
            };
            let mut names = Vec::new();
            for (stick, outcome) in outcomes(cli, &template, &rules, cells)? {
                names.push(stick.name.clone());
                report.cells.insert(stick.name.clone(), (stick, outcome));
            }
            for name in &names {
                let (stick, outcome) = &report.cells[name];
                let open = if outcome.open.is_empty() { String::new() } else { format!("  open: {}", outcome.open.join(", ")) };
                println!("{:<28} {:<16} passes {}{}", outcome.name, outcome.status.words(), outcome.passes, open);
                let (lines, failures) = access::report(&outcome.name, &outcome.access);
                for line in lines {
                    println!("{line}");
                }
                report.failures.extend(failures);
                if let Some(carry) = &stick.carry {
                    let (stick, carry) = (stick.clone(), carry.clone());
                    report.carry(&stick, &carry)?;
                }
            }
            return Ok(report.failures);
        }
        Command::Char { template, corner, cells, jobs, limits, extracted, .. } => {
            return characterise(cli, template, corner, cells, *jobs, limits.as_deref(), extracted.as_deref());
        }
        Command::Verilog { template, cells, liberty, corner, limits, to, .. } => {
            let template = load_template(cli, template)?;
            let paths = build::stick_paths(&cli.cell_folder, &template, cells)?;
            let sticks: Vec<Stick> = paths.iter().map(|path| Stick::load(path)).collect::<Result<_>>()?;

            // the Liberty, read only where a cell has logic pins
            let logic = sticks.iter().any(|stick| !stick.inputs.is_empty() || !stick.outputs.is_empty());
            let library = if logic {
                let path = match liberty {
                    Some(path) => path.clone(),
                    None => {
                        let limits = limits.clone().unwrap_or_else(|| PathBuf::from("signoff").join(format!("{}.limits.toml", template.name)));
                        let corner = lifta::limits::pick(&limits, corner.as_deref())?.name;
                        cli.out.join(&template.name).join("lib").join(&corner).join(format!("{}__{corner}.lib", template.library))
                    }
                };
                Some(Library::load(&path)?)
            } else {
                None
            };

            // every model is made before any is written
            let mut models = Vec::new();
            for stick in &sticks {
                let name = template.cell_name(&stick.name);
                let text = match &library {
                    Some(library) if !stick.inputs.is_empty() || !stick.outputs.is_empty() => {
                        let paths = lifta::write::verilog::paths(stick, library, &library.cell(&name)?)?;
                        lifta::write::verilog::verilog(stick, &template, Some((&library.path, &paths)))?
                    }
                    _ => lifta::write::verilog::verilog(stick, &template, None)?,
                };
                models.push((name, text));
            }
            let folder = to.clone().unwrap_or_else(|| cli.out.join(&template.name).join("verilog"));
            std::fs::create_dir_all(&folder).map_err(|error| Error::io(&folder, error))?;
            for (name, text) in &models {
                let path = folder.join(format!("{name}.v"));
                lifta::write::verilog::write(text, &path)?;
                println!("{name}: {}", path.display());
            }
        }
    }
    Ok(Vec::new())
}

fn characterise(cli: &Cli, name: &str, corner: &str, cells: &[String], jobs: usize, limits: Option<&Path>, extracted: Option<&Path>) -> Result<Vec<String>> {
    use lifta::write::liberty::{self as writer, Entry};

    let template = load_template(cli, name)?;
    let settings = lifta::char::Settings::read(&template.path)?;
    let limits = limits.map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from("signoff").join(format!("{}.limits.toml", template.name)));
    let corner = lifta::char::corner(&limits, corner)?;
    let root = std::env::var("PDK_ROOT").map_err(|_| Error::Other("PDK_ROOT is not set, and lifta char takes the kit's models from there".into()))?;
    let library = PathBuf::from(root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let models = lifta::char::spice::section(&library, &corner.process)?;
    let extracted = extracted.map(Path::to_path_buf).unwrap_or_else(|| cli.out.join("extracted"));
    let lef = cli.out.join(&template.name).join("lef");

    // every input is read before any run starts
    let paths = build::stick_paths(&cli.cell_folder, &template, cells)?;
    let sticks: Vec<Stick> = paths.iter().map(|path| Stick::load(path)).collect::<Result<_>>()?;
    let specs: Vec<lifta::char::CellSpec> = sticks.iter().map(|stick| lifta::char::cell_spec(stick, &template, &extracted, &lef)).collect::<Result<_>>()?;

    // the Liberty already there, whose cells the run keeps
    let path = cli.out.join(&template.name).join("lib").join(&corner.name).join(format!("{}.lib", writer::library_name(&template, &corner)));
    let earlier = writer::earlier(&path, &template, &corner, &settings)?;
    let whole = cells.is_empty();
    let library: Vec<String> = if whole || !cli.cell_folder.is_dir() {
        specs.iter().map(|spec| spec.name.clone()).collect()
    } else {
        build::stick_paths(&cli.cell_folder, &template, &[])?
            .iter()
            .filter_map(|path| path.file_stem())
            .map(|stem| template.cell_name(&stem.to_string_lossy()))
            .collect()
    };

    let folder = cli.out.join("char").join(&corner.name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|error| Error::io(&folder, error))?;
    }
    std::fs::create_dir_all(&folder).map_err(|error| Error::io(&folder, error))?;
    let context = lifta::char::Context { corner: &corner, settings: &settings, models: &models, folder: &folder };
    let (results, failed) = lifta::char::characterise(&context, &specs, jobs);
    write_text(&folder.join("account.txt"), &lifta::char::account(&results))?;

    let earlier = earlier.unwrap_or_default();
    let mut failures = Vec::new();
    for (cell, message) in failed {
        let note = if earlier.iter().any(|kept| kept.name == cell) { format!("its entry in {} is kept", path.display()) } else { "no earlier entry to keep".to_string() };
        failures.push(format!("{cell}: not characterised ({note}): {message}"));
    }
    if results.is_empty() {
        let state = if path.exists() { "left as it was" } else { "not written" };
        failures.push(format!("{}: {state}, since no cell was characterised", path.display()));
        return Ok(failures);
    }

    let mut command = format!("lifta char {} {}", template.name, corner.name);
    if !whole {
        command = format!("{command} {}", cells.join(" "));
    }
    let entries = writer::entries(&library, &results, &earlier, whole);
    let text = writer::liberty(&template, &corner, &settings, &entries, &command, &extracted);
    write_text(&path, &text)?;
    for entry in &entries {
        match entry {
            Entry::Fresh(result) if result.spec.probed() => println!("{}: characterised at {}", result.spec.name, corner.name),
            Entry::Fresh(result) => println!("{}: no logic pins, written with its area and supplies", result.spec.name),
            Entry::Kept(kept) => println!("{}: kept from the earlier file", kept.name),
        }
    }
    for kept in earlier.iter().filter(|kept| !entries.iter().any(|entry| entry.name() == kept.name)) {
        println!("{}: no cell source in {}, left out", kept.name, cli.cell_folder.display());
    }
    println!("wrote {}", path.display());
    Ok(failures)
}

struct Report<'a> {
    cli: &'a Cli,
    template: &'a Template,
    rules: &'a RuleTable,
    model: &'a lifta::cap::Model,
    extracted: PathBuf,
    pending: Option<&'a Path>,
    listed: BTreeSet<String>,
    /// Every cell built so far, by short name: those asked for, and next cells fetched for them.
    cells: BTreeMap<String, (Stick, Outcome)>,
    failures: Vec<String>,
}

impl Report<'_> {
    /// The speed rule and the carry wiring of one adder, printed under its line.
    fn carry(&mut self, stick: &Stick, carry: &Carry) -> Result<()> {
        let name = self.template.cell_name(&stick.name);

        // speed rule
        let sized = lifta::size::size(stick, self.template, self.rules)?;
        let verdict = lifta::speed::judge(&sized.devices, &carry.input, &carry.node);
        let word = if verdict.passes() { "pass" } else { "fail" };
        println!("    {:<22}{word}: {verdict}", "speed rule");
        if !verdict.passes() {
            self.failures.push(format!("{name}: fails the speed rule: {verdict}"));
        }

        // wiring of the own cell
        println!("    {:<22}{:>10}{:>10}", "carry wiring", "lifta", "magic");
        let mut missing = Vec::new();
        let own = self.nets(stick)?;
        let mut terms = vec![own.term(&carry.input, carry.input.clone(), false, &mut missing)];
        terms.push(own.term(&carry.node, carry.node.clone(), true, &mut missing));
        if carry.output != carry.node {
            terms.push(own.term(&carry.output, carry.output.clone(), true, &mut missing));
        }

        // carry input of the next cell
        let next = self.next(stick, carry)?;
        match &next {
            Ok((next_stick, next_input)) => {
                let nets = self.nets(next_stick)?;
                terms.push(nets.term(next_input, format!("{next_input} of {}", next_stick.name), true, &mut missing));
            }
            Err(reason) => {
                self.failures.push(reason.clone());
                let label = format!("carry input of {}", carry.next);
                terms.push(Term { label, estimate: None, extracted: None, counted: true, levels: Vec::new() });
            }
        }
        for term in &terms {
            let note = if term.counted { "" } else { "  carry input, not counted" };
            println!("    {:<22}{}{}{}", term.label, femto(term.estimate), femto(term.extracted), note);
            if !term.levels.is_empty() {
                let parts: Vec<String> = term.levels.iter().map(|(level, value)| format!("{} {:.3}", level.name(), value / 1000.0)).collect();
                println!("      {}", parts.join(", "));
            }
        }

        // budget
        let (estimate, extracted) = lifta::carry::sums(&terms);
        let budget = self.template.carry.get(&stick.name).copied();
        if budget.is_none() {
            self.failures.push(format!("{name}: {} has no carry budget for {}", self.template.path.display(), stick.name));
        }
        missing.sort();
        missing.dedup();
        for reason in &missing {
            self.failures.push(format!("{name}: {reason}, so the carry budget cannot be checked"));
        }
        let key = lifta::carry::pending_key(&stick.name);
        let file = self.pending.map(|path| path.display().to_string()).unwrap_or_default();
        let verdict = match (extracted, budget) {
            (Some(sum), Some(budget)) if missing.is_empty() && next.is_ok() => {
                let sum = sum / 1000.0;
                match lifta::carry::judge(sum, budget, self.listed.contains(&key)) {
                    Budget::Met => format!("within the budget of {budget} fF"),
                    Budget::Open => format!("over the budget of {budget} fF, open in {file}"),
                    Budget::Missed => {
                        self.failures.push(format!("{name}: carry wiring {sum:.3} fF by Magic's extraction, over the budget of {budget} fF"));
                        format!("over the budget of {budget} fF")
                    }
                    Budget::Stale => {
                        self.failures.push(format!(
                            "{name}: carry wiring {sum:.3} fF is within the budget of {budget} fF, so the row {key} must be removed from {file}"
                        ));
                        format!("within the budget of {budget} fF, but listed in {file}")
                    }
                }
            }
            (_, None) => "no budget".to_string(),
            (_, Some(budget)) => format!("the budget of {budget} fF cannot be checked"),
        };
        println!("    {:<22}{}{}  {verdict}", "sum", femto(estimate), femto(extracted));
        Ok(())
    }

    /// The stick and carry input of the cell that `next` names, or the reason it has none.
    fn next(&mut self, stick: &Stick, carry: &Carry) -> Result<std::result::Result<(Stick, String), String>> {
        if !self.cells.contains_key(&carry.next) {
            let path = self.cli.cell_folder.join(format!("{}.stick", carry.next));
            if !path.exists() {
                return Ok(Err(format!(
                    "{}:{}: next = \"{}\" names no cell source ({} does not exist)",
                    stick.path.display(),
                    carry.next_line,
                    carry.next,
                    path.display()
                )));
            }
            let next = Stick::load(&path)?;
            if next.name != carry.next {
                let line = next.lines.get("name").copied().unwrap_or(1);
                return Err(Error::input(&path, line, None, format!("the cell is named {}, not {} as its file", next.name, carry.next)));
            }
            let critical = build::critical_costs(self.template, self.rules, &build::load_caps(self.template)?);
            let outcome = build::build_cell(&next, self.template, self.rules, &critical)?;
            self.cells.insert(carry.next.clone(), (next, outcome));
        }
        let (next, _) = &self.cells[&carry.next];
        match &next.carry {
            Some(next_carry) => Ok(Ok((next.clone(), next_carry.input.clone()))),
            None => Ok(Err(format!(
                "{}: {} has no [carry] table, so the carry input that {} drives is unknown",
                next.path.display(),
                next.name,
                stick.name
            ))),
        }
    }

    /// A built cell's nets by Lifta's estimate and by its extracted netlist.
    fn nets(&self, stick: &Stick) -> Result<Nets> {
        let outcome = &self.cells[&stick.name].1;
        let netlist = self.extracted.join(format!("{}.spice", outcome.name));
        let extracted = if netlist.exists() { Some(lifta::cap::read_netlist(&netlist)?) } else { None };
        Ok(Nets {
            cell: outcome.name.clone(),
            status: outcome.status.clone(),
            estimate: outcome.layout.as_ref().map(|layout| lifta::cap::estimate(layout, self.model)),
            levels: outcome.layout.as_ref().map(|layout| lifta::cap::estimate_by_level(layout, self.model)),
            netlist,
            extracted,
        })
    }
}

struct Nets {
    cell: String,
    status: Status,
    estimate: Option<BTreeMap<String, f64>>,
    levels: Option<BTreeMap<String, BTreeMap<lifta::cap::Level, f64>>>,
    netlist: PathBuf,
    extracted: Option<BTreeMap<String, f64>>,
}

impl Nets {
    /// One net's values. What a counted net lacks is added to `missing`; a cell that failed a design
    /// step counts as missing too, because its extracted netlist would be left from an earlier build.
    fn term(&self, net: &str, label: String, counted: bool, missing: &mut Vec<String>) -> Term {
        let value = |values: &Option<BTreeMap<String, f64>>| values.as_ref().and_then(|values| values.get(net).copied());
        let levels = self.levels.as_ref().and_then(|levels| levels.get(net)).map(|split| split.iter().map(|(level, value)| (*level, *value)).collect()).unwrap_or_default();
        let term = Term { label, estimate: value(&self.estimate), extracted: value(&self.extracted), counted, levels };
        if counted {
            if self.estimate.is_none() {
                let state = if self.status == Status::PinBlocked { "has a blocked pin" } else { "is not routed" };
                missing.push(format!("{} {state}", self.cell));
            }
            match &self.extracted {
                None => missing.push(format!("{} is missing", self.netlist.display())),
                Some(_) if term.extracted.is_none() => missing.push(format!("{net} is not in {}", self.netlist.display())),
                Some(_) => {}
            }
        }
        term
    }
}

// a column of ten with a space in front, so that a figure too wide for it cannot run into the next
fn femto(value: Option<f64>) -> String {
    let text = match value {
        Some(value) => format!("{:.3} fF", value / 1000.0),
        None => "-".to_string(),
    };
    format!(" {text:>9}")
}

fn main() -> ExitCode {
    match Cli::new(Arguments::parse()).and_then(|cli| run(&cli)) {
        Ok(failures) if failures.is_empty() => ExitCode::SUCCESS,
        Ok(failures) => {
            for reason in failures {
                eprintln!("lifta: {reason}");
            }
            ExitCode::FAILURE
        }
        Err(error) => {
            eprintln!("lifta: {error}");
            ExitCode::FAILURE
        }
    }
}
