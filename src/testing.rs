//! Shared test fixture

use crate::arcs::run::Setup;
use crate::arcs::{default_cells, CellSpec};
use crate::variation::build;
use crate::variation::Tables;
use crate::liberty::header::{read_header, Header};
use crate::netlist::{read_library, unique_devices, Cell};
use std::sync::OnceLock;

pub struct Fixture {
    pub specs: Vec<CellSpec>,
    pub cells: Vec<Cell>,
    pub header: Header,
    pub tables: Tables,
}

impl Fixture {
    pub fn setup(&self, index: usize) -> Setup<'_> {
        Setup::new(&self.specs[index], &self.cells[index], &self.tables, &self.header)
    }
}

/// The default cells with the tables that the main run builds, so the cache serves them
pub fn fixture() -> &'static Fixture {
    static FIXTURE: OnceLock<Fixture> = OnceLock::new();
    FIXTURE.get_or_init(|| {
        println!("loading cells, header and device tables");
        let specs = default_cells(&[]).unwrap();
        let library = read_library(&crate::kit::cell_spice().unwrap()).unwrap();
        let cells: Vec<Cell> = specs.iter().map(|spec| library.cell(&spec.name).unwrap()).collect();
        let header = read_header(&crate::kit::typical_liberty().unwrap()).unwrap();
        let runs = std::env::temp_dir().join(format!("taildelay-arc-deck-{}", std::process::id()));
        let tables = build(&unique_devices(&cells), &runs, true).unwrap();
        Fixture {
            specs,
            cells,
            header,
            tables,
        }
    })
}

/// One default cell's description and its kit netlist
pub fn kit_cell(short: &str) -> (CellSpec, Cell) {
    let spec = default_cells(&[short.to_string()]).unwrap().remove(0);
    let library = read_library(&crate::kit::cell_spice().unwrap()).unwrap();
    let cell = library.cell(&spec.name).unwrap();
    (spec, cell)
}
