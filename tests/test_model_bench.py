# Model bench failures

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Failures(unittest.TestCase):
    def run_bench(self, header, netlist):
        with tempfile.TemporaryDirectory() as folder:
            printed, progress = io.StringIO(), io.StringIO()
            arguments = ["--header", str(header), "--netlist", str(netlist), "--folder", folder, "--root", str(ROOT)]
            with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(progress):
                code = bench.main(arguments)
        print(progress.getvalue().splitlines()[-1], flush=True)
        return code, printed.getvalue(), progress.getvalue()

    def test_missing_header(self):
        code, printed, progress = self.run_bench(CASES / "model_header_absent.sp", CASES / "model_driver_wires.sp")
        self.assertEqual(code, 1)
        self.assertEqual(printed, "")
        self.assertIn("model_header_absent.sp is missing", progress)

    def test_block_run_that_fails(self):
        # The netlist holds none of the blocks, so ngspice stops on the first block deck
        code, printed, progress = self.run_bench(CASES / "model_header.sp", CASES / "model_driver_wires.sp")
        self.assertEqual(code, 1)
        self.assertEqual(printed, "")
        self.assertIn("failed: tail.sp", progress)
