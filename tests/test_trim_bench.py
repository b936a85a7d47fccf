# Trim bench figures

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def standin(mod, bias, temperature_c, supply_v):
    high = (6.44 + 0.14 * bias) * (1 + 0.001 * (temperature_c - 27))
    modulation = (4.36 + 0.1 * mod) * (1 + 0.002 * (temperature_c - 27)) * (1 + 0.1 * (supply_v - 3.3))
    return modulation, high - modulation


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_bench(self, *extra, header="trim_standin_header.sp", environment=None):
        arguments = ["--netlist", str(CASES / "trim_standin_cells.sp"), "--folder", self.folder.name,
                     "--root", str(ROOT), "--driver", str(CASES / "trim_standin_driver.sp"), *extra]
        if header:
            arguments += ["--header", str(CASES / header)]
        printed, progress = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment or {}), \
                contextlib.redirect_stdout(printed), contextlib.redirect_stderr(progress):
            code = bench.main(arguments)
        figures = {}
        for line in printed.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, progress.getvalue()

    def test_trimmed_at_27_c_and_measured_at_the_corner(self):
        code, figures, progress = self.run_bench("--vdd", "3.135", "--temp", "85")
        self.assertEqual(code, 0, progress)
        self.assertEqual((figures["mod_code"], figures["bias_code"]), (17, 8))
        untrimmed, _ = standin(15, 8, 85, 3.135)
        trimmed, low = standin(17, 8, 85, 3.135)
        self.assertAlmostEqual(figures["mod_untrimmed_ma"], untrimmed, places=3)
        self.assertAlmostEqual(figures["mod_trimmed_ma"], trimmed, places=3)
        self.assertAlmostEqual(figures["low_trimmed_ma"], low, places=3)
        self.assertIn("trimming at 3.3 V and 27 C", progress)

    def test_one_simulator_a_tester(self):
        code, figures, progress = self.run_bench("--vdd", "3.135", "--temp", "85")
        self.assertEqual(code, 0, progress)
        decks = sorted(path.name for path in Path(self.folder.name).glob("*.sp"))
        self.assertEqual(decks, ["corner.sp", "trim.sp"])
        self.assertEqual(progress.count("starting ngspice"), 2)

    def test_corner_at_the_trim_conditions(self):
        code, figures, progress = self.run_bench("--vdd", "3.3", "--temp", "27", header="trim_standin_header_trim.sp")
        self.assertEqual(code, 0, progress)
        self.assertEqual((figures["mod_code"], figures["bias_code"]), (17, 8))
        self.assertAlmostEqual(figures["mod_untrimmed_ma"], standin(15, 8, 27, 3.3)[0], places=3)
        self.assertAlmostEqual(figures["mod_trimmed_ma"], standin(17, 8, 27, 3.3)[0], places=3)
        self.assertAlmostEqual(figures["low_trimmed_ma"], standin(17, 8, 27, 3.3)[1], places=3)
        self.assertEqual(progress.count("starting ngspice"), 1)

    def test_corner_from_the_environment(self):
        code, figures, progress = self.run_bench(environment={"SIGNOFF_VDD": "3.135", "SIGNOFF_TEMP": "85"})
        self.assertEqual(code, 0, progress)
        self.assertAlmostEqual(figures["mod_trimmed_ma"], standin(17, 8, 85, 3.135)[0], places=3)

    def test_corner_that_the_header_does_not_give(self):
        code, figures, progress = self.run_bench("--vdd", "3.3", "--temp", "27")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("the header runs at 85 C and 3.135 V, not the corner's 27 C and 3.3 V", progress)

    def test_header_without_temperature(self):
        code, figures, progress = self.run_bench("--vdd", "3.135", "--temp", "85", header="trim_standin_header_no_temp.sp")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("sets the temperature 0 times, not once", progress)

    def test_no_header(self):
        code, figures, progress = self.run_bench("--vdd", "3.3", "--temp", "27", header=None,
                                                 environment={"SIGNOFF_HEADER": ""})
        self.assertEqual(code, 1)
        self.assertIn("give --header or set SIGNOFF_HEADER", progress)

    def test_missing_header(self):
        code, figures, progress = self.run_bench("--vdd", "3.3", "--temp", "27", header="trim_standin_header_absent.sp")
        self.assertEqual(code, 1)
        self.assertIn("trim_standin_header_absent.sp is missing", progress)

    def test_garbled_supply(self):
        code, figures, progress = self.run_bench("--vdd", "3.3V", "--temp", "27")
        self.assertEqual(code, 1)
        self.assertIn("not a number", progress)

    def test_refused_part(self):
        code, figures, progress = self.run_bench("--vdd", "3.3", "--temp", "27", header="trim_standin_header_fallback.sp")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("fell back to a transient one", progress)


if __name__ == "__main__":
    unittest.main(verbosity=2)
