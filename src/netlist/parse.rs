//! SPICE library reader

use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{is_not, tag_no_case};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{all_consuming, eof, map, opt, recognize, value};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::{preceded, separated_pair, terminated};
use nom::IResult;

/// One instance line of a subcircuit, continuation lines joined
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(String, f64)>,
    pub line: usize,
}

impl Instance {
    /// Value of a parameter, matched case-insensitively
    pub fn param(&self, key: &str) -> Option<f64> {
        self.params
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(key))
            .map(|(_, value)| *value)
    }
}

/// One `.subckt` block as written
#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub line: usize,
}

/// Every subcircuit of one SPICE file
#[derive(Clone, Debug)]
pub struct Library {
    pub file: PathBuf,
    pub subcircuits: Vec<Subcircuit>,
    index: HashMap<String, usize>,
}

impl Library {
    /// Subcircuit by name, matched case-insensitively as SPICE does
    pub fn subcircuit(&self, name: &str) -> Option<&Subcircuit> {
        self.index
            .get(&name.to_ascii_lowercase())
            .map(|&position| &self.subcircuits[position])
    }

    pub fn names(&self) -> impl Iterator<Item = &str> {
        self.subcircuits
            .iter()
            .map(|subcircuit| subcircuit.name.as_str())
    }

    /// Location prefix for messages, `path:line`
    pub(crate) fn at(&self, line: usize) -> Location<'_> {
        Location {
            file: &self.file,
            line,
        }
    }
}

pub(crate) struct Location<'a> {
    file: &'a Path,
    line: usize,
}

impl fmt::Display for Location<'_> {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{}:{}", self.file.display(), self.line)
    }
}

/// Read and parse a SPICE file of subcircuits
pub fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the netlist", path.display()))?;
    parse_library(&text, path)
}

/// Parse SPICE text; `path` names the source in messages
pub fn parse_library(text: &str, path: &Path) -> Result<Library> {
    let mut library = Library {
        file: path.to_path_buf(),
        subcircuits: Vec::new(),
        index: HashMap::new(),
    };
    let mut open: Option<Subcircuit> = None;

    for (line, statement) in join_lines(text, path)? {
        let at = library.at(line);
        let parsed = match all_consuming(statement_line)(statement.trim_end()) {
            Ok((_, parsed)) => parsed,
            Err(_) => bail!("{at}: cannot parse `{}`", statement.trim()),
        };

        match parsed {
            Statement::Subckt(name, ports) => {
                if let Some(outer) = &open {
                    bail!(
                        "{at}: .subckt {name} inside .subckt {} (line {}); nested definitions are not supported",
                        outer.name,
                        outer.line
                    );
                }
                open = Some(Subcircuit {
                    name: name.to_string(),
                    ports: ports.iter().map(|port| port.to_string()).collect(),
                    instances: Vec::new(),
                    line,
                });
            }

            Statement::Ends(name) => {
                let Some(subcircuit) = open.take() else {
                    bail!("{at}: .ends without .subckt");
                };
                if let Some(name) = name {
                    if !name.eq_ignore_ascii_case(&subcircuit.name) {
                        bail!(
                            "{at}: .ends {name} closes .subckt {} (line {})",
                            subcircuit.name,
                            subcircuit.line
                        );
                    }
                }
                let key = subcircuit.name.to_ascii_lowercase();
                if let Some(&earlier) = library.index.get(&key) {
                    bail!(
                        "{}: .subckt {} is defined again (first at line {})",
                        library.at(subcircuit.line),
                        subcircuit.name,
                        library.subcircuits[earlier].line
                    );
                }
                library.index.insert(key, library.subcircuits.len());
                library.subcircuits.push(subcircuit);
            }

            Statement::End => {
                if let Some(subcircuit) = &open {
                    bail!(
                        "{at}: .end inside .subckt {} (line {})",
                        subcircuit.name,
                        subcircuit.line
                    );
                }
                return Ok(library);
            }

            Statement::Instance(name, tokens) => {
                let Some(subcircuit) = open.as_mut() else {
                    bail!("{at}: instance {name} outside any .subckt");
                };
                let instance =
                    instance(name, &tokens, line).map_err(|what| anyhow!("{at}: {what}"))?;
                subcircuit.instances.push(instance);
            }
        }
    }

    if let Some(subcircuit) = open {
        bail!(
            "{}: .subckt {} has no .ends",
            library.at(subcircuit.line),
            subcircuit.name
        );
    }
    Ok(library)
}

