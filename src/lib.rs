// ============================================================================
// lib.rs  madlatch library: netlists, layout and cells
// ============================================================================

pub mod cells;
pub mod layout;
pub mod nsga;
pub mod resistance;
pub mod sizer;
pub mod spice;
pub mod wiring;
