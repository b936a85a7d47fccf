# Datasheet table from sign-off figures

import shutil
import sys
import tempfile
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
        return [line.strip()[2:] for line in lines[start + 1:start + 9]]

    def test_least_typical_greatest(self):
        cells = self.cells(self.text(), "Vertical eye opening, 25 Gb/s PRBS7")
        self.assertEqual(cells[1:4], ["61.5 (fast_hot)", "68.2", "70.1 (slow_cold)"])
        self.assertEqual(cells[6:], ["extracted core", "R0"])

    def test_worst_in_both_orders(self):
        cells = self.cells(self.text(), "Modulation current after trim")
        self.assertEqual(cells[1:4], ["5.875 (slow_hot sample 2)", "", "6.125 (slow_cold sample 6)"])
        cells = self.cells(self.text(), "Output stage bandwidth, block alone")
        self.assertEqual(cells[1:4], ["26.2 (slow_hot)", "29.0", "29.0 (typ)"])
        self.assertEqual(cells[6], "extracted")

    def test_pending_row(self):
        cells = self.cells(self.text(), "Model against transistors, modulation current")
        self.assertEqual(cells[1], "not measured")
        self.assertEqual(cells[6], "pending")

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


if __name__ == "__main__":
    unittest.main()
