# Mismatch statistics: rows, values and the worst sample

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import mismatch_stats  # noqa: E402

CONFIG = """include = "signoff/roamod.toml"

[[spec]]
name = "crossing_spread"
figure = "eye.crossing_pct"
min = 45
max = 55
unit = "%"
stretch = true
samples = 100
corners = ["slow_hot"]

[[spec]]
name = "low_trimmed_spread"
figure = "trim.low_trimmed_ma"
min = 1.35
max = 1.65
unit = "mA"
stretch = true
samples = 100
corners = ["slow_cold"]
"""

HEADER = "row,where,value,unit,netlist\n"


def values_text(row, corner, numbers, unit):
    lines = [f"{row},{corner} sample {index},{value},{unit},schematic" for index, value in enumerate(numbers, 1)]
    return "\n".join(lines) + "\n"


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        (self.path / "mismatch.toml").write_text(CONFIG)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return str(self.path / name)

    def run_main(self, count, *files, config="mismatch.toml"):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = mismatch_stats.main(["--config", str(self.path / config), "--samples", str(count), *files])
        return code, output.getvalue(), errors.getvalue()

    def good_files(self, crossing=(50, 52, 54), low=(1.5, 1.4, 1.6)):
        eye = self.write("eye.csv", HEADER + "crossing,slow_hot,53.1,%,schematic\n"
                         + values_text("crossing", "slow_hot", [51, 52, 53], "%")
                         + values_text("crossing_spread", "slow_hot", crossing, "%"))
        trim = self.write("trim.csv", HEADER + values_text("low_trimmed_spread", "slow_cold", low, "mA"))
        return eye, trim


class Known(Files):
    def test_mean_and_sigma(self):
        code, output, _ = self.run_main(3, *self.good_files())
        self.assertEqual(code, 0)
        lines = output.splitlines()
        row = lines.index("   * - crossing_spread")
        self.assertEqual(lines[row + 1:row + 9], ["     - slow_hot", "     - 3", "     - 52.0000", "     - 2.0000",
                                                  "     - 54.0000", "     - 3", "     - 45 to 55", "     - %"])

    def test_trim_row(self):
        code, output, _ = self.run_main(3, *self.good_files())
        self.assertEqual(code, 0)
        lines = output.splitlines()
        row = lines.index("   * - low_trimmed_spread")
        self.assertEqual(lines[row + 3:row + 7], ["     - 1.5000", "     - 0.1000", "     - 1.4000", "     - 2"])

    def test_progress(self):
        _, _, errors = self.run_main(3, *self.good_files())
        self.assertIn("crossing_spread at slow_hot: mean 52.0000, sigma 2.0000, worst 54.0000 (sample 3)", errors)


class Worst(Files):
    def worst(self, crossing):
        code, output, _ = self.run_main(len(crossing), *self.good_files(crossing, [1.5] * len(crossing)))
        self.assertEqual(code, 0)
        lines = output.splitlines()
        row = lines.index("   * - crossing_spread")
        return lines[row + 5], lines[row + 6]

    def test_low_outlier_in_both_orders(self):
        self.assertEqual(self.worst([53.0, 46.0, 50.0]), ("     - 46.0000", "     - 2"))
        self.assertEqual(self.worst([50.0, 46.0, 53.0]), ("     - 46.0000", "     - 2"))

    def test_high_outlier_in_both_orders(self):
        self.assertEqual(self.worst([54.5, 46.0]), ("     - 54.5000", "     - 1"))
        self.assertEqual(self.worst([46.0, 54.5]), ("     - 54.5000", "     - 2"))

    def test_outside_the_window(self):
        self.assertEqual(self.worst([56.0, 44.5, 50.0]), ("     - 56.0000", "     - 1"))


class Broken(Files):
    def assertFails(self, message, count, *files, config="mismatch.toml"):
        code, output, errors = self.run_main(count, *files, config=config)
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn(message, errors)

    def test_missing_values(self):
        eye, _ = self.good_files()
        self.assertFails("trim.csv.gone is missing", 3, eye, str(self.path / "trim.csv.gone"))

    def test_missing_config(self):
        self.assertFails("nothing.toml is missing", 3, *self.good_files(), config="nothing.toml")

    def test_garbled_value(self):
        eye, trim = self.good_files()
        self.write("trim.csv", HEADER + "low_trimmed_spread,slow_cold sample 1,1.5,mA,schematic\n"
                   "low_trimmed_spread,slow_cold sample 2,1.4x,mA,schematic\n"
                   "low_trimmed_spread,slow_cold sample 3,1.6,mA,schematic\n")
        self.assertFails("'1.4x', not a number", 3, eye, trim)

    def test_nan_value(self):
        eye, _ = self.good_files()
        trim = self.write("trim.csv", HEADER + values_text("low_trimmed_spread", "slow_cold", [1.5, "nan", 1.6], "mA"))
        self.assertFails("the value 'nan'", 3, eye, trim)

    def test_garbled_header(self):
        eye, _ = self.good_files()
        trim = self.write("trim.csv", "row;where;value\n")
        self.assertFails("does not start with the header", 3, eye, trim)

    def test_short_line(self):
        eye, _ = self.good_files()
        trim = self.write("trim.csv", HEADER + "low_trimmed_spread,slow_cold sample 1,1.5\n")
        self.assertFails("line 2 has 3 fields, not 5", 3, eye, trim)

    def test_missing_sample(self):
        eye, trim = self.good_files()
        self.assertFails("missing [4]", 4, eye, trim)

    def test_repeated_sample(self):
        eye, trim = self.good_files()
        self.assertFails("repeats sample 1 of low_trimmed_spread", 3, eye, trim, trim)

    def test_row_without_values(self):
        eye, _ = self.good_files()
        self.assertFails("row low_trimmed_spread has no sample at slow_cold", 3, eye)

    def test_wrong_corner(self):
        eye, _ = self.good_files()
        trim = self.write("trim.csv", HEADER + values_text("low_trimmed_spread", "fast_hot", [1.5, 1.4, 1.6], "mA"))
        self.assertFails("no sample at slow_cold", 3, eye, trim)

    def test_one_sample(self):
        self.assertFails("at least 2 samples", 1, *self.good_files())

    def test_garbled_config(self):
        self.write("broken.toml", "[[spec]\nname = \n")
        self.assertFails("can't be read", 3, *self.good_files(), config="broken.toml")


if __name__ == "__main__":
    unittest.main()
