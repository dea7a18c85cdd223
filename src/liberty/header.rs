//! Kit Liberty header reader

use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context as _, Result};
use nom::{
    bytes::complete::{is_not, take_while1},
    character::complete::{char, multispace0},
    combinator::{map, opt},
    multi::separated_list0,
    sequence::{delimited, tuple},
    IResult,
};

/// A Liberty unit such as "1ns" or (1, "pf"), with the SI value of one unit
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub value: f64,
    pub symbol: String,
    /// SI value of one unit, e.g. 1e-9 for "1ns"
    pub si: f64,
}

/// Measurement thresholds in percent of the swing
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub voltage: f64,
    pub process: f64,
    pub temperature: f64,
    pub tree_type: String,
}

/// One lu_table_template group as the kit declares it
#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub name: String,
    pub variables: Vec<String>,
    pub indices: Vec<Vec<f64>>,
}

/// normalized_driver_waveform group, times and slews in the header's time unit
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub template: String,
    pub name: Option<String>,
    /// index_1, input net transition
    pub slews: Vec<f64>,
    /// index_2, normalized voltage
    pub voltages: Vec<f64>,
    /// times[i][j] at which the input reaches voltages[j] for slews[i]
    pub times: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub path: PathBuf,
    pub library: String,
    pub delay_model: String,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub leakage_power_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub capacitive_load_unit: Unit,
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: Vec<OperatingConditions>,
    /// (name, volts) in the order of the file
    pub voltage_maps: Vec<(String, f64)>,
    /// in the header's time unit
    pub default_max_transition: f64,
    pub driver_model: Option<String>,
    /// every default_* simple attribute, value as written
    pub defaults: Vec<(String, String)>,
    pub templates: Vec<Template>,
    pub driver_waveform: DriverWaveform,
}

impl Header {
    /// Seconds per time unit
    pub fn time_scale(&self) -> f64 {
        self.time_unit.si
    }

    /// Farads per capacitive load unit
    pub fn cap_scale(&self) -> f64 {
        self.capacitive_load_unit.si
    }

    /// The operating conditions named by default_operating_conditions
    pub fn operating(&self) -> &OperatingConditions {
        self.operating_conditions
            .iter()
            .find(|conditions| conditions.name == self.default_operating_conditions)
            .expect("read_header checks that the default operating conditions exist")
    }

    /// Driver waveform at an input transition, as (seconds from the waveform's origin,
    /// normalized voltage) points. Slews between the table's are interpolated linearly,
    /// and slews outside it are extrapolated from the end interval.
    pub fn ramp(&self, slew_s: f64) -> Vec<(f64, f64)> {
        assert!(
            slew_s.is_finite() && slew_s > 0.0,
            "driver waveform slew must be positive and finite, got {slew_s}"
        );
        let waveform = &self.driver_waveform;
        let slew = slew_s / self.time_scale();

        // Find the interval, clamped to the end ones
        let slews = &waveform.slews;
        let lower = slews
            .iter()
            .rposition(|&s| s <= slew)
            .unwrap_or(0)
            .min(slews.len() - 2);
        let fraction = (slew - slews[lower]) / (slews[lower + 1] - slews[lower]);

        // Interpolate each voltage point
        let below = &waveform.times[lower];
        let above = &waveform.times[lower + 1];
        waveform
            .voltages
            .iter()
            .enumerate()
            .map(|(j, &voltage)| {
                let time = below[j] + fraction * (above[j] - below[j]);
                (time * self.time_scale(), voltage)
            })
            .collect()
    }
}

/// Read the kit's Liberty header, stopping at the first cell group
pub fn read_header(path: &Path) -> Result<Header> {
    let text = read_prefix(path)?;
    let lines = LineIndex::new(&text.text);
    let library = parse_library(&text, &lines).map_err(|error| error.located(path))?;
    extract(path, &library).map_err(|error| error.located(path))
}

struct Prefix {
    text: String,
    reached_cell: bool,
}

fn read_prefix(path: &Path) -> Result<Prefix> {
    read_text(path, true)
}

/// The text of a Liberty file with comments blanked and continuations joined, up to its first cell group
/// where `stop_at_cell` is set
fn read_text(path: &Path, stop_at_cell: bool) -> Result<Prefix> {
    let file = File::open(path).with_context(|| format!("{}: cannot open", path.display()))?;
    let mut reader = BufReader::new(file);
    let mut text = String::new();
    let mut buffer = Vec::new();
    let mut comment_start: Option<usize> = None;
    let mut line_number = 0;

    loop {
        buffer.clear();
        let count = reader
            .read_until(b'\n', &mut buffer)
            .with_context(|| format!("{}:{}: read failed", path.display(), line_number + 1))?;
        if count == 0 {
            break;
        }
        line_number += 1;
        let raw = String::from_utf8_lossy(&buffer);
        let raw = raw.trim_end_matches(['\n', '\r']);

        // Blank out comments, keeping the line count
        let mut line = String::with_capacity(raw.len());
        let mut in_string = false;
        let mut chars = raw.chars().peekable();
        while let Some(c) = chars.next() {
            if comment_start.is_some() {
                if c == '*' && chars.peek() == Some(&'/') {
                    chars.next();
                    comment_start = None;
                    line.push_str("  ");
                } else {
                    line.push(' ');
                }
            } else if c == '"' {
                in_string = !in_string;
                line.push(c);
            } else if !in_string && c == '/' && chars.peek() == Some(&'*') {
                chars.next();
                comment_start = Some(line_number);
                line.push_str("  ");
            } else {
                line.push(c);
            }
        }

        // Turn a line continuation into a blank
        let kept = line.trim_end().len();
        if line[..kept].ends_with('\\') {
            line.replace_range(kept - 1..kept, " ");
        }

        // Stop at the first cell group
        let trimmed = line.trim_start();
        if let Some(rest) = trimmed.strip_prefix("cell").filter(|_| stop_at_cell) {
            if rest.trim_start().starts_with('(') {
                return Ok(Prefix {
                    text,
                    reached_cell: true,
                });
            }
        }

        text.push_str(&line);
        text.push('\n');
    }

    if let Some(start) = comment_start {
        bail!("{}:{}: comment is not closed", path.display(), start);
    }
    Ok(Prefix {
        text,
        reached_cell: false,
    })
}