/// Parse a SPICE number with an optional scale suffix (`420000u`, `2meg`, `4.347e+11`)
pub fn parse_number(text: &str) -> Result<f64> {
    match all_consuming(number)(text) {
        Ok((_, value)) if value.is_finite() => Ok(value),
        _ => bail!("`{text}` is not a number"),
    }
}

/// Join `+` continuation lines onto their statement, keeping the first line number
fn join_lines(text: &str, path: &Path) -> Result<Vec<(usize, String)>> {
    let mut statements: Vec<(usize, String)> = Vec::new();

    for (position, raw) in text.lines().enumerate() {
        let line = position + 1;
        let trimmed = raw.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }

        // Comment and blank lines may sit between a statement and its continuation, as ngspice allows
        if let Some(rest) = trimmed.strip_prefix('+') {
            match statements.last_mut() {
                Some((_, statement)) => {
                    statement.push(' ');
                    statement.push_str(rest);
                }
                None => bail!(
                    "{}:{line}: continuation line with no statement before it",
                    path.display()
                ),
            }
            continue;
        }

        statements.push((line, trimmed.to_string()));
    }
    Ok(statements)
}

#[derive(Clone, Debug, PartialEq)]
enum Statement<'a> {
    Subckt(&'a str, Vec<&'a str>),
    Ends(Option<&'a str>),
    End,
    Instance(&'a str, Vec<&'a str>),
}

fn statement_line(input: &str) -> IResult<&str, Statement<'_>> {
    terminated(
        alt((subckt_line, ends_line, end_line, instance_line)),
        space0,
    )(input)
}

fn token(input: &str) -> IResult<&str, &str> {
    preceded(space1, is_not(" \t\r\n"))(input)
}

fn subckt_line(input: &str) -> IResult<&str, Statement<'_>> {
    let (input, _) = tag_no_case(".subckt")(input)?;
    let (input, name) = token(input)?;
    let (input, ports) = many0(token)(input)?;
    Ok((input, Statement::Subckt(name, ports)))
}

fn ends_line(input: &str) -> IResult<&str, Statement<'_>> {
    let (input, _) = tag_no_case(".ends")(input)?;
    map(opt(token), Statement::Ends)(input)
}

fn end_line(input: &str) -> IResult<&str, Statement<'_>> {
    value(Statement::End, terminated(tag_no_case(".end"), eof))(input)
}

fn instance_line(input: &str) -> IResult<&str, Statement<'_>> {
    let (input, name) = recognize(preceded(
        alt((char('X'), char('x'))),
        opt(is_not(" \t\r\n")),
    ))(input)?;
    let (input, tokens) = many0(token)(input)?;
    Ok((input, Statement::Instance(name, tokens)))
}

/// Split `nets... model key=value...` into an instance
fn instance(name: &str, tokens: &[&str], line: usize) -> std::result::Result<Instance, String> {
    let first_param = tokens
        .iter()
        .position(|token| token.contains('='))
        .unwrap_or(tokens.len());
    let (nodes, params) = tokens.split_at(first_param);
    if let Some(stray) = params.iter().find(|token| !token.contains('=')) {
        return Err(format!(
            "instance {name}: `{stray}` follows the parameters, where only key=number may stand"
        ));
    }

    // Check nets and model
    let Some((model, nets)) = nodes.split_last() else {
        return Err(format!("instance {name} has no model"));
    };
    if nets.is_empty() {
        return Err(format!(
            "instance {name} has no nets before its model {model}"
        ));
    }

    // Read parameters as key=number
    let mut values = Vec::with_capacity(params.len());
    for text in params {
        let Ok((_, (key, raw))) = all_consuming(parameter)(text) else {
            return Err(format!(
                "instance {name}: `{text}` is not a key=number parameter"
            ));
        };
        let number = parse_number(raw)
            .map_err(|_| format!("instance {name}: parameter {key} has a bad number `{raw}`"))?;
        if values
            .iter()
            .any(|(known, _): &(String, f64)| known.eq_ignore_ascii_case(key))
        {
            return Err(format!("instance {name}: parameter {key} is given twice"));
        }
        values.push((key.to_string(), number));
    }

    Ok(Instance {
        name: name.to_string(),
        nets: nets.iter().map(|net| net.to_string()).collect(),
        model: model.to_string(),
        params: values,
        line,
    })
}

