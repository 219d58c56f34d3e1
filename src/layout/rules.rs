// ============================================================================
// rules.rs  Drawn-layer rules of sky130A, in nanometres
// ============================================================================

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

pub const GRID: i64 = 5; // x.1b

// ----------------------------------------------------------------------------
// Wells
// ----------------------------------------------------------------------------

pub const NWELL_WIDTH: i64 = 840;  // nwell.1
pub const NWELL_SPACE: i64 = 1270; // nwell.2a

// ----------------------------------------------------------------------------
// Diffusion and tap
// ----------------------------------------------------------------------------

pub const DIFF_WIDTH:        i64 = 150;    // difftap.1
pub const DIFF_SPACE:        i64 = 270;    // difftap.3
pub const TAP_WIDTH:         i64 = 150;    // difftap.1
pub const DIFF_TAP_SPACE:    i64 = 270;    // difftap.3
pub const TAP_AREA:          i64 = 70_110; // nsd.10b, psd.10b

// Wells around diffusion
pub const PDIFF_NWELL_ENC:   i64 = 180; // diff/tap.8
pub const NDIFF_NWELL_SPACE: i64 = 340; // diff/tap.9
pub const NTAP_NWELL_ENC:    i64 = 180; // diff/tap.10
pub const PTAP_NWELL_SPACE:  i64 = 130; // diff/tap.11

// Butted taps
pub const BUTT_TAP_LENGTH:         i64 = 290; // diff/tap.4
pub const BUTT_TAP_SANDWICH_WIDTH: i64 = 400; // diff/tap.5

// Latchup, measured from the centre of a tap contact
pub const LATCHUP_TAP_DISTANCE: i64 = 15_000; // LU.2, LU.3

// ----------------------------------------------------------------------------
// Poly
// ----------------------------------------------------------------------------

pub const GATE_MIN_W:          i64 = 420; // diff/tap.2; model bins start at 0.42 um
pub const POLY_WIDTH:          i64 = 150; // poly.1a
pub const POLY_SPACE:          i64 = 210; // poly.2
pub const POLY_ENDCAP:         i64 = 130; // poly.8
pub const DIFF_EXT:            i64 = 250; // poly.7
pub const POLY_DIFF_SPACE:     i64 = 75;  // poly.4
pub const POLY_TAP_SPACE:      i64 = 55;  // poly.5
pub const GATE_BUTT_TAP_SPACE: i64 = 300; // poly.6

// ----------------------------------------------------------------------------
// Contacts
// ----------------------------------------------------------------------------

pub const LICON_SIZE:  i64 = 170; // licon.1, licon.3
pub const LICON_SPACE: i64 = 170; // licon.2

// Diffusion contact
pub const LICON_DIFF_ENC:        i64 = 40; // licon.5a
pub const LICON_DIFF_ENC_END:    i64 = 60; // licon.5c
pub const LICON_DIFF_GATE_SPACE: i64 = 55; // licon.11

// Tap contact, flush with the tap on one pair of sides
pub const LICON_TAP_ENC:             i64 = 0;   // licon.7, other pair
pub const LICON_TAP_ENC_END:         i64 = 120; // licon.7
pub const TAP_LICON_BUTT_DIFF_SPACE: i64 = 60;  // licon.5b

// Poly contact
pub const LICON_POLY_ENC:        i64 = 50;  // licon.8
pub const LICON_POLY_ENC_END:    i64 = 80;  // licon.8a
pub const POLY_LICON_DIFF_SPACE: i64 = 190; // licon.14

// Magic measures a poly contact to p-diffusion and p-tap against the larger
// value, so pfet gate contacts and contacts near a ptap use it.
pub const POLY_LICON_PDIFF_SPACE: i64 = 235; // licon.9 + psdm.5a

// Nitride poly cut
pub const NPC_WIDTH:            i64 = 270; // npc.1
pub const NPC_SPACE:            i64 = 270; // npc.2
pub const NPC_DIFF_LICON_SPACE: i64 = 90;  // licon.4

