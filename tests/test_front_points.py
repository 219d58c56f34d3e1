# ============================================================================
# test_front_points.py  Point choice and reports of scripts/front_points.py
# ============================================================================

import contextlib
import importlib.util
import io
import json
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "front_points.py"
CASES  = ROOT / "tests" / "cases" / "front"
SPEC   = importlib.util.spec_from_file_location("front_points", SCRIPT)
front_points = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(front_points)


def lines_of(case):
    """Comment, header and rows of a case file."""
    lines = (CASES / case).read_text().splitlines()
    return lines[0], lines[1], lines[2:]


def tail_widths(chosen):
    return {name: point["sizes"]["tail"][0] for name, point in chosen.items()}


def rows_of(chosen):
    return {name: point["row"] for name, point in chosen.items()}


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, comment, header, rows, name="front.csv"):
        path = Path(self.folder.name) / name
        path.write_text("\n".join([comment, header, *rows]) + "\n")
        return path

    def assertRefused(self, path):
        """read_front and the command line both refuse the file and name it."""
        with self.assertRaises(front_points.FrontError) as caught:
            front_points.read_front(path)
        self.assertIn(str(path), str(caught.exception))
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
            status = front_points.main(["choose", "--front", str(path), "--out", self.folder.name + "/out"])
        self.assertNotEqual(status, 0)
        self.assertIn(str(path), stderr.getvalue())
        self.assertFalse((Path(self.folder.name) / "out").exists())


# ----------------------------------------------------------------------------
# Choice of points
# ----------------------------------------------------------------------------

class Choice(Folder):

    def test_unequal_values(self):
        chosen = front_points.choose(front_points.read_front(CASES / "five_points.csv"))
        self.assertEqual(rows_of(chosen), {"least_energy": 2, "middle": 4, "fastest": 3})
        self.assertEqual(tail_widths(chosen), {"least_energy": 0.42, "middle": 0.9, "fastest": 2.0})

    def test_unequal_values_reversed(self):
        comment, header, rows = lines_of("five_points.csv")
        path = self.write(comment, header, rows[::-1])
        chosen = front_points.choose(front_points.read_front(path))
        self.assertEqual(rows_of(chosen), {"least_energy": 4, "middle": 2, "fastest": 3})
        self.assertEqual(tail_widths(chosen), {"least_energy": 0.42, "middle": 0.9, "fastest": 2.0})

    def test_ties_go_to_the_earlier_row(self):
        chosen = front_points.choose(front_points.read_front(CASES / "ties.csv"))
        self.assertEqual(rows_of(chosen), {"least_energy": 2, "middle": 1, "fastest": 1})

    def test_ties_go_to_the_earlier_row_reversed(self):
        comment, header, rows = lines_of("ties.csv")
        path = self.write(comment, header, rows[::-1])
        chosen = front_points.choose(front_points.read_front(path))
        self.assertEqual(rows_of(chosen), {"least_energy": 2, "middle": 3, "fastest": 1})
        self.assertEqual(tail_widths(chosen), {"least_energy": 0.9, "middle": 0.8, "fastest": 1.0})

    def test_one_row(self):
        comment, header, rows = lines_of("five_points.csv")
        chosen = front_points.choose(front_points.read_front(self.write(comment, header, rows[:1])))
        self.assertEqual(rows_of(chosen), {"least_energy": 1, "middle": 1, "fastest": 1})

    def test_two_rows(self):
        # the middle of two points is the one of greater energy
        comment, header, rows = lines_of("five_points.csv")
        chosen = front_points.choose(front_points.read_front(self.write(comment, header, rows[:2])))
        self.assertEqual(rows_of(chosen), {"least_energy": 2, "middle": 1, "fastest": 1})

    def test_columns_are_found_by_name(self):
        comment, header, rows = lines_of("five_points.csv")
        header = "noise_uv_tt," + header
        rows = [f"{index}.5," + row for index, row in enumerate(rows)]
        chosen = front_points.choose(front_points.read_front(self.write(comment, header, rows)))
        self.assertEqual(rows_of(chosen), {"least_energy": 2, "middle": 4, "fastest": 3})

    def test_design_file_holds_the_sizes(self):
        point = front_points.read_front(CASES / "five_points.csv")[3]
        design = tomllib.loads(front_points.design_text("middle", point, 5, "front.csv"))
        self.assertEqual(design["cell"], "sa_latch")
        self.assertEqual(design["tail"], {"finger_width_um": 0.9, "fingers": 2, "length_um": 0.15})
        self.assertEqual(design["latch_n"], {"finger_width_um": 1.2, "fingers": 1, "length_um": 0.15})
        self.assertEqual(design["latch_p"]["length_um"], 0.16)

    def test_command_writes_three_design_files(self):
        out = Path(self.folder.name) / "out"
        stdout = io.StringIO()
        with contextlib.redirect_stdout(stdout):
            status = front_points.main(["choose", "--front", str(CASES / "five_points.csv"), "--out", str(out)])
        self.assertEqual(status, 0)
        self.assertIn("middle: row 4 of 5", stdout.getvalue())
        for name in front_points.POINTS:
            self.assertTrue((out / name / "design.toml").is_file())


