# ============================================================================
# test_probe.py  Wiring capacitors of probes/probe.py read by net
# ============================================================================

import importlib.util
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "probes" / "probe.py"
SPEC   = importlib.util.spec_from_file_location("probe", SCRIPT)
probe  = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(probe)

CELL = """* sa_latch, extracted by Magic
.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS
X2 OUTN__label3xt1 OUTP__label4xt4 dp__a_375_2435t1 VSS__label6xt7 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Rw14 OUTN OUTN__label3xn0 3.82795
Cw0 OUTN__label3xn0 VDD__label5xn117 1.0e-15
Cw1 OUTN__label3xt2 VDD 0.5e-15
Cw2 OUTP__label4xn0 VDD__label5xn22 1.4e-15
Cw3 dp__a_375_2435n4 tail__a_646_900n25 4.0e-16
Cw4 dn__a_904_900n3 tail 3.0e-16
Cw5 CLK__label0xn0 VSS 2.0e-16
.ends sa_latch
"""


def replaced(old, new):
    return CELL.replace(old, new)


def total(text, nets):
    return probe.totals(probe.capacitors(text)).get(frozenset(nets), 0.0)


# ----------------------------------------------------------------------------
# Nodes and nets
# ----------------------------------------------------------------------------

class Nodes(unittest.TestCase):

    def test_port_piece_is_its_net(self):
        self.assertEqual(probe.net("OUTN__label3xt2"), "OUTN")

    def test_inner_piece_is_its_net(self):
        self.assertEqual(probe.net("dp__a_375_2435n4"), "DP")

    def test_whole_net_is_itself(self):
        self.assertEqual(probe.net("tail"), "TAIL")
        self.assertEqual(probe.net("VSS"), "VSS")

    def test_unnamed_node_raises(self):
        with self.assertRaises(ValueError):
            probe.net("a_375_2435#")

    def test_unknown_net_raises(self):
        with self.assertRaises(ValueError):
            probe.net("x1__n")


# ----------------------------------------------------------------------------
# Capacitors and totals
# ----------------------------------------------------------------------------

class Capacitors(unittest.TestCase):

    def test_pieces_sum_to_their_nets(self):
        self.assertAlmostEqual(total(CELL, ["OUTN", "VDD"]), 1.5e-15)
        self.assertAlmostEqual(total(CELL, ["OUTP", "VDD"]), 1.4e-15)
        self.assertEqual(len(probe.capacitors(CELL)), 6)

    def test_garbled_value_raises(self):
        with self.assertRaises(ValueError):
            probe.capacitors(replaced("0.5e-15", "0.5e-1x"))

    def test_missing_value_raises(self):
        with self.assertRaises(ValueError):
            probe.capacitors(replaced(" 0.5e-15", ""))

    def test_other_capacitor_raises(self):
        with self.assertRaises(ValueError):
            probe.capacitors(replaced("Cw5 ", "C5 "))

    def test_unmapped_node_raises(self):
        with self.assertRaises(ValueError):
            probe.capacitors(replaced("tail__a_646_900n25", "a_646_900#"))

    def test_no_capacitor_raises(self):
        text = "\n".join(line for line in CELL.split("\n") if not line.startswith("Cw"))
        with self.assertRaises(ValueError):
            probe.capacitors(text)


# ----------------------------------------------------------------------------
# Mirrored pairs, mean and removal
# ----------------------------------------------------------------------------

class Pairs(unittest.TestCase):

    def test_pairs_put_left_half_first(self):
        _, _, pairs = probe.wiring(CELL)
        self.assertIn((frozenset(["OUTN", "VDD"]), frozenset(["OUTP", "VDD"])), pairs)
        self.assertIn((frozenset(["DP", "TAIL"]), frozenset(["DN", "TAIL"])), pairs)
        self.assertEqual(len(pairs), 2)

    def test_missing_image_raises(self):
        with self.assertRaises(ValueError):
            probe.wiring(replaced("dn__a_904_900n3 tail", "dn__a_904_900n3 VDD"))

    def test_mean_evens_pair_and_keeps_pieces(self):
        found, _, pairs = probe.wiring(CELL)
        text = probe.at_mean(CELL, found, pairs)
        self.assertAlmostEqual(total(text, ["OUTN", "VDD"]), 1.45e-15)
        self.assertAlmostEqual(total(text, ["OUTP", "VDD"]), 1.45e-15)
        self.assertAlmostEqual(total(text, ["DN", "TAIL"]), 3.5e-16)
        self.assertIn("Cw1 OUTN__label3xt2 VDD 4.83333e-16\n", text)
        self.assertIn("Cw5 CLK__label0xn0 VSS 2.0e-16\n", text)
        self.assertIn("Rw14 OUTN OUTN__label3xn0 3.82795\n", text)

    def test_mean_of_one_pair_leaves_others(self):
        found, _, pairs = probe.wiring(CELL)
        outputs = [pair for pair in pairs if frozenset(["OUTN", "VDD"]) in pair]
        text = probe.at_mean(CELL, found, outputs)
        self.assertEqual(text.count("\n"), CELL.count("\n"))
        self.assertAlmostEqual(total(text, ["OUTP", "VDD"]), 1.45e-15)
        self.assertAlmostEqual(total(text, ["DP", "TAIL"]), 4.0e-16)
        self.assertAlmostEqual(total(text, ["DN", "TAIL"]), 3.0e-16)

    def test_without_keeps_devices_and_resistors(self):
        found = probe.capacitors(CELL)
        text = probe.without(CELL, found)
        self.assertNotIn("Cw", text)
        self.assertIn("Rw14 ", text)
        self.assertIn("X2 ", text)
        self.assertTrue(text.endswith(".ends sa_latch\n"))


# ----------------------------------------------------------------------------
# Shorted resistors
# ----------------------------------------------------------------------------

class Resistors(unittest.TestCase):

    def test_resistors_are_shorted(self):
        text = probe.shorted(CELL)
        self.assertIn("Rw14 OUTN OUTN__label3xn0 1e-3\n", text)
        self.assertIn("Cw0 OUTN__label3xn0 VDD__label5xn117 1.0e-15\n", text)

    def test_resistor_between_nets_raises(self):
        with self.assertRaises(ValueError):
            probe.shorted(replaced("Rw14 OUTN OUTN__label3xn0", "Rw14 OUTP OUTN__label3xn0"))

    def test_garbled_resistor_raises(self):
        with self.assertRaises(ValueError):
            probe.shorted(replaced("3.82795", "3.8k"))

    def test_no_resistor_raises(self):
        with self.assertRaises(ValueError):
            probe.shorted(replaced("Rw14 OUTN OUTN__label3xn0 3.82795\n", ""))


if __name__ == "__main__":
    unittest.main()