// The KLayout deck checks 45 nm only inside the SRAM core and Magic ignores
// npc on input. 100 nm is what Magic draws around its own poly contacts.
pub const NPC_LICON_ENC: i64 = 100; // licon.6, Magic npc output

// ----------------------------------------------------------------------------
// Implants
// ----------------------------------------------------------------------------

pub const NSDM_WIDTH: i64 = 380; // nsdm.2
pub const NSDM_SPACE: i64 = 380; // nsdm.1
pub const PSDM_WIDTH: i64 = 380; // psdm.2
pub const PSDM_SPACE: i64 = 380; // psdm.1

// At a butted junction both implants stop on the shared edge, so the
// enclosure below does not apply there and nsdm never overlaps psdm on diff.
pub const NSDM_DIFF_ENC: i64 = 125; // nsd.5a
pub const PSDM_DIFF_ENC: i64 = 125; // psd.5a

// Opposite diffusion beside a butted junction
pub const NTAP_PDIFF_BUTT_SPACE: i64 = 125; // nsd.5a, nsd.5b
pub const PTAP_NDIFF_BUTT_SPACE: i64 = 125; // psd.5a, psd.5b

// ----------------------------------------------------------------------------
// Local interconnect
// ----------------------------------------------------------------------------

pub const LI_WIDTH:         i64 = 170;    // li.1
pub const LI_SPACE:         i64 = 170;    // li.3
pub const LI_AREA:          i64 = 56_100; // li.6
pub const LI_LICON_ENC:     i64 = 0;      // li.5, other pair
pub const LI_LICON_ENC_END: i64 = 80;     // li.5

// mcon
pub const MCON_SIZE:   i64 = 170; // ct.1_a, ct.1_b
pub const MCON_SPACE:  i64 = 190; // ct.2
pub const LI_MCON_ENC: i64 = 0;   // ct.4

// ----------------------------------------------------------------------------
// Metal 1
// ----------------------------------------------------------------------------

pub const MET1_WIDTH:        i64 = 140;     // m1.1
pub const MET1_SPACE:        i64 = 140;     // m1.2
pub const MET1_AREA:         i64 = 83_000;  // m1.6
pub const MET1_HOLE_AREA:    i64 = 140_000; // m1.7
pub const MET1_MCON_ENC:     i64 = 30;      // m1.4
pub const MET1_MCON_ENC_END: i64 = 60;      // m1.5

// Wide metal, for shapes wider than MET1_WIDE_WIDTH
pub const MET1_WIDE_WIDTH: i64 = 3000; // m1.3ab
pub const MET1_WIDE_SPACE: i64 = 280;  // m1.3ab

// ----------------------------------------------------------------------------
// Via
// ----------------------------------------------------------------------------

pub const VIA_SIZE:         i64 = 150; // via.1a
pub const VIA_SPACE:        i64 = 170; // via.2
pub const MET1_VIA_ENC:     i64 = 55;  // via.4a
pub const MET1_VIA_ENC_END: i64 = 85;  // via.5a
pub const MET2_VIA_ENC:     i64 = 55;  // m2.4
pub const MET2_VIA_ENC_END: i64 = 85;  // m2.5

// ----------------------------------------------------------------------------
// Metal 2
// ----------------------------------------------------------------------------

pub const MET2_WIDTH:     i64 = 140;     // m2.1
pub const MET2_SPACE:     i64 = 140;     // m2.2
pub const MET2_AREA:      i64 = 67_600;  // m2.6
pub const MET2_HOLE_AREA: i64 = 140_000; // m2.7

// Wide metal, for shapes wider than MET2_WIDE_WIDTH
pub const MET2_WIDE_WIDTH: i64 = 3000; // m2.3ab
pub const MET2_WIDE_SPACE: i64 = 280;  // m2.3ab

// ----------------------------------------------------------------------------
// Via 2
// ----------------------------------------------------------------------------

pub const VIA2_SIZE:         i64 = 200; // via2.1a
pub const VIA2_SPACE:        i64 = 200; // via2.2
pub const MET2_VIA2_ENC:     i64 = 40;  // via2.4
pub const MET2_VIA2_ENC_END: i64 = 85;  // via2.5
pub const MET3_VIA2_ENC:     i64 = 65;  // m3.4
pub const MET3_VIA2_ENC_END: i64 = 65;  // m3.4

