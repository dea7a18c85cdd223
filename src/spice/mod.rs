//! ngspice decks, runs and results

pub mod arc_deck;
pub mod cache;
pub mod deck;
pub mod pipe;
pub mod raw;
pub mod runner;
