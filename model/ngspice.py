# ngspice and OpenVAF runs of the model bench

import math
import re
import subprocess
from pathlib import Path

from trim.ngspice import simulator_environment

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|no such device|no such parameter|"
                   r"no circuit loaded|is not available or has zero length|measure .* failed|"
                   r"Could not find|can't find")
FALLBACK = "Transient op"
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# A block run takes about a second and the driver's short run under a minute; these only stop a stuck one
BLOCK_SECONDS = 600
TRANSIENT_SECONDS = 1800


class SimulationError(Exception):
    pass


def check_log(text, deck):
    """Raise SimulationError on an error line or an operating point that fell back to a transient one."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{deck.name}: ngspice printed '{line.strip()[:120]}'")
    if FALLBACK in text:
        raise SimulationError(f"{deck.name}: an operating point fell back to a transient one")


def run(deck, root, seconds, simulator="ngspice"):
    """Run one deck in batch mode in its own folder and return its log text."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as output:
            finished = subprocess.run([simulator, "-b", deck.name], cwd=deck.parent, stdout=output,
                                      stderr=subprocess.STDOUT, env=simulator_environment(deck.parent, root), timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice ran past {seconds} s; see {log}") from None
    except OSError as error:
        raise SimulationError(f"{deck.name}: ngspice can't be started ({error})") from None
    text = log.read_text(errors="replace")
    if finished.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice ended with exit code {finished.returncode}; see {log}")
    check_log(text, deck)
    return text


def read_results(path, names):
    """Read 'name = value' lines, each expected name exactly once, as finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: the results file is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"{path}: line {number} is not 'name = value': '{line.strip()[:60]}'")
        name = match[1].lower()
        if name in found:
            raise SimulationError(f"{path}: {name} is given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{path}: {name} is '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {name} is '{match[2]}', not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path}: no value of {', '.join(missing)}")
    return found


def compile_model(source, target, compiler="openvaf"):
    """Compile the Verilog-A model into target with OpenVAF."""
    target = Path(target)
    target.unlink(missing_ok=True)
    try:
        finished = subprocess.run([compiler, str(source), "-o", str(target)], capture_output=True, text=True,
                                  timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"openvaf can't compile {source} ({error})") from None
    (target.parent / "openvaf.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {source} with exit code {finished.returncode}; "
                              f"see {target.parent / 'openvaf.log'}")
