# ngspice tester for the trim

import os
import re
import subprocess
from pathlib import Path

from .measurement import TITLE

SWEEP = "roamod sweep"
POINTS = "roamod points"
READY = "roamod ready"
DONE = "roamod done"
PROMPT = re.compile(r"^\s*ngspice \d+ -> ")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|no such device|no such parameter|"
                   r"no circuit loaded")

MOD_PINS = tuple(f"mod{bit}" for bit in reversed(range(5)))
BIAS_PINS = tuple(f"bias{bit}" for bit in reversed(range(4)))

# Levels of a rising BIAS pin as a share of the supply. The pin passes the inverter threshold, where the
# gate line's pass switch and its lift conduct together, in steps small enough to converge from the
# last point; a pin set straight to the supply is solved cold (design notes, items 32 and 45).
RAMP = (0.38, 0.42, 0.44, 0.46, 0.48, 0.51, 0.56)

# Share of the forced input current at each point from the balanced input on; the high state is read at
# point 5 and the low state at point 13. A measurement opens at -0.5 with the last codes.
STATES = (0, 0, 0.5, 0.5, 1, 1, 0.5, 0.5, 0, 0, -0.5, -0.5, -1, -1)
HIGH_POINT = 5
LOW_POINT = 13
OPENING = 4

# A measurement prints about 30 lines, so these bounds only stop a runaway simulator
LINE_LIMIT = 2000
MEASUREMENT_LIMIT = 64
POINT_LIMIT = OPENING + 2 * 5 + 2 * len(RAMP) + 2 * 4 + len(STATES)


class TesterError(Exception):
    pass


