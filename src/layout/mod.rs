// ============================================================================
// layout/mod.rs  sky130 layout: rules, devices, wiring and views
// ============================================================================

pub mod gds;
pub mod geom;
pub mod lef;
pub mod mos;
pub mod resist;
pub mod rules;
pub mod wire;