struct LineIndex<'a> {
    text: &'a str,
}

impl<'a> LineIndex<'a> {
    fn new(text: &'a str) -> Self {
        LineIndex { text }
    }

    /// Line number of the position where `rest` starts
    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.text[..offset].matches('\n').count() + 1
    }
}

#[derive(Clone, Debug)]
struct Value {
    text: String,
}

#[derive(Clone, Debug)]
enum Kind {
    Simple(Value),
    Complex(Vec<Value>),
    Group(Vec<Value>, Vec<Statement>),
}

#[derive(Clone, Debug)]
struct Statement {
    name: String,
    line: usize,
    kind: Kind,
}

#[derive(Debug)]
struct LocatedError {
    line: usize,
    message: String,
}

impl LocatedError {
    fn new(line: usize, message: impl Into<String>) -> Self {
        LocatedError {
            line,
            message: message.into(),
        }
    }

    fn located(self, path: &Path) -> anyhow::Error {
        anyhow!("{}:{}: {}", path.display(), self.line, self.message)
    }
}

type Parsed<T> = std::result::Result<T, LocatedError>;

#[derive(PartialEq)]
enum Ending {
    Closed,
    EndOfText,
    CellGroup,
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    delimited(
        char('"'),
        map(opt(is_not("\"")), Option::unwrap_or_default),
        char('"'),
    )(input)
}

fn bare(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && !";,(){}\":".contains(c))(input)
}

fn value(input: &str) -> IResult<&str, Value> {
    let (rest, text) = match quoted(input) {
        Ok(found) => found,
        Err(_) => bare(input)?,
    };
    Ok((
        rest,
        Value {
            text: text.to_string(),
        },
    ))
}

fn simple_tail(input: &str) -> IResult<&str, Value> {
    let (rest, (_, _, found, _, _)) =
        tuple((char(':'), multispace0, value, multispace0, char(';')))(input)?;
    Ok((rest, found))
}

fn arguments(input: &str) -> IResult<&str, Vec<Value>> {
    delimited(
        tuple((char('('), multispace0)),
        separated_list0(tuple((multispace0, char(','), multispace0)), value),
        tuple((multispace0, char(')'))),
    )(input)
}

fn parse_library(prefix: &Prefix, lines: &LineIndex) -> Parsed<Statement> {
    parse_library_body(prefix, lines, true)
}

fn parse_library_body(prefix: &Prefix, lines: &LineIndex, stop_at_cell: bool) -> Parsed<Statement> {
    let rest = prefix.text.trim_start();
    let line = lines.line(rest);
    let no_library = || LocatedError::new(line, "no library group");

    // Open the library group
    let (rest, name) = identifier(rest).map_err(|_| no_library())?;
    if name != "library" {
        return Err(no_library());
    }
    let rest = rest.trim_start();
    let (rest, arguments) = arguments(rest).map_err(|_| no_library())?;
    let rest = rest.trim_start();
    let rest = rest.strip_prefix('{').ok_or_else(no_library)?;

    // Read its body up to the first cell group
    let (statements, after, ending) = parse_body(rest, lines, stop_at_cell)?;
    if ending == Ending::EndOfText && !prefix.reached_cell {
        return Err(LocatedError::new(line, "library group is not closed"));
    }
    if !stop_at_cell && !after.trim().is_empty() {
        return Err(LocatedError::new(lines.line(after.trim_start()), "text after the library group"));
    }
    Ok(Statement {
        name: name.to_string(),
        line,
        kind: Kind::Group(arguments, statements),
    })
}

fn parse_body<'a>(
    mut input: &'a str,
    lines: &LineIndex,
    library_level: bool,
) -> Parsed<(Vec<Statement>, &'a str, Ending)> {
    let mut statements = Vec::new();
    loop {
        let rest = input.trim_start();
        if rest.is_empty() {
            return Ok((statements, rest, Ending::EndOfText));
        }
        if let Some(after) = rest.strip_prefix('}') {
            return Ok((statements, after, Ending::Closed));
        }
        let line = lines.line(rest);

        // Tell a simple attribute, a complex attribute and a group apart
        let (rest, name) = identifier(rest).map_err(|_| {
            let found: String = rest.chars().take(20).collect();
            LocatedError::new(
                line,
                format!("expected an attribute or group name at `{found}`"),
            )
        })?;
        let rest = rest.trim_start();

        if rest.starts_with(':') {
            let (rest, found) = simple_tail(rest).map_err(|_| {
                LocatedError::new(
                    line,
                    format!("attribute `{name}` is not of the form `name : value ;`"),
                )
            })?;
            statements.push(Statement {
                name: name.to_string(),
                line,
                kind: Kind::Simple(found),
            });
            input = rest;
        } else if rest.starts_with('(') {
            let (rest, found) = arguments(rest).map_err(|_| {
                LocatedError::new(line, format!("arguments of `{name}` do not parse"))
            })?;
            let rest = rest.trim_start();
            if let Some(body) = rest.strip_prefix('{') {
                if library_level && name == "cell" {
                    return Ok((statements, rest, Ending::CellGroup));
                }
                let (inner, after, ending) = parse_body(body, lines, false)?;
                if ending != Ending::Closed {
                    return Err(LocatedError::new(
                        line,
                        format!("group `{name}` is not closed"),
                    ));
                }
                statements.push(Statement {
                    name: name.to_string(),
                    line,
                    kind: Kind::Group(found, inner),
                });
                input = after;
            } else {
                statements.push(Statement {
                    name: name.to_string(),
                    line,
                    kind: Kind::Complex(found),
                });
                input = rest.strip_prefix(';').unwrap_or(rest);
            }
        } else {
            return Err(LocatedError::new(
                line,
                format!("expected `:` or `(` after `{name}`"),
            ));
        }
    }
}

