# ============================================================================
# test_hand.py  Parsing and arithmetic of probes/hand.py
# ============================================================================

import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
SPEC  = importlib.util.spec_from_file_location("hand", ROOT / "probes" / "hand.py")
hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hand)

LOG = """tail_current = 3.4730e-04
dp_current = 1.8560e-04
meas line
dn_current              =  1.617e-04 from=  0.00000e+00 to=  1.80000e+00
"""

SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.x21.msky130_fd m.xdut.x20.msky130_fd
      model xdut.x21:pshort_model xdut.x20:nshort_model
        vth              0.727657              0.767922
         gm           1.10282e-11           1.26667e-12
         id           1.70583e-11           4.77086e-14

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.x9.msky130_fd_
      model xdut.x9:nshort_model.
        vth              0.936114
         gm           8.39271e-11
         id           2.83049e-12
"""

CELLS = """* The cells of bench transient
.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS
X0 VSS__a VSS__b tail__a VSS__c sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=0.15
X1 dp__a INP__a tail VSS__d sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X13 dp CLK__a VDD__a VDD__b sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X14 OUTN__a CLK__b VDD__c VDD__d sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X21 VDD__e CLK__c dn VDD__f sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
Rw1 dp dp__a 365.767
Rw2 tail tail__a 38.0
Cw1 dp__a tail__a 4.01893e-16
Cw2 OUTN__a VSS 1.2e-16
.ends sa_latch
"""


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

class Values(unittest.TestCase):

    def test_printed_and_measured_values_parse(self):
        found = hand.values(LOG, ("tail_current", "dp_current", "dn_current"))
        self.assertEqual(found["tail_current"], 3.473e-4)
        self.assertEqual(found["dn_current"], 1.617e-4)

    def test_missing_value_raises(self):
        with self.assertRaises(ValueError):
            hand.values(LOG, ("tail_current", "outn_current"))

    def test_garbled_value_raises(self):
        with self.assertRaises(ValueError):
            hand.values(LOG.replace("3.4730e-04", "3.47x0e-04"), ("tail_current",))

    def test_complex_value_raises(self):
        with self.assertRaises(ValueError):
            hand.values("q = 1.0e+00,0.0e+00\n", ("q",))

    def test_value_printed_twice_raises(self):
        with self.assertRaises(ValueError):
            hand.values(LOG + "tail_current = 1\n", ("tail_current",))

    def test_series_of_wrong_length_raises(self):
        text = "q_dp = 1e-15\nq_dp = 2e-15\n"
        self.assertEqual(hand.series(text, "q_dp", 2), [1e-15, 2e-15])
        with self.assertRaises(ValueError):
            hand.series(text, "q_dp", 3)


class Devices(unittest.TestCase):

    def test_show_blocks_parse(self):
        table = hand.device_table(SHOW, ("vth", "gm", "id"))
        self.assertEqual(sorted(table), ["x20", "x21", "x9"])
        self.assertEqual(table["x9"]["gm"], 8.39271e-11)

    def test_missing_parameter_raises(self):
        with self.assertRaises(ValueError):
            hand.device_table(SHOW, ("vth", "gm", "id", "gds"))

    def test_garbled_parameter_raises(self):
        with self.assertRaises(ValueError):
            hand.device_table(SHOW.replace("0.936114", "nan"), ("vth", "gm", "id"))

    def test_short_row_raises(self):
        with self.assertRaises(ValueError):
            hand.device_table(SHOW.replace("0.727657              0.767922", "0.727657"), ("vth",))

    def test_no_table_raises(self):
        with self.assertRaises(ValueError):
            hand.device_table(LOG, ("vth",))


# ----------------------------------------------------------------------------
# Extracted cells and bench
# ----------------------------------------------------------------------------

class Cells(unittest.TestCase):

    def test_inner_nodes_are_brought_out(self):
        text = hand.brought_out(CELLS)
        self.assertIn(".subckt sa_latch CLK INP INN OUTP OUTN VDD VSS dp dn tail\n", text)

    def test_missing_inner_node_raises(self):
        with self.assertRaises(ValueError):
            hand.brought_out(CELLS.replace("CLK__c dn VDD__f", "CLK__c dn__b VDD__f"))

    def test_missing_subcircuit_raises(self):
        with self.assertRaises(ValueError):
            hand.brought_out(CELLS.replace(".subckt sa_latch", ".subckt other"))

    def test_wiring_is_removed(self):
        text = hand.without_wiring(CELLS)
        self.assertNotIn("Cw1", text)
        self.assertIn("Rw1", text)
        with self.assertRaises(ValueError):
            hand.without_wiring(text)

    def test_switch_of_outn(self):
        settings = hand.switch_settings(CELLS)
        self.assertAlmostEqual(settings["switch_w"], 0.84)
        self.assertAlmostEqual(settings["switch_ad"], 0.2394)

    def test_missing_group_raises(self):
        with self.assertRaisesRegex(ValueError, "no devices of"):
            hand.device_groups(CELLS)

    def test_unknown_device_raises(self):
        line = "X30 OUTN__a dp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        with self.assertRaisesRegex(ValueError, "has no group"):
            hand.device_groups(CELLS.replace(".ends", line + ".ends"))

    def test_wiring_pairs_sum_by_net(self):
        pairs = hand.pair_wiring(CELLS)
        self.assertAlmostEqual(pairs[frozenset({"DP", "TAIL"})], 0.401893)

    def test_bench_split_and_edge(self):
        split, edge = hand.bench_settings((ROOT / "benches" / "transient.sp").read_text())
        self.assertAlmostEqual(split, 0.02)
        self.assertAlmostEqual(edge, 100e-12)

    def test_bench_without_split_raises(self):
        text = (ROOT / "benches" / "transient.sp").read_text().replace("{vdd - 0.02}", "{vdd}")
        with self.assertRaises(ValueError):
            hand.bench_settings(text)

    def test_deck_without_cells_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.sp").write_text("* title\n.param vdd=1.8\n.end\n")
            with self.assertRaises(hand.ProbeFailure):
                hand.Simulator(Path(folder), Path(folder))


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

class Arithmetic(unittest.TestCase):

    def test_split_of_the_earlier_drawing(self):
        self.assertAlmostEqual(hand.integration_split(1.35e-3, 379e-6, 0.02, 0.89), 0.1268, places=4)

    def test_common_mode_time_of_the_earlier_drawing(self):
        self.assertAlmostEqual(hand.common_mode_time(16.5, 17.2, 0.66, 321e-6) * 1e12, 138.6, places=1)

    def test_integration_charge_and_end(self):
        charge = hand.integration_charge(16.5, 0.5, 7.43, 0.89, 1.10)
        self.assertAlmostEqual(charge, 23.6754, places=4)
        self.assertAlmostEqual(hand.integration_end(23.7, 10.0, 379e-6, 100e-12) * 1e12, 86.1, places=1)

    def test_charge_inside_the_edge_raises(self):
        with self.assertRaises(ValueError):
            hand.integration_end(9.0, 10.0, 379e-6, 100e-12)

    def test_edge_charge(self):
        self.assertAlmostEqual(hand.edge_charge(1.8e-4, 100e-12, 1.8), 1e-14)

    def test_regeneration(self):
        self.assertAlmostEqual(hand.regeneration_time(52e-12, 0.127, 0.239) * 1e12, 32.9, places=1)
        with self.assertRaises(ValueError):
            hand.regeneration_time(52e-12, 0.25, 0.239)

    def test_effective_tau_inverts_regeneration(self):
        seconds = hand.regeneration_time(60e-12, 0.1, 0.3)
        self.assertAlmostEqual(hand.effective_tau(seconds, 0.1, 0.3), 60e-12)

    def test_reset_integrals(self):
        ohm, seconds = hand.reset_integrals([100e-6, 50e-6], [10.0, 20.0], 1.0)
        self.assertAlmostEqual(ohm, 0.5 / 100e-6 + 0.5 / 50e-6)
        self.assertAlmostEqual(seconds, 0.5 * 10e-15 / 100e-6 + 0.5 * 20e-15 / 50e-6)

    def test_reset_without_current_raises(self):
        with self.assertRaises(ValueError):
            hand.reset_integrals([100e-6, 0.0], [10.0, 20.0], 1.0)
        with self.assertRaises(ValueError):
            hand.reset_integrals([100e-6], [10.0, 20.0], 1.0)

    def test_energy_and_ratio(self):
        self.assertAlmostEqual(hand.node_energy(17.25, 1.8, 1.8), 55.89)
        self.assertAlmostEqual(hand.ratio(164.9, 164.4), 164.9 / 164.4)
        with self.assertRaises(ValueError):
            hand.ratio(1.0, 0.0)
        with self.assertRaises(ValueError):
            hand.mean([])
        self.assertTrue(math.isclose(hand.mean([1.0, 2.0]), 1.5))


if __name__ == "__main__":
    unittest.main()
