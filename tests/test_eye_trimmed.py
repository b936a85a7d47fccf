# Eye after trim: deck and figures

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import eye_trimmed  # noqa: E402

CASES = ROOT / "tests" / "cases"


def deck(case, mod=14, bias=5):
    return eye_trimmed.eye_deck((CASES / case).read_text(), "header.spice", "cells.spice", ROOT, mod, bias)


class Deck(unittest.TestCase):
    def test_header_cells_and_codes(self):
        lines = deck("eye_trimmed_deck.sp").splitlines()
        self.assertEqual(lines[0], "roamod test eye deck")
        self.assertEqual(lines[1], f".include {Path('header.spice').resolve()}")
        self.assertEqual(lines[2], f".include {Path('cells.spice').resolve()}")
        fixture = lines.index(f".include {ROOT / 'benches' / 'fixture.sp'}")
        self.assertEqual(lines[fixture + 1], ".param modcode=14 biascode=5")
        self.assertIn(f".include {ROOT / 'ip' / 'vcsel_driver.sp'}", lines)
        self.assertIn(f".include {ROOT / 'benches' / 'prbs7.inc'}", lines)
        self.assertEqual(lines[-1], ".end")

    def test_codes_in_both_orders(self):
        self.assertIn(".param modcode=3 biascode=12\n", deck("eye_trimmed_deck.sp", 3, 12))
        self.assertIn(".param modcode=12 biascode=3\n", deck("eye_trimmed_deck.sp", 12, 3))

    def test_no_fixture(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "fixture.sp 0 times"):
            deck("eye_trimmed_deck_no_fixture.sp")

    def test_two_fixtures(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "fixture.sp 2 times"):
            deck("eye_trimmed_deck_two_fixtures.sp")

    def test_missing_include(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "prbs9.inc, which is missing"):
            deck("eye_trimmed_deck_missing_include.sp")


class Figures(unittest.TestCase):
    def read(self, case):
        return eye_trimmed.read_figures((CASES / case).read_text())

    def test_good(self):
        figures = self.read("eye_trimmed_measure_good.txt")
        self.assertEqual((figures["crossing_pct"], figures["vertical_pct"], figures["amplitude_ma"]),
                         (53.8114, 68.086, 5.9976))

    def test_no_crossing(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "printed no crossing_pct"):
            self.read("eye_trimmed_measure_no_crossing.txt")

    def test_garbled(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "not a number"):
            self.read("eye_trimmed_measure_garbled.txt")

    def test_nan(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "amplitude_ma = nan"):
            self.read("eye_trimmed_measure_nan.txt")

    def test_empty(self):
        with self.assertRaisesRegex(eye_trimmed.EyeError, "printed no crossing_pct, vertical_pct, amplitude_ma"):
            eye_trimmed.read_figures("")


class Run(unittest.TestCase):
    def test_simulator_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = "roamod broken eye\n.include missing_cells.spice\n.tran 1p 10p\n.end\n"
            with self.assertRaisesRegex(eye_trimmed.EyeError, "in the eye run"):
                eye_trimmed.run_eye(folder, broken, ROOT)


if __name__ == "__main__":
    unittest.main()