struct Scope<'a> {
    kind: &'a str,
    line: usize,
    statements: &'a [Statement],
}

impl<'a> Scope<'a> {
    fn of(statement: &'a Statement) -> Self {
        let statements = match &statement.kind {
            Kind::Group(_, statements) => statements.as_slice(),
            _ => &[],
        };
        Scope {
            kind: &statement.name,
            line: statement.line,
            statements,
        }
    }

    fn find_simple(&self, key: &str) -> Parsed<Option<(&'a Value, usize)>> {
        let mut found = None;
        for statement in self.statements.iter().filter(|s| s.name == key) {
            let Kind::Simple(value) = &statement.kind else {
                return Err(LocatedError::new(
                    statement.line,
                    format!("`{key}` must be a simple attribute"),
                ));
            };
            if found.is_some() {
                return Err(LocatedError::new(
                    statement.line,
                    format!("`{key}` is repeated"),
                ));
            }
            found = Some((value, statement.line));
        }
        Ok(found)
    }

    fn simple(&self, key: &str) -> Parsed<(&'a Value, usize)> {
        self.find_simple(key)?.ok_or_else(|| {
            LocatedError::new(self.line, format!("{} group has no `{key}`", self.kind))
        })
    }

    fn text(&self, key: &str) -> Parsed<String> {
        Ok(self.simple(key)?.0.text.clone())
    }

    fn number(&self, key: &str) -> Parsed<f64> {
        let (value, line) = self.simple(key)?;
        number(&value.text, line, key)
    }

    fn percent(&self, key: &str) -> Parsed<f64> {
        let (value, line) = self.simple(key)?;
        let percent = number(&value.text, line, key)?;
        if !(0.0..=100.0).contains(&percent) {
            return Err(LocatedError::new(
                line,
                format!("`{key}` {percent} is not a percentage"),
            ));
        }
        Ok(percent)
    }

    fn complex(&self, key: &str) -> Parsed<Option<(&'a [Value], usize)>> {
        let mut found = None;
        for statement in self.statements.iter().filter(|s| s.name == key) {
            let Kind::Complex(values) = &statement.kind else {
                return Err(LocatedError::new(
                    statement.line,
                    format!("`{key}` must be a complex attribute"),
                ));
            };
            if found.is_some() {
                return Err(LocatedError::new(
                    statement.line,
                    format!("`{key}` is repeated"),
                ));
            }
            found = Some((values.as_slice(), statement.line));
        }
        Ok(found)
    }

    fn groups(&self, key: &'a str) -> impl Iterator<Item = &'a Statement> + 'a {
        self.statements
            .iter()
            .filter(move |s| s.name == key && matches!(s.kind, Kind::Group(..)))
    }
}

fn number(text: &str, line: usize, key: &str) -> Parsed<f64> {
    text.trim()
        .parse::<f64>()
        .ok()
        .filter(|x| x.is_finite())
        .ok_or_else(|| LocatedError::new(line, format!("`{key}` value `{text}` is not a number")))
}

fn number_list(text: &str, line: usize, key: &str) -> Parsed<Vec<f64>> {
    let numbers = text
        .split(|c: char| c == ',' || c.is_whitespace())
        .filter(|item| !item.is_empty())
        .map(|item| number(item, line, key))
        .collect::<Parsed<Vec<f64>>>()?;
    if numbers.is_empty() {
        return Err(LocatedError::new(line, format!("`{key}` has no values")));
    }
    Ok(numbers)
}

fn group_name(statement: &Statement) -> Parsed<String> {
    match &statement.kind {
        Kind::Group(arguments, _) if arguments.len() == 1 => Ok(arguments[0].text.clone()),
        _ => Err(LocatedError::new(
            statement.line,
            format!("`{}` group needs one name", statement.name),
        )),
    }
}

/// SI value of a unit symbol such as "ns", "mA", "kohm" or "pf", for the given base
fn si_value(symbol: &str, base: &str) -> Option<f64> {
    let lower = symbol.to_ascii_lowercase();
    let prefix = lower.strip_suffix(base)?;
    match prefix {
        "" => Some(1.0),
        "f" => Some(1e-15),
        "p" => Some(1e-12),
        "n" => Some(1e-9),
        "u" => Some(1e-6),
        "m" => Some(1e-3),
        "k" => Some(1e3),
        _ => None,
    }
}

fn unit_from_parts(value: f64, symbol: &str, base: &str, line: usize, key: &str) -> Parsed<Unit> {
    let scale = si_value(symbol, base)
        .filter(|_| value > 0.0)
        .ok_or_else(|| {
            LocatedError::new(line, format!("`{key}` unit `{value}{symbol}` is not known"))
        })?;
    Ok(Unit {
        value,
        symbol: symbol.to_string(),
        si: value * scale,
    })
}

fn unit(scope: &Scope, key: &str, base: &str) -> Parsed<Unit> {
    let (found, line) = scope.simple(key)?;
    let text = found.text.trim();
    let split = text
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(text.len());
    let value = number(&text[..split], line, key)?;
    unit_from_parts(value, text[split..].trim(), base, line, key)
}