def simulator_environment(folder, root):
    """ngspice's environment on one thread, with a start-up file in the folder for runs outside signoff."""
    environment = os.environ | {"OMP_NUM_THREADS": "1"}

    # Write a start-up file for runs outside signoff, which supplies its own
    if "SPICE_USERINIT_DIR" not in environment:
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        if "PDK_ROOT" in environment:
            osdi = Path(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
            lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
        lines.append(f"setcs sourcepath = ( $sourcepath {root} )")
        (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return environment


def pin_code(prefix, bits, point):
    return " + ".join(f"{1 << bit}*(v({prefix}{bit})[{point}] gt v(vdd)[{point}]/2)" for bit in reversed(range(bits)))


def table(index, values):
    """A B-source expression that steps through values at whole numbers of an index expression."""
    expression = f"{values[-1]:g}"
    for number in reversed(range(len(values) - 1)):
        expression = f"({index} < {number + 0.5:g} ? {values[number]:g} : {expression})"
    return expression


def schedule_sources():
    """Sources that set the pins and the forced input currents from the index of the held sweep."""
    # Every expression reads only independent sources. A chain of B sources would carry each change
    # to the next link one Newton iteration late, and the pins would pass through wrong levels.
    phase = "(v(solve)-v(first))"
    step = "(v(solve)-v(first)-v(states))"
    rampstep = "(v(solve)-v(first)-v(rampstart))"
    ramp = f"({rampstep} < -0.5 ? 0 : {table(rampstep, [level for level in RAMP for _ in (0, 1)] + [1])})"
    state = f"({phase} < 1.5 ? -0.5 : ({step} < -0.5 ? 0 : {table(step, STATES)}))"
    lines = ["* measurement schedule, a function of the sweep index",
             "vfirst first 0 0",
             "vstates states 0 0",
             "vrampstart rampstart 0 0",
             "vparity parity 0 0",
             "vforcingp forcingp 0 0",
             "vforcingn forcingn 0 0",
             f"bforcep 0 inp i=v(forcingp)*{state}",
             f"bforcen 0 inn i=v(forcingn)*{state}"]

    # Each pin swaps between two sets of levels, so the set that a measurement alters is never the one in use
    lines.append("* code pins in the Norton form of the fixture's 1 kohm to a CMOS level")
    for pin in MOD_PINS + BIAS_PINS:
        lines += [f"va{pin} a{pin} 0 0",
                  f"vb{pin} b{pin} 0 0",
                  f"vswitch{pin} switch{pin} 0 0"]
        before = f"(v(parity) > 0.5 ? v(b{pin}) : v(a{pin}))"
        after = f"(v(parity) > 0.5 ? v(a{pin}) : v(b{pin}))"
        held = f"({phase} < v(switch{pin}) - 0.5 ? {before} : {after})"
        if pin in BIAS_PINS:
            held = f"({after} > {before} + 0.5 ? {ramp} : {held})"
        lines.append(f"bdrive{pin} 0 {pin} i={{vdd*1e-3}}*{held}")
    return lines


def deck(header, netlist, driver, fixture, temperature_c=None, supply_v=None, label="trim"):
    """The text of the circuit that one tester holds for all of its measurements."""
    lines = [f"roamod {label} tester",
             f".include {header}"]

    # Override the corner conditions after the header
    if temperature_c is not None:
        lines.append(f".temp {temperature_c:g}")
    if supply_v is not None:
        lines.append(f".param vdd={supply_v:g}")

    # Shunt every node with 1 Tohm, because the extraction leaves each rppd body a net with no DC path.
    # A point that fails from the last solution goes straight to gmin stepping, since a further cold
    # Newton run from the junction guesses never converged here.
    lines += [".options rshunt=1e12 noopiter",
              f".include {netlist}",
              f".include {driver}",
              f".include {fixture}",
              "xdata inp inn tester",
              "btemperature temperature_probe 0 v=temper",
              "vsolve solve 0 0",
              "rsolve solve 0 1k",
              *schedule_sources(),
              ".end"]
    return "\n".join(lines) + "\n"


# Every point is one step of a DC sweep of vsolve, and the sweep pauses once a measurement. A point starts
# from the last solution, where an op would start cold, and only a point that fails that way goes through
# gmin stepping and the transient fallback. ngspice starts a point from a line through the last two, so
# every level is solved twice before the next change.
def setup():
    """Commands that hand the pins and the forced currents to the schedule, before any measurement."""
    lines = ["set numdgt=10",
             "set noaskquit",
             "let forcedp = @i.xdata.iforcep[dc]",
             "let forcedn = @i.xdata.iforcen[dc]",
             "alter vforcingp dc = forcedp",
             "alter vforcingn dc = forcedn",
             "alter i.xdata.iforcep dc = 0",
             "alter i.xdata.iforcen dc = 0"]
    lines += [f"alter v{pin} dc = 0" for pin in MOD_PINS + BIAS_PINS]
    return lines


def levels(mod, bias):
    """{pin: 0 or 1} for a pair of codes."""
    found = {pin: mod >> int(pin[3:]) & 1 for pin in MOD_PINS}
    found.update({pin: bias >> int(pin[4:]) & 1 for pin in BIAS_PINS})
    return found


def schedule(last, codes):
    """Return ({pin: switch point}, ramp start, states start) for a step from the last codes (None at first)."""
    new = levels(*codes)
    old = levels(*last) if last else new
    switches = {pin: 0 for pin in new}
    point = OPENING

    # Raise the MOD pins, then drop them, so the tail never passes through a low code
    for rising in (True, False):
        moved = [pin for pin in MOD_PINS if new[pin] != old[pin] and new[pin] == rising]
        for pin in moved:
            switches[pin] = point
        point += 2 * bool(moved)

    # Drop the falling BIAS pins one at a time, then ramp the rising ones together
    for pin in BIAS_PINS:
        if new[pin] < old[pin]:
            switches[pin] = point
            point += 2
    ramp_start = point
    if any(new[pin] > old[pin] for pin in BIAS_PINS):
        point += 2 * len(RAMP)
    return switches, ramp_start, point


def commands(mod, bias, measurement_name, point, last=None, parity=0):
    """Commands that step the pins from the last codes and solve both static states, with the points they add."""
    switches, ramp_start, states_start = schedule(last, (mod, bias))
    count = states_start + len(STATES)
    high, low = point + states_start + HIGH_POINT, point + states_start + LOW_POINT

    # Load the new levels into the set not in use, then swap
    target = "a" if parity else "b"
    lines = [f"echo \"{TITLE}\" > {measurement_name}"]
    lines += [f"alter v{target}{pin} dc = {level}" for pin, level in levels(mod, bias).items()]
    if last is None:
        other = "b" if parity else "a"
        lines += [f"alter v{other}{pin} dc = {level}" for pin, level in levels(mod, bias).items()]
    lines += [f"alter vswitch{pin} dc = {switch}" for pin, switch in switches.items()]
    lines += [f"alter vfirst dc = {point}",
              f"alter vrampstart dc = {ramp_start}",
              f"alter vstates dc = {states_start}",
              f"alter vparity dc = {parity}",
              "delete all",
              f"stop when v(solve) > {point + count - 1.5:g}",
              f"echo \"{SWEEP}\"",
              f"dc vsolve 0 {POINT_LIMIT * MEASUREMENT_LIMIT} 1" if point == 0 else "resume",
              "let points = length(v(solve))",
              f"echo \"{POINTS} $&points\""]

    # Write both states
    lines += [f"let mod_code = {pin_code('mod', 5, high)}",
              f"let bias_code = {pin_code('bias', 4, high)}",
              f"let temperature_c = v(temperature_probe)[{high}]",
              f"let supply_v = v(vdd)[{high}]",
              f"let high_current_a = i(vlaser)[{high}]",
              f"let high_input_v = v(inp)[{high}] - v(inn)[{high}]",
              f"let low_current_a = i(vlaser)[{low}]",
              f"let low_input_v = v(inp)[{low}] - v(inn)[{low}]",
              f"echo \"mod = $&mod_code\" >> {measurement_name}",
              f"echo \"bias = $&bias_code\" >> {measurement_name}",
              f"print temperature_c supply_v high_current_a high_input_v low_current_a low_input_v >> {measurement_name}"]
    return lines, count


def printed_lines(text, task=""):
    """Return what ngspice printed, less the commands that pipe mode echoes, or raise on an error line."""
    printed = [line for line in text.splitlines() if not PROMPT.match(line)]
    errors = [line.strip() for line in printed if ERROR.search(line)]
    if errors:
        raise TesterError(f"ngspice printed '{errors[0][:120]}'{task}")
    return printed


def read_log(text, temperature_c, points=None):
    """Return whether a measurement fell back to a transient operating point, or raise TesterError."""
    printed = printed_lines(text)

    # Follow the sweep through the log
    started, fallback, temperatures, solved = False, False, [], None
    for line in printed:
        if line.startswith(SWEEP):
            started = True
        elif "Transient op" in line:
            if not started:
                raise TesterError("ngspice fell back to a transient operating point before the sweep")
            fallback = True
        elif line.startswith(POINTS):
            solved = line[len(POINTS):].strip()
        elif match := TEMPERATURE.search(line):
            value = float(match[1])
            if abs(value - temperature_c) > 1e-3:
                raise TesterError(f"the sweep ran at {value:g} C, not {temperature_c:g} C")
            temperatures.append(value)

    # Check that the sweep ran and stopped where the measurement ends
    if not started or solved is None:
        raise TesterError("ngspice never finished the sweep")
    if not temperatures:
        raise TesterError("ngspice printed no analysis temperature")
    if points is not None and solved != str(points):
        raise TesterError(f"the sweep left {solved} solved points, not {points}")
    return fallback


class NgspiceTester:
    """Measures the driver as a production tester would, with one ngspice process in pipe mode for all measurements."""

    def __init__(self, folder, header, netlist, temperature_c, supply_v, override=False,
                 root=None, driver=None, fixture=None, label="trim", report=None, simulator=("ngspice",)):
        root = Path(root or Path.cwd()).resolve()
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.driver = Path(driver).resolve() if driver else root / "ip" / "vcsel_driver.sp"
        self.fixture = Path(fixture).resolve() if fixture else root / "benches" / "fixture.sp"
        self.root = root
        self.temperature_c = float(temperature_c)
        self.supply_v = float(supply_v)
        self.override = override
        self.label = label
        self.report = report or (lambda text: None)
        self.simulator = list(simulator)
        self.process = None
        self.log = None
        self.starts = 0
        self.measurements = 0
        self.points = 0
        self.last = None
        self.failure = None
        for path in (self.header, self.netlist, self.driver, self.fixture):
            if not path.is_file():
                raise TesterError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck_path = self.folder / f"{label}.sp"
        self.log_path = self.folder / f"{label}.log"

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def environment(self):
        return simulator_environment(self.folder, self.root)

    def start(self):
        # Write the deck
        override = {"temperature_c": self.temperature_c, "supply_v": self.supply_v} if self.override else {}
        self.deck_path.write_text(deck(self.header, self.netlist, self.driver, self.fixture, label=self.label,
                                       **override))

        # Start ngspice in pipe mode; stdbuf keeps its markers in order with its notes on stderr
        self.report(f"{self.label} tester: starting ngspice on {self.deck_path.name}")
        self.log = open(self.log_path, "w")
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", *self.simulator, "-p", self.deck_path.name],
                                            cwd=self.folder, env=self.environment(), stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            errors="replace", bufsize=1)
        except OSError as error:
            raise TesterError(f"ngspice can't be started: {error}") from None
        self.starts += 1

        # Check that the circuit loaded
        text = self.send(setup(), READY, "loading the circuit")
        printed_lines(text, f" while loading the circuit; see {self.log_path}")

    def send(self, lines, marker, task):
        """Send commands and an echo of the marker, and return what ngspice printed up to the marker."""
        try:
            self.process.stdin.write("\n".join(lines + [f"echo \"{marker}\""]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TesterError(f"ngspice ended {self.ended()} while {task}; see {self.log_path}") from None

        # Read a bounded number of lines up to the marker
        printed = []
        for _ in range(LINE_LIMIT):
            line = self.process.stdout.readline()
            if not line:
                raise TesterError(f"ngspice ended {self.ended()} while {task}; see {self.log_path}")
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return "".join(printed)
            printed.append(line)
        self.log.flush()
        raise TesterError(f"ngspice printed {LINE_LIMIT} lines without finishing {task}; see {self.log_path}")

    def ended(self):
        code = self.process.wait()
        return f"with exit code {code}"

    def close(self):
        """Stop ngspice; a process that still prints after its input closes is killed."""
        if self.process is not None:
            try:
                self.process.stdin.close()
            except OSError:
                pass
            for _ in range(LINE_LIMIT):
                line = self.process.stdout.readline()
                if not line:
                    break
                self.log.write(line)
            else:
                self.process.kill()
            self.process.wait()
            self.process.stdout.close()
            self.process = None
        if self.log is not None:
            self.log.close()
            self.log = None

    def measure(self, mod, bias):
        stem = f"{self.label}_mod{mod:02d}_bias{bias:02d}"
        measurement_path = self.folder / f"{stem}.txt"
        where = f"MOD {mod} BIAS {bias}"

        # Refuse to go on after a failure, because the sweep's points no longer follow the measurements
        if self.failure:
            raise TesterError(f"the {self.label} tester stopped after an earlier failure ({self.failure})")
        self.measurements += 1
        if self.measurements > MEASUREMENT_LIMIT:
            raise TesterError(f"the {self.label} tester was asked for more than {MEASUREMENT_LIMIT} measurements")
        try:
            fallback = self.solve_states(mod, bias, measurement_path, where)
        except TesterError as error:
            self.failure = str(error)
            self.close()
            raise
        with open(measurement_path, "a") as measurement:
            for state in ("high", "low"):
                measurement.write(f"{state}_fallback = {'yes' if fallback[state] else 'no'}\n")
        return measurement_path

    def solve_states(self, mod, bias, measurement_path, where):
        """Return whether the measurement fell back, after ngspice wrote both states."""
        # Start the process at the first measurement
        if self.process is None:
            self.start()

        # Step the pins from the last codes and solve both states in one pass of the held sweep
        self.report(f"{self.label} run at {where}")
        measurement_path.unlink(missing_ok=True)
        self.log.write(f"* {where}\n")
        lines, count = commands(mod, bias, measurement_path.name, self.points, self.last, self.measurements % 2)
        text = self.send(lines, f"{DONE} {self.measurements}", f"measuring {where}")

        # Check the log and the file
        try:
            fallback = read_log(text, self.temperature_c, self.points + count)
        except TesterError as error:
            raise TesterError(f"{error} at {where}; see {self.log_path}") from None
        if not measurement_path.is_file():
            raise TesterError(f"ngspice wrote no measurement at {where}; see {self.log_path}")
        self.points += count
        self.last = (mod, bias)
        return {"high": fallback, "low": fallback}