fn parameter(input: &str) -> IResult<&str, (&str, &str)> {
    separated_pair(is_not("= \t"), char('='), is_not("= \t"))(input)
}

fn number(input: &str) -> IResult<&str, f64> {
    let (input, mantissa) = recognize_float(input)?;
    let (input, scale) = opt(suffix)(input)?;
    let value: f64 = match mantissa.parse() {
        Ok(value) => value,
        Err(_) => {
            return Err(nom::Err::Error(nom::error::Error::new(
                input,
                nom::error::ErrorKind::Float,
            )))
        }
    };
    Ok((input, value * scale.unwrap_or(1.0)))
}

fn suffix(input: &str) -> IResult<&str, f64> {
    alt((
        value(1e6, tag_no_case("meg")),
        value(1e12, tag_no_case("t")),
        value(1e9, tag_no_case("g")),
        value(1e3, tag_no_case("k")),
        value(1e-3, tag_no_case("m")),
        value(1e-6, tag_no_case("u")),
        value(1e-9, tag_no_case("n")),
        value(1e-12, tag_no_case("p")),
        value(1e-15, tag_no_case("f")),
    ))(input)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/netlist")
            .join(name)
    }

    fn kit_spice() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root");
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    fn close(actual: f64, expected: f64) -> bool {
        (actual - expected).abs() <= 1e-12 * expected.abs().max(1e-30)
    }

    fn error_of(name: &str) -> String {
        let path = case(name);
        let error = read_library(&path).expect_err("a faulty netlist must not parse");
        let message = format!("{error:#}");
        println!("{name}: {message}");
        message
    }

    #[test]
    fn suffixes_scale_numbers() {
        for (text, expected) in [
            ("420000u", 0.42),
            ("1e+06u", 1.0),
            ("0.15", 0.15),
            ("150n", 1.5e-7),
            ("2meg", 2e6),
            ("2MEG", 2e6),
            ("4.347e+11", 4.347e11),
            ("3f", 3e-15),
            ("5p", 5e-12),
            ("7m", 7e-3),
            ("1.5k", 1.5e3),
            ("2g", 2e9),
            ("1T", 1e12),
            ("-0.5u", -0.5e-6),
        ] {
            let value = parse_number(text).unwrap();
            println!("number {text} = {value:e}");
            assert!(close(value, expected), "{text}: {value} against {expected}");
        }
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in [
            "", "u", "0.42x", "420000uu", "1e", "inf", "nan", "0.42 u", "w",
        ] {
            println!("number `{text}` must fail");
            assert!(parse_number(text).is_err(), "`{text}` parsed");
        }
    }

    #[test]
    fn kit_library_parses() {
        let path = kit_spice();
        let library = read_library(&path).unwrap();
        let instances: usize = library
            .subcircuits
            .iter()
            .map(|subcircuit| subcircuit.instances.len())
            .sum();
        println!(
            "{}: {} subcircuits, {} instances",
            path.display(),
            library.subcircuits.len(),
            instances
        );
        assert!(library.subcircuits.len() > 400);

        // Check one transistor line, the diode and a continued port list
        let latch = library.subcircuit("SKY130_FD_SC_HD__DLXTN_1").unwrap();
        assert_eq!(
            latch.ports,
            ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"]
        );
        let first = &latch.instances[0];
        assert_eq!(first.name, "X0");
        assert_eq!(first.nets, ["a_560_47#", "a_27_47#", "a_644_413#", "VPB"]);
        assert_eq!(first.model, "sky130_fd_pr__pfet_01v8_hvt");
        assert!(close(first.param("w").unwrap(), 0.42));
        assert!(close(first.param("L").unwrap(), 0.15));
        assert_eq!(first.line, latch.line + 1);

        let diode = library.subcircuit("sky130_fd_sc_hd__diode_2").unwrap();
        assert_eq!(diode.instances[0].nets, ["VNB", "DIODE"]);
        assert!(close(diode.instances[0].param("area").unwrap(), 4.347e11));

        let isolation = library
            .subcircuit("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")
            .unwrap();
        assert_eq!(isolation.ports.last().unwrap(), "X");
        assert_eq!(isolation.ports.len(), 8);
    }

    #[test]
    fn hierarchical_calls_join_continuations() {
        let library = read_library(&case("hierarchy.spice")).unwrap();
        let buffer = library.subcircuit("test_buf").unwrap();
        let second = &buffer.instances[1];
        println!(
            "{} {:?} {} at line {}",
            second.name, second.nets, second.model, second.line
        );
        assert_eq!(second.nets, ["mid", "X", "VGND", "VNB", "VPB", "VPWR"]);
        assert_eq!(second.model, "TEST_INV");
        assert_eq!(second.line, 9);
        assert!(library.subcircuit("TEST_CHAIN").is_some());
    }

    #[test]
    fn garbled_instance_names_file_and_line() {
        let message = error_of("garbled_instance.spice");
        assert!(message.contains("garbled_instance.spice:5:"), "{message}");
        assert!(message.contains("`A` follows the parameters"), "{message}");
    }

    #[test]
    fn faulty_statements_name_the_line() {
        for (text, line) in [
            (".subckt cell a b\nX5\n.ends\n", 2),
            (
                ".subckt cell a b\nX5 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
                2,
            ),
            (
                ".subckt cell a b\nM1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
                2,
            ),
            ("X1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n", 1),
            (".subckt\n", 1),
            (".subckt one a\n.subckt two a\n.ends\n.ends\n", 2),
            (".subckt one a\n.ends\n.subckt ONE a\n.ends\n", 3),
            (".subckt one a\n.end\n", 2),
            (".subckt one a\n.endsx\n", 2),
            (".subckt one a\nX1 a b model w=1u=2\n.ends\n", 2),
            (".subckt one a\nX1 a b model w=1 W=2\n.ends\n", 2),
            (".option scale=1e-6\n", 1),
        ] {
            let error = parse_library(text, Path::new("inline.spice"))
                .expect_err("a faulty statement must not parse")
                .to_string();
            println!("{:?}: {error}", text);
            assert!(
                error.starts_with(&format!("inline.spice:{line}:")),
                "{error}"
            );
        }
    }

    #[test]
    fn bad_number_names_file_and_line() {
        let message = error_of("bad_number.spice");
        assert!(message.contains("bad_number.spice:4:"), "{message}");
        assert!(message.contains("0.42q"), "{message}");
    }

    #[test]
    fn parameter_without_value_fails() {
        let message = error_of("bad_parameter.spice");
        assert!(message.contains("bad_parameter.spice:3:"), "{message}");
    }

    #[test]
    fn unterminated_subckt_names_file_and_line() {
        let message = error_of("unterminated.spice");
        assert!(message.contains("unterminated.spice:6:"), "{message}");
        assert!(message.contains("no .ends"), "{message}");
    }

    #[test]
    fn stray_ends_names_file_and_line() {
        let message = error_of("stray_ends.spice");
        assert!(message.contains("stray_ends.spice:6:"), "{message}");
    }

    #[test]
    fn orphan_continuation_names_file_and_line() {
        let message = error_of("orphan_continuation.spice");
        assert!(
            message.contains("orphan_continuation.spice:2:"),
            "{message}"
        );
    }

    #[test]
    fn missing_file_fails() {
        let message = error_of("nokit_absent.spice");
        assert!(message.contains("nokit_absent.spice"), "{message}");
    }

    #[test]
    fn inline_statements_parse() {
        let text =
            ".SUBCKT cell a b\nx1 a b a b sky130_fd_pr__nfet_01v8 W=1u L=0.15u\n.ENDS cell\n.end\n";
        let library = parse_library(text, Path::new("inline.spice")).unwrap();
        let cell = library.subcircuit("CELL").unwrap();
        println!(
            "inline: {} with {} instance",
            cell.name,
            cell.instances.len()
        );
        assert!(close(cell.instances[0].param("w").unwrap(), 1e-6));

        let error = parse_library(".subckt one a\n.ends two\n", Path::new("inline.spice"))
            .unwrap_err()
            .to_string();
        println!("inline: {error}");
        assert!(error.starts_with("inline.spice:2:"), "{error}");
    }
}