fn extract(path: &Path, library: &Statement) -> Parsed<Header> {
    let scope = Scope::of(library);
    let Kind::Group(arguments, _) = &library.kind else {
        unreachable!("parse_library returns a group");
    };
    let name = match arguments.as_slice() {
        [name] => name.text.clone(),
        _ => {
            return Err(LocatedError::new(
                library.line,
                "library group needs one name",
            ))
        }
    };

    // Read units
    let capacitive_load_unit = match scope.complex("capacitive_load_unit")? {
        Some(([value, symbol], line)) => {
            let value = number(&value.text, line, "capacitive_load_unit")?;
            unit_from_parts(value, &symbol.text, "f", line, "capacitive_load_unit")?
        }
        Some((_, line)) => {
            return Err(LocatedError::new(
                line,
                "capacitive_load_unit needs a value and a unit",
            ))
        }
        None => {
            return Err(LocatedError::new(
                library.line,
                "library group has no `capacitive_load_unit`",
            ))
        }
    };

    // Read thresholds and derate
    let thresholds = Thresholds {
        slew_lower_rise: scope.percent("slew_lower_threshold_pct_rise")?,
        slew_lower_fall: scope.percent("slew_lower_threshold_pct_fall")?,
        slew_upper_rise: scope.percent("slew_upper_threshold_pct_rise")?,
        slew_upper_fall: scope.percent("slew_upper_threshold_pct_fall")?,
        input_rise: scope.percent("input_threshold_pct_rise")?,
        input_fall: scope.percent("input_threshold_pct_fall")?,
        output_rise: scope.percent("output_threshold_pct_rise")?,
        output_fall: scope.percent("output_threshold_pct_fall")?,
    };
    if thresholds.slew_lower_rise >= thresholds.slew_upper_rise
        || thresholds.slew_lower_fall >= thresholds.slew_upper_fall
    {
        return Err(LocatedError::new(
            library.line,
            "slew lower threshold is not below the upper one",
        ));
    }
    let slew_derate_from_library = scope.number("slew_derate_from_library")?;
    if slew_derate_from_library <= 0.0 {
        let line = scope.simple("slew_derate_from_library")?.1;
        return Err(LocatedError::new(
            line,
            "slew_derate_from_library must be positive",
        ));
    }

    // Read operating conditions
    let mut operating_conditions = Vec::new();
    for group in scope.groups("operating_conditions") {
        let conditions = Scope::of(group);
        operating_conditions.push(OperatingConditions {
            name: group_name(group)?,
            voltage: conditions.number("voltage")?,
            process: conditions.number("process")?,
            temperature: conditions.number("temperature")?,
            tree_type: conditions.text("tree_type")?,
        });
    }
    let default_operating_conditions = scope.text("default_operating_conditions")?;
    if !operating_conditions
        .iter()
        .any(|c| c.name == default_operating_conditions)
    {
        let line = scope.simple("default_operating_conditions")?.1;
        return Err(LocatedError::new(
            line,
            format!("no operating_conditions group named `{default_operating_conditions}`"),
        ));
    }

    // Read voltage maps
    let mut voltage_maps = Vec::new();
    for statement in scope.statements.iter().filter(|s| s.name == "voltage_map") {
        match &statement.kind {
            Kind::Complex(values) if values.len() == 2 => voltage_maps.push((
                values[0].text.clone(),
                number(&values[1].text, statement.line, "voltage_map")?,
            )),
            _ => {
                return Err(LocatedError::new(
                    statement.line,
                    "voltage_map needs a name and a voltage",
                ))
            }
        }
    }
    if voltage_maps.is_empty() {
        return Err(LocatedError::new(
            library.line,
            "library group has no `voltage_map`",
        ));
    }

    // Read defaults
    let defaults = scope
        .statements
        .iter()
        .filter(|s| s.name.starts_with("default_"))
        .filter_map(|s| match &s.kind {
            Kind::Simple(value) => Some((s.name.clone(), value.text.clone())),
            _ => None,
        })
        .collect();
    let default_max_transition = scope.number("default_max_transition")?;
    let driver_model = scope
        .find_simple("driver_model")?
        .map(|(value, _)| value.text.clone());

    // Read table templates
    let mut templates = Vec::new();
    for group in scope.groups("lu_table_template") {
        let template = Scope::of(group);
        let mut variables = Vec::new();
        let mut indices = Vec::new();
        for axis in 1..=3 {
            let Some((variable, _)) = template.find_simple(&format!("variable_{axis}"))? else {
                break;
            };
            variables.push(variable.text.clone());
            let key = format!("index_{axis}");
            if let Some((values, line)) = template.complex(&key)? {
                let [list] = values else {
                    return Err(LocatedError::new(
                        line,
                        format!("`{key}` needs one quoted list"),
                    ));
                };
                indices.push(number_list(&list.text, line, &key)?);
            }
        }
        templates.push(Template {
            name: group_name(group)?,
            variables,
            indices,
        });
    }

    let driver_waveform = driver_waveform(&scope, library.line)?;

    Ok(Header {
        path: path.to_path_buf(),
        library: name,
        delay_model: scope.text("delay_model")?,
        time_unit: unit(&scope, "time_unit", "s")?,
        voltage_unit: unit(&scope, "voltage_unit", "v")?,
        current_unit: unit(&scope, "current_unit", "a")?,
        leakage_power_unit: unit(&scope, "leakage_power_unit", "w")?,
        pulling_resistance_unit: unit(&scope, "pulling_resistance_unit", "ohm")?,
        capacitive_load_unit,
        thresholds,
        slew_derate_from_library,
        nom_process: scope.number("nom_process")?,
        nom_temperature: scope.number("nom_temperature")?,
        nom_voltage: scope.number("nom_voltage")?,
        default_operating_conditions,
        operating_conditions,
        voltage_maps,
        default_max_transition,
        driver_model,
        defaults,
        templates,
        driver_waveform,
    })
}

