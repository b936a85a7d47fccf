# Model eye table

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import eyes  # noqa: E402


class Table(unittest.TestCase):
    def test_failures_stay_in_the_table(self):
        print("writing an eye table with a failed row", flush=True)
        rows = [{"corner": "typ", "gbps": 25, "vertical_pct": 70.1234, "horizontal_ui": 0.91, "crossing_pct": 50.2,
                 "amplitude_ma": 5.98, "cpu_s": 130.0, "result": "measured"},
                {"corner": "typ", "gbps": 32, "cpu_s": 120.0, "result": "failed: eye.tcl: bits must be 127"}]
        lines = eyes.table(rows).splitlines()
        self.assertEqual(len(lines), 4)
        self.assertEqual(lines[2], "| typ | 25 | 70.12 | 0.91 | 50.2 | 5.98 | 130.0 | measured |")
        self.assertEqual(lines[3], "| typ | 32 |  |  |  |  | 120.0 | failed: eye.tcl: bits must be 127 |")

    def test_deck_reads_the_include(self):
        deck = eyes.eye_deck(Path("header.spice"), Path("model.osdi"), ".model driver vcsel_driver_model",
                             Path("fixture.sp"), Path("prbs15.inc"), 32)
        self.assertIn(".include prbs15.inc", deck)
        self.assertIn(".param gbps=32", deck)
        self.assertIn('echo "bits 32767" >> eye.par', deck)

    def test_missing_include(self):
        with tempfile.TemporaryDirectory() as folder:
            progress = io.StringIO()
            with contextlib.redirect_stderr(progress):
                code = eyes.main([folder, "--root", str(ROOT)])
        self.assertEqual(code, 1)
        self.assertIn("prbs15.inc is missing", progress.getvalue())
