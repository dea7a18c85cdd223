//! Arc plans