fn driver_waveform(scope: &Scope, library_line: usize) -> Parsed<DriverWaveform> {
    let mut groups = scope.groups("normalized_driver_waveform");
    let group = groups.next().ok_or_else(|| {
        LocatedError::new(
            library_line,
            "library group has no `normalized_driver_waveform`",
        )
    })?;
    if let Some(second) = groups.next() {
        return Err(LocatedError::new(
            second.line,
            "only one normalized_driver_waveform is read",
        ));
    }
    let waveform = Scope::of(group);

    // Read an axis or the value rows
    let lists = |key: &str| -> Parsed<(Vec<Vec<f64>>, usize)> {
        let (values, line) = waveform.complex(key)?.ok_or_else(|| {
            LocatedError::new(
                group.line,
                format!("normalized_driver_waveform has no `{key}`"),
            )
        })?;
        let rows = values
            .iter()
            .map(|value| number_list(&value.text, line, key))
            .collect::<Parsed<Vec<_>>>()?;
        Ok((rows, line))
    };
    let (slews, slew_line) = lists("index_1")?;
    let (voltages, voltage_line) = lists("index_2")?;
    let (times, values_line) = lists("values")?;
    let [slews] = <[Vec<f64>; 1]>::try_from(slews)
        .map_err(|_| LocatedError::new(slew_line, "index_1 needs one quoted list"))?;
    let [voltages] = <[Vec<f64>; 1]>::try_from(voltages)
        .map_err(|_| LocatedError::new(voltage_line, "index_2 needs one quoted list"))?;

    // Check the table's shape
    let increasing = |axis: &[f64]| axis.windows(2).all(|pair| pair[0] < pair[1]);
    if slews.len() < 2 || !increasing(&slews) || slews[0] <= 0.0 {
        return Err(LocatedError::new(
            slew_line,
            "driver waveform needs at least two positive, increasing slews",
        ));
    }
    if voltages.len() < 2 || !increasing(&voltages) {
        return Err(LocatedError::new(
            voltage_line,
            "driver waveform needs at least two increasing voltages",
        ));
    }
    if times.len() != slews.len() || times.iter().any(|row| row.len() != voltages.len()) {
        return Err(LocatedError::new(
            values_line,
            format!(
                "driver waveform values are not {} rows of {}",
                slews.len(),
                voltages.len()
            ),
        ));
    }

    Ok(DriverWaveform {
        template: group_name(group)?,
        name: waveform
            .find_simple("driver_waveform_name")?
            .map(|(value, _)| value.text.clone()),
        slews,
        voltages,
        times,
    })
}

/// One constraint table of a written library, in seconds
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintLookup {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub rising: bool,
    /// related pin's transitions
    pub index_1: Vec<f64>,
    /// constrained pin's transitions; empty for a table of one axis
    pub index_2: Vec<f64>,
    /// [index_1][index_2], or [index_1][0] for one axis
    pub values: Vec<Vec<f64>>,
}

/// Any table of a timing group, in seconds and farads
#[derive(Clone, Debug, PartialEq)]
pub struct TableLookup {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    /// cell_rise, rise_transition, rise_constraint, ocv_sigma_cell_rise and the like
    pub kind: String,
    /// early or late on a sigma table
    pub sigma_type: Option<String>,
    pub index_1: Vec<f64>,
    /// load of a delay or slew table, constrained pin's transition of a constraint; empty for one axis
    pub index_2: Vec<f64>,
    /// [index_1][index_2], or [index_1][0] for one axis
    pub values: Vec<Vec<f64>>,
}

/// The table groups that the reader takes
pub const TABLE_KINDS: [&str; 12] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "ocv_sigma_cell_rise",
    "ocv_sigma_cell_fall",
    "ocv_sigma_rise_transition",
    "ocv_sigma_fall_transition",
    "ocv_sigma_rise_constraint",
    "ocv_sigma_fall_constraint",
];

/// Every rise_constraint and fall_constraint table of every cell of a whole Liberty file, scaled to seconds by
/// its own time_unit
pub fn read_constraint_tables(path: &Path) -> Result<Vec<ConstraintLookup>> {
    Ok(read_timing_tables(path)?
        .into_iter()
        .filter(|table| table.sigma_type.is_none() && (table.kind == "rise_constraint" || table.kind == "fall_constraint"))
        .map(|table| ConstraintLookup {
            cell: table.cell,
            pin: table.pin,
            related_pin: table.related_pin,
            timing_type: table.timing_type,
            when: table.when,
            rising: table.kind == "rise_constraint",
            index_1: table.index_1,
            index_2: table.index_2,
            values: table.values,
        })
        .collect())
}

/// Every table of TABLE_KINDS in every timing group of a whole Liberty file, scaled by its own time and
/// capacitive load units
pub fn read_timing_tables(path: &Path) -> Result<Vec<TableLookup>> {
    let text = read_text(path, false)?;
    let lines = LineIndex::new(&text.text);
    let library = parse_library_body(&text, &lines, false).map_err(|error| error.located(path))?;
    timing_tables(&library).map_err(|error| error.located(path))
}

