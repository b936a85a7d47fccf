# Datasheet table from sign-off figures

import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Table(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.signoff = Path(folder.name)
        for name in ("roamod", "output_stage", "tail_dac"):
            self.place(name, f"datasheet_values_{name}.csv")

    def place(self, name, case):
        (self.signoff / name / "spec").mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, self.signoff / name / "spec" / "values.csv")

    def text(self, pending="datasheet_pending.txt"):
        configurations = {name: datasheet_table.read_values(self.signoff / name / "spec" / "values.csv")
                          for name in datasheet_table.VIEWS}
        return datasheet_table.table(configurations, datasheet_table.read_pending(CASES / pending), "R0")

    def cells(self, text, parameter):
        lines = text.splitlines()
        start = lines.index(f"   * - {parameter}")
        return [line.strip()[2:] for line in lines[start + 1:start + 10]]

    def test_least_typical_greatest(self):
        cells = self.cells(self.text(), "Vertical eye opening, 25 Gb/s PRBS7")
        self.assertEqual(cells[1:4], ["61.5 (fast_hot)", "68.2", "70.1 (slow_cold)"])
        self.assertEqual(cells[7:], ["extracted core", "R0"])

    def test_worst_in_both_orders(self):
        cells = self.cells(self.text(), "Modulation current after trim")
        self.assertEqual(cells[1:4], ["5.875 (slow_hot sample 2)", "", "6.125 (slow_cold sample 6)"])
        cells = self.cells(self.text(), "Output stage bandwidth, block alone")
        self.assertEqual(cells[1:4], ["26.2 (slow_hot)", "29.0", "29.0 (typ)"])
        self.assertEqual(cells[7], "extracted")

    def test_pending_row(self):
        cells = self.cells(self.text(), "Model against transistors, modulation current")
        self.assertEqual(cells[1], "not measured")
        self.assertEqual(cells[6], "not run")
        self.assertEqual(cells[7], "pending")

    def test_missing_row_fails(self):
        with self.assertRaises(datasheet_table.TableError) as caught:
            self.text(pending="datasheet_values_tail_dac.csv")
        self.assertIn("row model_mod of roamod has no figure and is not pending", str(caught.exception))

    def test_missing_file_fails(self):
        (self.signoff / "tail_dac" / "spec" / "values.csv").unlink()
        with self.assertRaises(datasheet_table.TableError) as caught:
            self.text()
        self.assertIn("is missing", str(caught.exception))

    def test_garbled_value_fails(self):
        self.place("roamod", "datasheet_values_garbled.csv")
        with self.assertRaises(datasheet_table.TableError) as caught:
            self.text()
        self.assertIn("has the value '6x.5', not a number", str(caught.exception))

    def test_short_line_fails(self):
        self.place("roamod", "datasheet_values_short.csv")
        with self.assertRaises(datasheet_table.TableError) as caught:
            self.text()
        self.assertIn("line 2 has 3 fields, not 5", str(caught.exception))

    def test_trim_spread_by_corner(self):
        self.place("roamod", "datasheet_values_trim.csv")
        configurations = {"roamod": datasheet_table.read_values(self.signoff / "roamod" / "spec" / "values.csv")}
        lines = datasheet_table.trim_table(configurations, "R0").splitlines()
        start = lines.index("   * - slow_hot")
        self.assertEqual(lines[start + 1:start + 5], ["     - 5.770 to 5.830 (2 samples)", "     - 5.970 to 6.030 (2 samples)",
                                                      "     - 1.470 to 1.530 (2 samples)", "     - R0"])
        start = lines.index("   * - fast_cold")
        self.assertEqual(lines[start + 2], "     - 5.960 to 6.040 (2 samples)")

    def test_trim_corner_missing_fails(self):
        configurations = {"roamod": datasheet_table.read_values(self.signoff / "roamod" / "spec" / "values.csv")}
        with self.assertRaises(datasheet_table.TableError) as caught:
            datasheet_table.trim_table(configurations, "R0")
        self.assertIn("row mod_untrimmed has no figure at slow_cold", str(caught.exception))

    def test_margin_column(self):
        cells = self.cells(self.text(), "Vertical eye opening, 25 Gb/s PRBS7")
        self.assertEqual(cells[5:7], ["at least 60", "+1.5 (+2.5%)"])
        cells = self.cells(self.text(), "Modulation current before trim")
        self.assertEqual(cells[5:7], ["printed only", "no limit"])


class Margin(unittest.TestCase):
    def test_known_answer_above_a_min(self):
        entries = [("typ", 68.25, "%"), ("fast_hot", 61.5, "%")]
        self.assertEqual(datasheet_table.margin_text(entries, ("60", None), "{:.1f}"), "+1.5 (+2.5%)")

    def test_only_a_max(self):
        entries = [("fast_hot", 1.41, "V"), ("slow_hot", 1.189, "V")]
        self.assertEqual(datasheet_table.margin_text(entries, (None, "1.5"), "{:.3f}"), "+0.090 (+6.0%)")

    def test_negative_max(self):
        entries = [("typ", -14.5, "dB"), ("fast_cold", -12.0, "dB")]
        self.assertEqual(datasheet_table.margin_text(entries, (None, "-10", "stretch"), "{:.1f}"), "+2.0 (+20.0%)")

    def test_outside_a_limit_is_negative(self):
        entries = [("typ", 0.2797, "V"), ("slow_hot", 0.266, "V")]
        self.assertEqual(datasheet_table.margin_text(entries, ("0.40", None), "{:.3f}"), "-0.134 (-33.5%)")

    def test_nearer_limit_in_both_orders(self):
        near_max = [("typ sample 1", 47.0, "%"), ("slow_hot sample 2", 53.5, "%")]
        near_min = [("typ sample 1", 52.0, "%"), ("slow_hot sample 2", 46.0, "%")]
        for entries, answer in ((near_max, "+1.5 (+2.7%)"), (near_min, "+1.0 (+2.2%)")):
            for order in (entries, entries[::-1]):
                self.assertEqual(datasheet_table.margin_text(order, ("45", "55"), "{:.1f}"), answer)

    def test_missing_figure_is_not_run(self):
        self.assertEqual(datasheet_table.margin_text([], ("60", None), "{:.1f}"), "not run")
        self.assertEqual(datasheet_table.margin_text(None, ("60", None), "{:.1f}"), "not run")

    def test_limit_words(self):
        self.assertEqual([datasheet_table.limit_text(limits) for limits in
                          (("0.40", None), (None, "0.1", "out of reach"), ("45", "55"), (None, None))],
                         ["at least 0.40", "at most 0.1 (out of reach)", "45 to 55", "printed only"])


def configuration_rows(path):
    """Return {row: spec} of a signoff configuration and the files it includes."""
    settings = tomllib.loads((ROOT / path).read_text())
    includes = settings.get("include", [])
    rows = {}
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(configuration_rows(include))
    rows.update({spec["name"]: spec for spec in settings.get("spec", [])})
    return rows


class Limits(unittest.TestCase):
    def test_rows_follow_the_configurations(self):
        for configuration in datasheet_table.VIEWS:
            print(f"  comparing signoff/{configuration}.toml", flush=True)
            rows = configuration_rows(f"signoff/{configuration}.toml")
            for owner, name, _, _, _, limits, *_ in datasheet_table.ROWS:
                if owner != configuration:
                    continue
                with self.subTest(row=name):
                    low, high = (None if value is None else float(value) for value in limits[:2])
                    self.assertEqual((low, high), (rows[name].get("min"), rows[name].get("max")))


if __name__ == "__main__":
    unittest.main()
