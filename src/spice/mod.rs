//! ngspice decks, runs and results

pub mod cache;
pub mod deck;
pub mod pipe;
pub mod raw;
pub mod runner;
pub mod wrdata;
