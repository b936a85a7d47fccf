# PRBS15 from the PRBS generator, for the model's long eyes

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "prbs.tcl"


def generate(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True)


def sequence(order):
    """Bits of the Tcl generator's period, read back through tclsh."""
    text = f"source {SCRIPT}; puts [join [prbs::sequence {order}] {{}}]"
    finished = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, check=True)
    return [int(bit) for bit in finished.stdout.strip()]


def runs(bits):
    """Longest circular run of each value."""
    start = next(index for index in range(len(bits)) if bits[index] != bits[index - 1])
    rotated = bits[start:] + bits[:start]
    longest = {0: 0, 1: 0}
    for match in re.finditer(r"0+|1+", "".join(map(str, rotated))):
        value = int(match[0][0])
        longest[value] = max(longest[value], len(match[0]))
    return longest


class Prbs15(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("reading the PRBS15 period from scripts/prbs.tcl", flush=True)
        cls.bits = sequence(15)

    def test_period_and_balance(self):
        self.assertEqual(len(self.bits), 32767)
        self.assertEqual(sum(self.bits), 16384)

    def test_recurrence(self):
        # x^15 + x^14 + 1: every bit is the XOR of the bits 15 and 14 before it, around the period
        count = len(self.bits)
        misses = [n for n in range(count) if self.bits[n] != self.bits[(n - 15) % count] ^ self.bits[(n - 14) % count]]
        self.assertEqual(misses, [])

    def test_no_shorter_period(self):
        # 32767 = 7 x 31 x 151, so a shorter period would divide one of these
        for period in (7 * 31, 7 * 151, 31 * 151):
            self.assertNotEqual(self.bits[period:] + self.bits[:period], self.bits, f"repeats after {period} bits")

    def test_longest_runs(self):
        self.assertEqual(self.bits[:15], [1] * 15)
        self.assertEqual(runs(self.bits), {0: 14, 1: 15})


class Output(unittest.TestCase):
    def test_prbs7_unchanged(self):
        print("writing PRBS7 and PRBS15 includes", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            plain = Path(folder) / "plain.inc"
            ordered = Path(folder) / "ordered.inc"
            self.assertEqual(generate(str(plain)).returncode, 0)
            self.assertEqual(generate("-order", "7", str(ordered)).returncode, 0)
            committed = (ROOT / "benches" / "prbs7.inc").read_bytes()
            self.assertEqual(plain.read_bytes(), committed)
            self.assertEqual(ordered.read_bytes(), committed)

    def test_prbs15_include(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "prbs15.inc"
            finished = generate("-order", "15", str(path))
            self.assertEqual(finished.returncode, 0, finished.stderr)
            self.assertIn("32799 bits written", finished.stdout)
            lines = path.read_text().splitlines()
        self.assertIn("PRBS15 data, x^15 + x^14 + 1", lines[1])
        self.assertIn("then 32767 measured bits", lines[1])

        # Check vdatap's levels after each edge against the preamble and the period
        bits = sequence(15)
        driven = bits[-32:] + bits
        source = lines[lines.index("vdatap sourcep 0 pwl(0 0"):lines.index("vdatan sourcen 0 pwl(0 0")]
        edges = [re.match(r"\+ \{tlead(?:\+(\d+)\*ui)?-tedge/2\} \S+ \{\S+\} (\S+)$", line) for line in source[1:-1]]
        self.assertTrue(all(edges))
        levels = {int(edge[1] or 0): float(edge[2]) for edge in edges}
        expected = {index: 0.15 if bit else -0.15 for index, bit in enumerate(driven)
                    if index == 0 or bit != driven[index - 1]}
        self.assertEqual(levels, expected)

    def test_unknown_order(self):
        finished = generate("-order", "9", "/dev/null")
        self.assertEqual(finished.returncode, 2)
        self.assertIn("the order must be one of 7 15", finished.stderr)
