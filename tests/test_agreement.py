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

class Table(unittest.TestCase):

    ROWS = [{"sizing": "committed", "corner": "tt", "figure": "decision_ns", "extracted": 0.312453,
             "sizing_netlist": 0.312491, "difference": 0.0121},
            {"sizing": "uneven", "corner": "ff_cold", "figure": "energy_fj", "extracted": 1696.04,
             "sizing_netlist": 1691.1, "difference": -0.2913}]

    def test_rows_as_the_sizer_reads_them(self):
        lines = agreement.csv_table(self.ROWS).splitlines()
        self.assertTrue(all(line.startswith("#") for line in lines[:2]))
        self.assertEqual(lines[2], "sizing,corner,figure,extracted,sizing_netlist,difference_pct")
        self.assertEqual(lines[3], "committed,tt,decision_ns,0.31245,0.31249,+0.01")
        self.assertEqual(lines[4], "uneven,ff_cold,energy_fj,1696.0,1691.1,-0.29")

    def test_committed_table_has_every_figure_of_every_run(self):
        text = (SCRIPT.parent.parent / "netlist" / "sa_latch.agreement.csv").read_text()
        rows = [line.split(",") for line in text.splitlines() if line and not line.startswith("#")][1:]
        self.assertEqual(len(rows), 6 * len(agreement.CORNERS) * len(agreement.FIGURES))
        self.assertTrue(all(len(row) == 6 for row in rows))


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


# ----------------------------------------------------------------------------
# Elmore check
# ----------------------------------------------------------------------------

class Elmore(unittest.TestCase):

    # 100 ohm from the port to a node n, then 300 and 600 ohm from n to two
    # pieces that a 900 ohm resistor also joins
    NETWORK = "Rw0 OUTN OUTN__n 100\nRw1 OUTN__n OUTN__t0 300\nRw2 OUTN__n OUTN__t1 600\nRw3 OUTN__t0 OUTN__t1 900\n"

    def test_effective_resistance_by_hand(self):
        # t0 sees 300 in parallel with 600 + 900: 1 / (1/300 + 1/1500) = 250 ohm, plus 100
        network = agreement.resistors(self.NETWORK)
        self.assertAlmostEqual(agreement.effective_resistance(network, "OUTN", "outn__t0"), 350.0)
        self.assertAlmostEqual(agreement.effective_resistance(network, "outn__t0", "OUTN"), 350.0)
        self.assertAlmostEqual(agreement.effective_resistance(network, "outn__n", "outn__n"), 0.0)

    def test_no_path_raises(self):
        network = agreement.resistors(self.NETWORK + "Rw4 VDD VDD__t0 5\n")
        with self.assertRaises(ValueError):
            agreement.effective_resistance(network, "vdd", "outn")
        with self.assertRaises(ValueError):
            agreement.effective_resistance(network, "nokit", "outn")

    def test_garbled_resistors_raise(self):
        for text in ("Rw0 OUTN OUTN__n abc\n", "Rw0 OUTN OUTN__n\n", "Rw0 OUTN OUTN__n -5\n", "Cw0 OUTN VSS 1f\n"):
            with self.assertRaises(ValueError):
                agreement.resistors(text)
        with self.assertRaises(ValueError):
            agreement.shorted("Rw0 OUTN OUTN__n 5 tc=1\n")

    def test_shorted_sets_every_resistor(self):
        text = agreement.shorted("* title\n" + self.NETWORK + "Cw0 OUTN VSS 1f\n")
        self.assertEqual([r[2] for r in agreement.resistors(text)], [0.001] * 4)
        self.assertIn("Cw0 OUTN VSS 1f", text)

    def test_reset_switch_is_found_by_its_nets(self):
        line = "X14 OUTN__label3xt0 CLK__label0xt4 VDD__label5xt7 VDD__label5xt6 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
        other = "X19 VDD__label5xt9 CLK__label0xt3 OUTP__label4xt3 VDD__label5xt8 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
        self.assertEqual(agreement.reset_switch_nodes(line + other), ("vdd__label5xt7", "outn__label3xt0"))
        with self.assertRaises(ValueError):
            agreement.reset_switch_nodes(other)
        with self.assertRaises(ValueError):
            agreement.reset_switch_nodes(line + line)

    def test_estimate_by_hand(self):
        # ln(10) x 1 kohm x 20 fF = 46.05 ps
        self.assertAlmostEqual(agreement.elmore_reset_ps(1000.0, 20.0), 46.0517, places=3)
        with self.assertRaises(ValueError):
            agreement.elmore_reset_ps(1000.0, 0.0)

    def test_ratio_just_past_each_bound_fails(self):
        low, high = agreement.ELMORE_RATIO
        self.assertTrue(agreement.elmore_ratio_within(100.0 * low * 1.001, 100.0))
        self.assertFalse(agreement.elmore_ratio_within(100.0 * low * 0.999, 100.0))
        self.assertTrue(agreement.elmore_ratio_within(100.0 * high * 0.999, 100.0))
        self.assertFalse(agreement.elmore_ratio_within(100.0 * high * 1.001, 100.0))
        # a doubled or halved resistance of a netlist that meets the estimate
        self.assertFalse(agreement.elmore_ratio_within(200.0, 100.0))
        self.assertFalse(agreement.elmore_ratio_within(50.0, 100.0))
        with self.assertRaises(ValueError):
            agreement.elmore_ratio_within(float("nan"), 100.0)


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

class Misses(unittest.TestCase):

    TEXT = "# listed\nmany_narrow tt clock_fj  clock wiring scaled 20% high\nlargest ss_hot none  the bench finds no decision\n"

    def test_list_reads(self):
        misses = agreement.read_misses(self.TEXT)
        self.assertEqual(sorted(misses), [("largest", "ss_hot", "none"), ("many_narrow", "tt", "clock_fj")])
        self.assertEqual(misses[("largest", "ss_hot", "none")], "the bench finds no decision")

    def test_garbled_lists_raise(self):
        for text in ("many_narrow tt clock_fj\n", "many_narrow nokit clock_fj why\n", "many_narrow tt gain_db why\n",
                     self.TEXT + "many_narrow tt clock_fj again\n"):
            with self.assertRaises(ValueError):
                agreement.read_misses(text)

    def test_unlisted_and_unmet_both_ways(self):
        listed = {("a", "tt", "clock_fj"): "why"}
        self.assertEqual(agreement.unlisted({("a", "tt", "clock_fj"): 1}, listed), ([], []))
        self.assertEqual(agreement.unlisted({("b", "tt", "reset_ns"): 1}, listed), ([("b", "tt", "reset_ns")], [("a", "tt", "clock_fj")]))
        self.assertEqual(agreement.unlisted({}, listed), ([], [("a", "tt", "clock_fj")]))
        self.assertEqual(agreement.unlisted({("a", "tt", "clock_fj"): 1, ("a", "tt", "none"): 1}, listed), ([("a", "tt", "none")], []))


if __name__ == "__main__":
    unittest.main()
