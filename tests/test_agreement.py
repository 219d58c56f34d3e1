# ============================================================================
# test_agreement.py  Library functions of scripts/agreement.py
# ============================================================================

import importlib.util
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "agreement.py"
SPEC   = importlib.util.spec_from_file_location("agreement", SCRIPT)
agreement = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(agreement)

LOG = """decision_ns = 2.886570e-01
reset_ns = 2.985470e-01
energy_fj = 1.987950e+02
clock_fj = 3.233153e+01
"""


# ----------------------------------------------------------------------------
# Limit and worst row
# ----------------------------------------------------------------------------

class Limit(unittest.TestCase):

    def test_just_past_limit_misses(self):
        self.assertFalse(agreement.within(agreement.difference_pct(100.0, 105.01), 5))

    def test_just_inside_limit_is_within(self):
        self.assertTrue(agreement.within(agreement.difference_pct(100.0, 104.99), 5))

    def test_negative_past_limit_misses(self):
        self.assertFalse(agreement.within(agreement.difference_pct(100.0, 94.99), 5))

    def test_worst_either_order(self):
        above = {"figure": "decision_ns", "difference": 3.0}
        below = {"figure": "reset_ns", "difference": -4.0}
        self.assertIs(agreement.worst([above, below]), below)
        self.assertIs(agreement.worst([below, above]), below)


# ----------------------------------------------------------------------------
# Figures and differences
# ----------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_whole_log_parses(self):
        figures = agreement.parse_figures(LOG)
        self.assertEqual(figures["decision_ns"], 0.288657)
        self.assertEqual(sorted(figures), sorted(agreement.FIGURES))

    def test_missing_reset_raises(self):
        text = "\n".join(line for line in LOG.splitlines() if not line.startswith("reset_ns"))
        with self.assertRaises(ValueError):
            agreement.parse_figures(text)

    def test_garbled_value_raises(self):
        with self.assertRaises(ValueError):
            agreement.parse_figures(LOG.replace("decision_ns = 2.886570e-01", "decision_ns = abc"))

    def test_empty_log_raises(self):
        with self.assertRaises(ValueError):
            agreement.parse_figures("")

    def test_extracted_zero_raises(self):
        with self.assertRaises(ValueError):
            agreement.difference_pct(0.0, 1.0)

    def test_sizing_above_extracted_is_positive(self):
        self.assertAlmostEqual(agreement.difference_pct(200.0, 210.0), 5.0)


# ----------------------------------------------------------------------------
# Capacitance per net
# ----------------------------------------------------------------------------

class Totals(unittest.TestCase):

    def test_totals_by_hand(self):
        totals = agreement.net_totals([("DP", "TAIL", 1.0), ("DP", "VSS", 0.5), ("TAIL", "VSS", 2.0)])
        self.assertEqual(totals, {"DP": 1.5, "TAIL": 3.0, "VSS": 2.5})

    def test_pieces_count_for_their_net(self):
        caps = agreement.capacitors("Cw0 dp__a_375_2435n4 TAIL__input_1 1e-15\nCw1 DP VSS__hub 0.5f\n")
        self.assertEqual(caps, [("DP", "TAIL", 1.0), ("DP", "VSS", 0.5)])

    def test_capacitor_within_one_net_raises(self):
        with self.assertRaises(ValueError):
            agreement.capacitors("Cw0 dp__n1 DP__n2 1e-15\n")


# ----------------------------------------------------------------------------
# Sign-off output and the sizing deck
# ----------------------------------------------------------------------------

class Runs(unittest.TestCase):

    LINE = "transient tt: vsupply=1.8, decision_ns=0.28866, reset_ns=0.29855, energy_fj=198.8, clock_fj=32.332\n"

    def test_signoff_line_parses(self):
        figures = agreement.signoff_figures(self.LINE, "tt")
        self.assertEqual(figures["reset_ns"], 0.29855)

    def test_signoff_line_of_another_corner_raises(self):
        with self.assertRaises(ValueError):
            agreement.signoff_figures(self.LINE, "ss_hot")

    def test_signoff_figure_that_is_no_number_raises(self):
        with self.assertRaises(ValueError):
            agreement.signoff_figures(self.LINE.replace("0.29855", "nan_"), "tt")

    def deck(self, folder, deck, cells):
        source = folder / "sim_tt" / "spec" / "transient" / "tt"
        source.mkdir(parents=True)
        (source / "run.sp").write_text(deck)
        (source / "cells.spice").write_text(cells)

    def test_deck_that_includes_no_cells_file_raises(self):
        # the sizing run would otherwise simulate the extracted netlist again
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.deck(folder, "* title\n.include extracted.spice\n", agreement.TITLE + "\n")
            with self.assertRaises(agreement.RunFailure):
                agreement.sizing_run("case", folder, "tt")

    def test_cells_file_of_another_bench_raises(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.deck(folder, "* title\n.include cells.spice\n", "* The cells of bench alternating\n")
            with self.assertRaises(agreement.RunFailure):
                agreement.sizing_run("case", folder, "tt")


if __name__ == "__main__":
    unittest.main()
