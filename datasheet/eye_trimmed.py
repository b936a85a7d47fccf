# Eye after trim on the transistor netlist

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from trim import measurement, procedure
from trim.bench import corner_parser, corner_settings, report_trim, run_timed
from trim.ngspice import NgspiceTester, TesterError, printed_lines

FIGURES = ("crossing_pct", "vertical_pct", "amplitude_ma")
INCLUDE_LINE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class EyeError(Exception):
    pass


def progress(text):
    print(f"eye_trimmed: {text}", file=sys.stderr, flush=True)


def eye_deck(template, header, netlist, root, mod, bias):
    """Return the eye deck with the corner's header and cells, absolute includes and the trimmed codes."""
    root = Path(root).resolve()
    fixture = root / "benches" / "fixture.sp"
    lines = template.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise EyeError("the eye deck has no title line")
    deck = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]

    # Resolve every include against the root, and set the codes right after the fixture's own
    fixtures = 0
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if not match:
            deck.append(line)
            continue
        path = Path(match[2]) if Path(match[2]).is_absolute() else root / match[2]
        if not path.is_file():
            raise EyeError(f"the eye deck includes {path}, which is missing")
        deck.append(f"{match[1]}{path}")
        if path.resolve() == fixture:
            fixtures += 1
            deck.append(f".param modcode={mod} biascode={bias}")
    if fixtures != 1:
        raise EyeError(f"the eye deck includes {fixture} {fixtures} times, not once")
    return "\n".join(deck) + "\n"


def read_figures(text):
    """Return the eye figures from the printed 'name = value' lines of scripts/eye.tcl."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise EyeError(f"the eye measurement printed '{line.strip()}', not a number") from None
        if not math.isfinite(value):
            raise EyeError(f"the eye measurement printed '{line.strip()}'")
        if match[1] in figures:
            raise EyeError(f"the eye measurement printed {match[1]} twice")
        figures[match[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise EyeError(f"the eye measurement printed no {', '.join(missing)}")
    return figures


def trim_part(common):
    """Trim at the trim conditions and return the result."""
    progress(f"trimming at {procedure.TRIM_SUPPLY_V:g} V and {procedure.TRIM_TEMPERATURE_C:g} C")
    with NgspiceTester(temperature_c=procedure.TRIM_TEMPERATURE_C, supply_v=procedure.TRIM_SUPPLY_V,
                       override=True, label="trim", report=progress, **common) as tester:
        result = procedure.Trim(tester, report=progress).run()
    report_trim(result, progress)
    return result


def run_eye(folder, deck, root):
    """Simulate the eye deck in the folder and return the figures of scripts/eye.tcl."""
    folder = Path(folder).resolve()
    (folder / "eye.sp").write_text(deck)
    for stale in ("eye.dat", "eye.par", "vce.dat"):
        (folder / stale).unlink(missing_ok=True)

    # Simulate on one thread
    progress(f"simulating the eye in {folder / 'eye.sp'}")
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(folder / "eye.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "eye.sp"], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "eye.log").read_text(errors="replace")
    try:
        printed_lines(text)
    except TesterError as error:
        raise EyeError(f"{error} in the eye run; see {folder / 'eye.log'}") from None
    if status != 0:
        raise EyeError(f"ngspice ended with exit code {status} in the eye run; see {folder / 'eye.log'}")

    # Measure it
    measured = subprocess.run(["tclsh", str(Path(root).resolve() / "scripts" / "eye.tcl"), str(folder)],
                              capture_output=True, text=True)
    (folder / "eye_measure.log").write_text(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        raise EyeError(f"the eye measurement failed: {measured.stderr.strip()}")
    return read_figures(measured.stdout)


def run(arguments):
    folder, header, netlist, _, _ = corner_settings(arguments)
    root = Path(arguments.root).resolve()

    # Trim, then run the eye at the corner with the trimmed codes
    result = trim_part({"folder": folder, "header": header, "netlist": netlist, "root": root})
    template = root / "benches" / "eye.sp"
    if not template.is_file():
        raise EyeError(f"{template} is missing")
    deck = eye_deck(template.read_text(), header, netlist, root, result.mod_code, result.bias_code)
    figures = run_eye(folder, deck, root)

    print(f"mod_code = {result.mod_code}")
    print(f"bias_code = {result.bias_code}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}", flush=True)


def main(argv=None):
    parser = corner_parser("python3 -m datasheet.eye_trimmed", "Trim the driver at 3.3 V and 27 C, then run the "
                                                              "25 Gb/s eye at the trimmed codes at one corner.")
    arguments = parser.parse_args(argv)
    return run_timed(run, arguments, (EyeError, TesterError, procedure.TrimError, measurement.MeasurementError),
                     progress)


if __name__ == "__main__":
    sys.exit(main())