// ----------------------------------------------------------------------------
// Metal 3
// ----------------------------------------------------------------------------

pub const MET3_WIDTH:     i64 = 300;     // m3.1
pub const MET3_SPACE:     i64 = 300;     // m3.2
pub const MET3_AREA:      i64 = 240_000; // m3.6
pub const MET3_HOLE_AREA: i64 = 200_000; // m3.7

// Wide metal, for shapes wider than MET3_WIDE_WIDTH
pub const MET3_WIDE_WIDTH: i64 = 3000; // m3.3cd
pub const MET3_WIDE_SPACE: i64 = 400;  // m3.3cd

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // Every constant of this file as (name, value), read from its source so
    // that a constant added later is checked without being listed here.
    fn table() -> Vec<(String, i64)> {
        let table: Vec<(String, i64)> = include_str!("rules.rs")
            .lines()
            .filter_map(|line| line.trim().strip_prefix("pub const "))
            .map(|rest| {
                let (name, rest) = rest.split_once(':').expect("constant without a type");
                let (_, rest) = rest.split_once('=').expect("constant without a value");
                let literal = rest.split(';').next().unwrap_or("").trim().replace('_', "");
                let value = literal.parse().unwrap_or_else(|_| panic!("{name}: {literal} is no integer"));
                (name.trim().to_string(), value)
            })
            .collect();
        assert!(table.len() > 50, "only {} constants read from the source", table.len());
        table
    }

    fn value(table: &[(String, i64)], name: &str) -> i64 {
        match table.iter().find(|(n, _)| n == name) {
            Some((_, v)) => *v,
            None => panic!("no constant {name}"),
        }
    }

    #[test]
    fn source_table_matches_the_constants() {
        let table = table();
        for (name, expected) in [("GRID", GRID), ("LICON_SIZE", LICON_SIZE), ("MET3_AREA", MET3_AREA)] {
            assert_eq!(value(&table, name), expected, "{name}");
        }
    }

    #[test]
    fn lengths_lie_on_the_grid() {
        for (name, v) in table() {
            assert!(v >= 0, "{name} = {v} is negative");
            if !name.ends_with("_AREA") {
                assert_eq!(v % GRID, 0, "{name} = {v} is off the {GRID} nm grid");
            }
        }
    }

    #[test]
    fn widths_spaces_and_areas_are_positive() {
        for (name, v) in table() {
            if ["WIDTH", "SPACE", "SIZE", "AREA"].iter().any(|k| name.contains(k)) {
                assert!(v > 0, "{name} = {v}");
            }
        }
    }

    #[test]
    fn end_enclosures_are_not_below_the_plain_ones() {
        let table = table();
        let ends: Vec<&String> = table.iter().map(|(n, _)| n).filter(|n| n.ends_with("_ENC_END")).collect();
        assert!(ends.len() >= 9, "only {} end enclosures found", ends.len());
        for end in ends {
            let plain = end.trim_end_matches("_END");
            assert!(value(&table, plain) <= value(&table, end), "{plain} > {end}");
        }
    }

    #[test]
    fn related_rules_keep_their_order() {
        let table = table();
        let pairs = [
            ("DIFF_WIDTH", "GATE_MIN_W"),
            ("POLY_LICON_DIFF_SPACE", "POLY_LICON_PDIFF_SPACE"),
            ("MET1_SPACE", "MET1_WIDE_SPACE"),
            ("MET2_SPACE", "MET2_WIDE_SPACE"),
            ("MET3_SPACE", "MET3_WIDE_SPACE"),
            ("TAP_WIDTH", "BUTT_TAP_LENGTH"),
            ("BUTT_TAP_LENGTH", "BUTT_TAP_SANDWICH_WIDTH"),
        ];
        for (small, large) in pairs {
            assert!(value(&table, small) <= value(&table, large), "{small} > {large}");
        }
    }
}
