// ============================================================================
// resist.rs  Contact and sheet resistance of sky130A for extraction
// ============================================================================

// Values of the nominal extraction style of Magic's sky130A tech file, in
// milliohms per cut or per square as that file gives them. They set the
// contact and diffusion resistance of every drawn finger.

use crate::spice::Model;

// ----------------------------------------------------------------------------
// Contacts, per cut
// ----------------------------------------------------------------------------

pub const NDIFF_CONTACT_MOHM: i64 = 185_000; // contact ndc,nsc
pub const PDIFF_CONTACT_MOHM: i64 = 585_000; // contact pdc,psc
pub const POLY_CONTACT_MOHM:  i64 = 152_000; // contact pc,xpc
pub const MCON_MOHM:          i64 = 9_300;   // contact mcon

// ----------------------------------------------------------------------------
// Sheets, per square
// ----------------------------------------------------------------------------

pub const NDIFF_SHEET_MOHM: i64 = 120_000; // resist (*ndiff,nsd)/active
pub const PDIFF_SHEET_MOHM: i64 = 197_000; // resist (*pdiff,*psd)/active
pub const POLY_SHEET_MOHM:  i64 = 48_200;  // resist (allpolynonres)/active

/// Ohms per licon cut on the diffusion of a finger of `model`.
pub fn diff_contact_ohm(model: Model) -> f64 {
    match model {
        Model::Nfet => NDIFF_CONTACT_MOHM as f64 / 1000.0,
        Model::Pfet => PDIFF_CONTACT_MOHM as f64 / 1000.0,
    }
}

/// Ohms per square of the diffusion of a finger of `model`.
pub fn diff_sheet_ohm(model: Model) -> f64 {
    match model {
        Model::Nfet => NDIFF_SHEET_MOHM as f64 / 1000.0,
        Model::Pfet => PDIFF_SHEET_MOHM as f64 / 1000.0,
    }
}

/// Ohms per mcon cut.
pub fn mcon_ohm() -> f64 {
    MCON_MOHM as f64 / 1000.0
}

/// Ohms per licon cut on poly.
pub fn poly_contact_ohm() -> f64 {
    POLY_CONTACT_MOHM as f64 / 1000.0
}

/// Ohms per square of poly outside the resistors.
pub fn poly_sheet_ohm() -> f64 {
    POLY_SHEET_MOHM as f64 / 1000.0
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// Lines of the nominal style of the extract section: those under every
    /// `variants` line that lists the plain variant `()`, up to the next
    /// `variants` line or the section's end.
    fn nominal_lines(tech: &str) -> Vec<String> {
        let section = tech.split("\nextract\n").nth(1).expect("no extract section in the tech file");
        let section = section.split("\nend\n").next().unwrap_or("");
        let mut lines = vec![];
        let mut inside = false;
        for line in section.lines() {
            let line = line.split('#').next().unwrap_or("").trim();
            if line.starts_with("variants") {
                inside = line.split_whitespace().nth(1).is_some_and(|v| v.split(',').any(|x| x == "()"));
                continue;
            }
            if inside && !line.is_empty() {
                lines.push(line.to_string());
            }
        }
        assert!(!lines.is_empty(), "no nominal style in the extract section");
        lines
    }

    /// The value of the `keyword` line whose type list is exactly `types`.
    fn value(lines: &[String], keyword: &str, types: &str) -> i64 {
        let found: Vec<i64> = lines
            .iter()
            .filter_map(|line| {
                let fields: Vec<&str> = line.split_whitespace().collect();
                (fields.len() >= 3 && fields[0] == keyword && fields[1] == types).then(|| fields[2].parse().expect("value is no integer"))
            })
            .collect();
        assert_eq!(found.len(), 1, "{keyword} {types}: {} lines", found.len());
        found[0]
    }

    #[test]
    fn values_are_those_of_the_kit_tech_file() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
        let path = format!("{root}/sky130A/libs.tech/magic/sky130A.tech");
        let tech = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {path}: {e}"));
        let lines = nominal_lines(&tech);
        assert_eq!(value(&lines, "contact", "ndc,nsc"), NDIFF_CONTACT_MOHM);
        assert_eq!(value(&lines, "contact", "pdc,psc"), PDIFF_CONTACT_MOHM);
        assert_eq!(value(&lines, "contact", "mcon"), MCON_MOHM);
        assert_eq!(value(&lines, "contact", "pc,xpc"), POLY_CONTACT_MOHM);
        assert_eq!(value(&lines, "resist", "(allpolynonres)/active"), POLY_SHEET_MOHM);
        assert_eq!(value(&lines, "resist", "(*ndiff,nsd)/active"), NDIFF_SHEET_MOHM);
        assert_eq!(value(&lines, "resist", "(*pdiff,*psd)/active"), PDIFF_SHEET_MOHM);
    }

    #[test]
    fn nominal_style_stops_at_the_corner_styles() {
        let tech = "tech\nend\nextract\n style x\nvariants (),(si)\n contact mcon 9300\nvariants (hrhc)\n contact mcon 14000\nvariants (si),()\n resist (allm1)/metal1 125\nend\nwiring\nvariants ()\n contact mcon 1\nend\n";
        let lines = nominal_lines(tech);
        assert_eq!(value(&lines, "contact", "mcon"), 9300);
        assert_eq!(value(&lines, "resist", "(allm1)/metal1"), 125);
    }

    #[test]
    fn ohms_follow_the_flavour() {
        assert_eq!(diff_contact_ohm(Model::Nfet), 185.0);
        assert_eq!(diff_contact_ohm(Model::Pfet), 585.0);
        assert_eq!(diff_sheet_ohm(Model::Pfet), 197.0);
        assert_eq!(mcon_ohm(), 9.3);
        assert_eq!((poly_contact_ohm(), poly_sheet_ohm()), (152.0, 48.2));
    }
}