# ----------------------------------------------------------------------------
# Bad fronts
# ----------------------------------------------------------------------------

class BadFront(Folder):

    def test_missing_file(self):
        self.assertRefused(Path(self.folder.name) / "nofront.csv")

    def test_missing_column(self):
        comment, header, rows = lines_of("five_points.csv")
        names = header.split(",")
        place = names.index(front_points.DELAY)
        drop = lambda line: ",".join(field for index, field in enumerate(line.split(",")) if index != place)
        self.assertRefused(self.write(comment, drop(header), [drop(row) for row in rows]))

    def test_missing_size_column(self):
        comment, header, rows = lines_of("five_points.csv")
        self.assertRefused(self.write(comment, header.replace("reset_fingers", "reset_count"), rows))

    def test_garbled_energy(self):
        comment, header, rows = lines_of("five_points.csv")
        rows[2] = rows[2].replace("200.0", "2OO.0")
        self.assertRefused(self.write(comment, header, rows))

    def test_garbled_fingers(self):
        comment, header, rows = lines_of("five_points.csv")
        rows[0] = "0.6,2.5" + rows[0][len("0.6,2"):]
        self.assertRefused(self.write(comment, header, rows))

    def test_infinite_delay(self):
        comment, header, rows = lines_of("five_points.csv")
        rows[4] = rows[4].replace(",0.3,", ",inf,")
        self.assertRefused(self.write(comment, header, rows))

    def test_short_row(self):
        comment, header, rows = lines_of("five_points.csv")
        rows[1] = rows[1].rsplit(",", 3)[0]
        self.assertRefused(self.write(comment, header, rows))

    def test_empty_front(self):
        comment, header, rows = lines_of("five_points.csv")
        self.assertRefused(self.write(comment, header, []))

    def test_no_header(self):
        self.assertRefused(self.write("# nothing else", "", []))


# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------

class Report(Folder):

    def report(self, verdict="PARTIAL", not_run=("rebuilt",), spec=None):
        spec = spec or [{"name": "energy", "status": "pass"},
                        {"name": "noise_sigma", "status": "fail", "pending": "no noise bench yet"}]
        checks = {"drc":   {"status": "pass", "items": [{"name": "sa_latch", "status": "pass"}]},
                  "spec":  {"status": "open", "items": spec},
                  "goals": {"status": "n/a", "items": []}}
        path = Path(self.folder.name) / "report.json"
        path.write_text(json.dumps({"verdict": verdict, "not_run": list(not_run), "checks": checks}))
        return path

    def test_open_items_are_listed(self):
        self.assertEqual(front_points.judge_report(self.report()), ["spec:noise_sigma"])

    def test_failed_verdict_is_refused(self):
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(self.report(verdict="FAIL"))

    def test_row_not_pending_is_refused(self):
        spec = [{"name": "alternating_wrong", "status": "fail"}]
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(self.report(spec=spec))

    def test_another_check_left_out_is_refused(self):
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(self.report(not_run=("rebuilt", "spec")))
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(self.report(not_run=()))

    def test_missing_or_garbled_report_is_refused(self):
        path = Path(self.folder.name) / "report.json"
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(path)
        path.write_text("{\"verdict\": ")
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(path)
        path.write_text("{}")
        with self.assertRaises(front_points.FrontError):
            front_points.judge_report(path)


if __name__ == "__main__":
    unittest.main()