fn timing_tables(library: &Statement) -> Parsed<Vec<TableLookup>> {
    let scope = Scope::of(library);
    let scale = unit(&scope, "time_unit", "s")?.si;
    // a library of constraint tables alone needs no load unit
    let load_scale = match scope.complex("capacitive_load_unit")? {
        Some(([value, symbol], line)) => {
            let value = number(&value.text, line, "capacitive_load_unit")?;
            Some(unit_from_parts(value, &symbol.text, "f", line, "capacitive_load_unit")?.si)
        }
        Some((_, line)) => return Err(LocatedError::new(line, "capacitive_load_unit needs a value and a unit")),
        None => None,
    };
    let mut out = Vec::new();
    for cell in scope.groups("cell") {
        let cell_name = group_name(cell)?;
        for pin in Scope::of(cell).groups("pin") {
            let pin_name = group_name(pin)?;
            for timing in Scope::of(pin).groups("timing") {
                let timing_scope = Scope::of(timing);
                let related_pin = timing_scope.text("related_pin")?;
                let timing_type = timing_scope.text("timing_type")?;
                let when = timing_scope.find_simple("when")?.map(|(value, _)| value.text.clone());
                for kind in TABLE_KINDS {
                    for table in timing_scope.groups(kind) {
                        let second_scale = match (kind.contains("constraint"), load_scale) {
                            (true, _) => scale,
                            (false, Some(load)) => load,
                            (false, None) => return Err(LocatedError::new(table.line, format!("`{kind}` of {cell_name} pin {pin_name} has a load axis, and the library group has no `capacitive_load_unit`"))),
                        };
                        let table_scope = Scope::of(table);
                        let list = |key: &str, factor: f64| -> Parsed<Vec<f64>> {
                            match table_scope.complex(key)? {
                                Some(([value], line)) => Ok(number_list(&value.text, line, key)?.into_iter().map(|x| x * factor).collect()),
                                Some((_, line)) => Err(LocatedError::new(line, format!("`{key}` needs one quoted list"))),
                                None => Ok(Vec::new()),
                            }
                        };
                        let index_1 = list("index_1", scale)?;
                        let index_2 = list("index_2", second_scale)?;
                        let sigma_type = table_scope.find_simple("sigma_type")?.map(|(value, _)| value.text.clone());
                        if kind.starts_with("ocv_sigma") != sigma_type.is_some() {
                            return Err(LocatedError::new(table.line, format!("`{kind}` of {cell_name} pin {pin_name} {} sigma_type", if sigma_type.is_some() { "must not have a" } else { "needs its" })));
                        }
                        let (rows, line) = table_scope
                            .complex("values")?
                            .ok_or_else(|| LocatedError::new(table.line, format!("`{kind}` of {cell_name} pin {pin_name} has no values")))?;
                        let values = rows
                            .iter()
                            .map(|row| Ok(number_list(&row.text, line, "values")?.into_iter().map(|x| x * scale).collect()))
                            .collect::<Parsed<Vec<Vec<f64>>>>()?;

                        // a table of one axis may be written as one row
                        let values = if index_2.is_empty() && values.len() == 1 && index_1.len() > 1 { values[0].iter().map(|&x| vec![x]).collect() } else { values };
                        let columns = index_2.len().max(1);
                        if index_1.is_empty() || values.len() != index_1.len() || values.iter().any(|row| row.len() != columns) {
                            return Err(LocatedError::new(line, format!("`{kind}` of {cell_name} pin {pin_name} does not fill its {} by {} index", index_1.len(), columns)));
                        }
                        out.push(TableLookup {
                            cell: cell_name.clone(),
                            pin: pin_name.clone(),
                            related_pin: related_pin.clone(),
                            timing_type: timing_type.clone(),
                            when: when.clone(),
                            kind: kind.to_string(),
                            sigma_type,
                            index_1,
                            index_2,
                            values,
                        });
                    }
                }
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn timing_tables_scale_loads_and_carry_sigma_type() {
        let folder = std::env::temp_dir().join(format!("taildelay-timing-tables-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("small.lib");
        let good = "library (nokit) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, \"pf\");\n  cell (\"c\") {\n    pin (\"Q\") {\n      timing () {\n        related_pin : \"D\";\n        timing_type : \"combinational\";\n        cell_rise (\"t\") {\n          index_1 (\"0.01, 0.5\");\n          index_2 (\"0.0005, 0.004, 0.03\");\n          values (\"0.1, 0.2, 0.3\", \\\n            \"0.4, 0.5, 0.6\");\n        }\n        ocv_sigma_cell_rise (\"t\") {\n          sigma_type : \"late\";\n          index_1 (\"0.01, 0.5\");\n          index_2 (\"0.0005, 0.004, 0.03\");\n          values (\"0.001, 0.002, 0.003\", \\\n            \"0.004, 0.005, 0.006\");\n        }\n      }\n    }\n  }\n}\n";
        println!("a delay table and its late sigma, in ns and pF");
        std::fs::write(&path, good).unwrap();
        let tables = read_timing_tables(&path).unwrap();
        assert_eq!(tables.len(), 2);
        assert_eq!((tables[0].kind.as_str(), tables[0].sigma_type.as_deref()), ("cell_rise", None));
        assert_eq!((tables[1].kind.as_str(), tables[1].sigma_type.as_deref()), ("ocv_sigma_cell_rise", Some("late")));
        assert!((tables[0].index_2[1] - 4e-15).abs() < 1e-27 && (tables[1].values[1][2] - 6e-12).abs() < 1e-24);
        assert!(read_constraint_tables(&path).unwrap().is_empty());
        println!("a sigma table without its type, a nominal one with a type, and loads without a unit fail");
        for bad in [good.replace("          sigma_type : \"late\";\n", ""), good.replacen("        cell_rise (\"t\") {\n", "        cell_rise (\"t\") {\n          sigma_type : \"early\";\n", 1), good.replace("  capacitive_load_unit (1, \"pf\");\n", "")] {
            std::fs::write(&path, &bad).unwrap();
            assert!(read_timing_tables(&path).is_err());
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    fn kit_path() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation");
        Path::new(&root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    fn case_path(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    /// Write an edited copy of the hand-written header to a scratch file
    fn variant(name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
        let text = std::fs::read_to_string(case_path("small_header.lib")).unwrap();
        let folder = std::env::temp_dir().join(format!("taildelay-header-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, edit(&text)).unwrap();
        path
    }

    fn replace_line(text: &str, start: &str, with: &str) -> String {
        let mut found = false;
        let lines: Vec<String> = text
            .lines()
            .map(|line| {
                if line.trim_start().starts_with(start) {
                    found = true;
                    with.to_string()
                } else {
                    line.to_string()
                }
            })
            .collect();
        assert!(found, "no line starts with {start}");
        lines.join("\n") + "\n"
    }

    fn line_of(path: &Path, start: &str) -> usize {
        let text = std::fs::read_to_string(path).unwrap();
        1 + text
            .lines()
            .position(|line| line.trim_start().starts_with(start))
            .unwrap()
    }

    fn error_of(path: &Path) -> String {
        let error = read_header(path).expect_err("header must be refused");
        let message = format!("{error:#}");
        eprintln!("  refused as expected: {message}");
        message
    }

    fn close(actual: f64, expected: f64, tolerance: f64) {
        assert!(
            (actual - expected).abs() <= tolerance,
            "{actual} differs from {expected} by more than {tolerance}"
        );
    }

    fn assert_points(actual: &[(f64, f64)], expected: &[(f64, f64)], tolerance: f64) {
        assert_eq!(actual.len(), expected.len());
        for (&(time, voltage), &(expected_time, expected_voltage)) in actual.iter().zip(expected) {
            close(time, expected_time, tolerance);
            close(voltage, expected_voltage, 1e-12);
        }
    }

    #[test]
    fn liberty_kit_header_attributes() {
        let path = kit_path();
        eprintln!("reading {}", path.display());
        let header = read_header(&path).unwrap();

        // Check names and units
        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!(header.time_scale(), 1e-9);
        assert_eq!(header.cap_scale(), 1e-12);
        assert_eq!(
            (header.time_unit.value, header.time_unit.symbol.as_str()),
            (1.0, "ns")
        );
        assert_eq!(header.voltage_unit.si, 1.0);
        assert_eq!(header.current_unit.si, 1e-3);
        assert_eq!(header.leakage_power_unit.si, 1e-9);
        assert_eq!(header.pulling_resistance_unit.si, 1e3);
        assert_eq!(header.capacitive_load_unit.symbol, "pf");

        // Check thresholds and derate
        let thresholds = &header.thresholds;
        for lower in [thresholds.slew_lower_rise, thresholds.slew_lower_fall] {
            assert_eq!(lower, 20.0);
        }
        for upper in [thresholds.slew_upper_rise, thresholds.slew_upper_fall] {
            assert_eq!(upper, 80.0);
        }
        for delay in [
            thresholds.input_rise,
            thresholds.input_fall,
            thresholds.output_rise,
            thresholds.output_fall,
        ] {
            assert_eq!(delay, 50.0);
        }
        assert_eq!(header.slew_derate_from_library, 1.0);

        // Check nominal and operating conditions
        assert_eq!(header.nom_voltage, 1.8);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.nom_process, 1.0);
        assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
        let operating = header.operating();
        assert_eq!((operating.voltage, operating.temperature), (1.8, 25.0));
        assert_eq!(operating.tree_type, "balanced_tree");

        // Check maps, defaults and the waveform
        let names: Vec<&str> = header
            .voltage_maps
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        eprintln!("  {} voltage maps: {}", names.len(), names.join(" "));
        assert_eq!(
            names,
            ["VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"]
        );
        assert!(header.voltage_maps.contains(&("VPWR".to_string(), 1.8)));
        assert!(header.voltage_maps.contains(&("VGND".to_string(), 0.0)));
        assert_eq!(header.default_max_transition, 1.5);
        assert_eq!(header.driver_model.as_deref(), Some("ramp"));
        assert!(header
            .defaults
            .iter()
            .any(|(name, _)| name == "default_fanout_load"));
        let waveform = &header.driver_waveform;
        assert_eq!(waveform.template, "driver_waveform_template");
        assert_eq!(waveform.name.as_deref(), Some("ramp"));
        assert_eq!(waveform.slews.len(), 8);
        assert_eq!((waveform.slews[0], waveform.slews[7]), (0.01, 1.5));
        assert_eq!(waveform.voltages, [0.0, 0.5, 1.0]);
        let template = header
            .templates
            .iter()
            .find(|t| t.name == waveform.template)
            .unwrap();
        assert_eq!(
            template.variables,
            ["input_net_transition", "normalized_voltage"]
        );
    }

    #[test]
    fn liberty_kit_ramp() {
        let header = read_header(&kit_path()).unwrap();
        let ramp = |slew: f64| {
            let points = header.ramp(slew);
            eprintln!("  ramp at {:.0} ps: {:?}", slew * 1e12, points);
            points
        };
        let tolerance = 1e-15;

        // Check a slew between table points
        assert_points(
            &ramp(100e-12),
            &[(0.0, 0.0), (83.3333e-12, 0.5), (166.6667e-12, 1.0)],
            tolerance,
        );

        // Check the last entry, inside the last interval and beyond it
        assert_points(
            &ramp(1.5e-9),
            &[(0.0, 0.0), (1.25e-9, 0.5), (2.5e-9, 1.0)],
            tolerance,
        );
        assert_points(
            &ramp(1.0e-9),
            &[(0.0, 0.0), (0.833333e-9, 0.5), (1.666667e-9, 1.0)],
            1e-14,
        );
        assert_points(
            &ramp(2.0e-9),
            &[(0.0, 0.0), (1.666667e-9, 0.5), (3.333333e-9, 1.0)],
            1e-14,
        );
    }

    #[test]
    fn liberty_case_header_attributes() {
        let path = case_path("small_header.lib");
        eprintln!("reading {}", path.display());
        let header = read_header(&path).unwrap();
        assert_eq!(header.library, "taildelay_cases");
        assert_eq!(header.time_scale(), 1e-12);
        assert_eq!(header.cap_scale(), 1e-15);
        assert_eq!(header.voltage_unit.si, 1e-3);
        assert_eq!(header.current_unit.si, 1e-6);
        assert_eq!(header.leakage_power_unit.si, 1e-12);
        assert_eq!(header.pulling_resistance_unit.si, 1.0);

        // Check that no two thresholds were swapped
        let thresholds = &header.thresholds;
        assert_eq!(
            (thresholds.slew_lower_rise, thresholds.slew_lower_fall),
            (30.0, 10.0)
        );
        assert_eq!(
            (thresholds.slew_upper_rise, thresholds.slew_upper_fall),
            (70.0, 90.0)
        );
        assert_eq!((thresholds.input_rise, thresholds.input_fall), (55.0, 45.0));
        assert_eq!(
            (thresholds.output_rise, thresholds.output_fall),
            (60.0, 40.0)
        );
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(header.default_max_transition, 1200.0);

        // Check the continued, commented values
        assert_eq!(
            header.driver_waveform.times,
            [
                vec![1.0, 18.0, 36.0],
                vec![4.0, 170.0, 345.0],
                vec![10.0, 900.0, 1750.0]
            ]
        );
        assert_eq!(header.driver_waveform.name.as_deref(), Some("bent"));
    }

    #[test]
    fn liberty_case_ramp_interpolation() {
        let header = read_header(&case_path("small_header.lib")).unwrap();
        let ps = 1e-12;
        let tolerance = 1e-6 * ps;
        let at = |slew_ps: f64, expected: [f64; 3]| {
            let points = header.ramp(slew_ps * ps);
            eprintln!("  ramp at {slew_ps} ps: {points:?}");
            let expected: Vec<(f64, f64)> = expected
                .iter()
                .zip([0.0, 0.5, 1.0])
                .map(|(&time, voltage)| (time * ps, voltage))
                .collect();
            assert_points(&points, &expected, tolerance);
        };

        // Check the first interval, the last interval and both ends
        at(110.0, [2.5, 94.0, 190.5]);
        at(600.0, [7.0, 535.0, 1047.5]);
        at(1000.0, [10.0, 900.0, 1750.0]);
        at(20.0, [1.0, 18.0, 36.0]);
        at(1400.0, [13.0, 1265.0, 2452.5]);
        at(
            10.0,
            [1.0 - 3.0 / 18.0, 18.0 - 152.0 / 18.0, 36.0 - 309.0 / 18.0],
        );
    }

    #[test]
    #[should_panic(expected = "must be positive")]
    fn liberty_ramp_refuses_zero_slew() {
        let header = read_header(&case_path("small_header.lib")).unwrap();
        header.ramp(0.0);
    }

    #[test]
    fn liberty_garbled_header_names_line() {
        let message = error_of(&case_path("garbled.lib"));
        assert!(message.contains("garbled.lib:7:"), "{message}");
        assert!(message.contains("time_unit"), "{message}");
    }

    #[test]
    fn liberty_missing_attributes_fail() {
        let path = variant("no_nom_voltage.lib", |text| {
            replace_line(text, "nom_voltage", "")
        });
        let message = error_of(&path);
        assert!(
            message.contains("no_nom_voltage.lib:3:") && message.contains("nom_voltage"),
            "{message}"
        );

        let path = variant("no_waveform.lib", |text| {
            replace_line(
                text,
                "normalized_driver_waveform",
                "  bent_waveform (\"wave_template\") {",
            )
        });
        assert!(error_of(&path).contains("normalized_driver_waveform"));

        let path = variant("no_default_conditions.lib", |text| {
            replace_line(
                text,
                "default_operating_conditions",
                "  default_operating_conditions : \"nokit\";",
            )
        });
        assert!(error_of(&path).contains("nokit"));
    }

    #[test]
    fn liberty_bad_values_fail() {
        let path = variant("bad_number.lib", |text| {
            replace_line(text, "nom_voltage", "  nom_voltage : 1.7.0;")
        });
        let line = line_of(&path, "nom_voltage");
        assert!(error_of(&path).contains(&format!("bad_number.lib:{line}:")));

        let path = variant("bad_unit.lib", |text| {
            replace_line(text, "time_unit", "  time_unit : \"1xs\";")
        });
        assert!(error_of(&path).contains("time_unit"));

        let path = variant("short_row.lib", |text| {
            replace_line(text, "\"10, 900, 1750\");", "\"10, 900\");")
        });
        assert!(error_of(&path).contains("3 rows of 3"));

        let path = variant("repeated.lib", |text| {
            replace_line(
                text,
                "nom_process",
                "  nom_process : 1;\n  nom_process : 2;",
            )
        });
        assert!(error_of(&path).contains("repeated"));
    }

    #[test]
    fn liberty_percent_limits() {
        let path = variant("full_percent.lib", |text| {
            replace_line(
                text,
                "slew_upper_threshold_pct_rise",
                "  slew_upper_threshold_pct_rise : 100;",
            )
        });
        assert_eq!(
            read_header(&path).unwrap().thresholds.slew_upper_rise,
            100.0
        );

        let path = variant("over_percent.lib", |text| {
            replace_line(
                text,
                "slew_upper_threshold_pct_rise",
                "  slew_upper_threshold_pct_rise : 100.01;",
            )
        });
        assert!(error_of(&path).contains("not a percentage"));

        let path = variant("under_percent.lib", |text| {
            replace_line(
                text,
                "slew_lower_threshold_pct_fall",
                "  slew_lower_threshold_pct_fall : -0.01;",
            )
        });
        assert!(error_of(&path).contains("not a percentage"));

        let path = variant("crossed_slew.lib", |text| {
            replace_line(
                text,
                "slew_lower_threshold_pct_rise",
                "  slew_lower_threshold_pct_rise : 70;",
            )
        });
        assert!(error_of(&path).contains("not below"));
    }

    #[test]
    fn liberty_structure_errors() {
        let path = variant("no_library.lib", |_| "/* only a comment */\n\n".to_string());
        assert!(error_of(&path).contains("no library group"));

        let path = variant("unclosed_library.lib", |text| {
            text[..text.find("  cell (").unwrap()].to_string()
        });
        assert!(error_of(&path).contains("unclosed_library.lib:3: library group is not closed"));

        let path = variant("unclosed_comment.lib", |text| {
            text[..text.find("  cell (").unwrap()].to_string() + "/* open\n"
        });
        assert!(error_of(&path).contains("comment is not closed"));

        let path = variant("missing.lib", |text| text.to_string());
        std::fs::remove_file(&path).unwrap();
        assert!(error_of(&path).contains("cannot open"));
    }
}
