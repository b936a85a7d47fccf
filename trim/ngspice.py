# ngspice tester for the trim

import os
import re
import subprocess
from pathlib import Path

from .measurement import TITLE

MARKER = "roamod state"
BALANCE = "roamod balance"
POINTS = "roamod points"
READY = "roamod ready"
DONE = "roamod done"
PROMPT = re.compile(r"^\s*ngspice \d+ -> ")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|no such device|no such parameter|"
                   r"no circuit loaded")

# A measurement prints about 80 lines, so these bounds only stop a runaway simulator
LINE_LIMIT = 2000
MEASUREMENT_LIMIT = 64
POINTS_A_MEASUREMENT = 4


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


def deck(header, netlist, driver, fixture, temperature_c=None, supply_v=None, label="trim"):
    """The text of the circuit that one tester holds for all of its measurements."""
    lines = [f"roamod {label} tester",
             f".include {header}"]

    # Override the corner conditions after the header
    if temperature_c is not None:
        lines.append(f".temp {temperature_c:g}")
    if supply_v is not None:
        lines.append(f".param vdd={supply_v:g}")

    # Shunt every node with 1 Tohm. The extraction leaves each rppd body a net with no DC path.
    lines += [".options rshunt=1e12",
              f".include {netlist}",
              f".include {driver}",
              f".include {fixture}",
              "xdata inp inn tester",
              "btemperature temperature_probe 0 v=temper",
              "vsolve solve 0 0",
              "rsolve solve 0 1k",
              ".end"]
    return "\n".join(lines) + "\n"


# Every point is one step of a DC sweep of vsolve, which pauses after each point and resumes after the
# pins are altered. A point then starts from the last solution, where an op would start cold, and only a
# point that fails that way goes through gmin stepping and the transient fallback.
def setup():
    """Commands that read the supply level and the forced data currents once, before any measurement."""
    return ["set numdgt=10",
            "set noaskquit",
            "let level = @vsupply[dc]",
            "let forcedp = @i.xdata.iforcep[dc]",
            "let forcedn = @i.xdata.iforcen[dc]",
            "let reversedp = -forcedp",
            "let reversedn = -forcedn",
            "stop when v(solve) > -1"]


def solve(point):
    """Commands that solve the next point of the held sweep and print how many points it holds."""
    step = f"dc vsolve 0 {POINTS_A_MEASUREMENT * MEASUREMENT_LIMIT} 1" if point == 0 else "resume"
    return [step,
            "let points = length(v(solve))",
            f"echo \"{POINTS} $&points\""]


def balance(point):
    """Commands that solve a point with no forced current, between two states or before new codes act."""
    # Pass through the balanced input. ngspice starts a sweep point from a linear extrapolation of the
    # last two, so a step straight from one state to the other overshoots, and at the fast corners such a
    # point often failed and was solved cold.
    return ["alter i.xdata.iforcep dc = 0",
            "alter i.xdata.iforcen dc = 0",
            f"echo \"{BALANCE}\"",
            *solve(point)]


def commands(mod, bias, measurement_name, point):
    """Commands that set the code pins and solve both static states as the sweep's next four points."""
    high, low = point + 1, point + 3
    lines = [f"echo \"{TITLE}\" > {measurement_name}"]

    # Drive each code pin to the supply or to ground, at the balanced input
    for bit in reversed(range(5)):
        lines.append(f"alter vmod{bit} dc = {'level' if mod >> bit & 1 else 0}")
    for bit in reversed(range(4)):
        lines.append(f"alter vbias{bit} dc = {'level' if bias >> bit & 1 else 0}")
    lines += balance(point)

    # Solve the high state
    lines += ["alter i.xdata.iforcep dc = forcedp",
              "alter i.xdata.iforcen dc = forcedn",
              f"echo \"{MARKER} high\"",
              *solve(high),
              f"let mod_code = {pin_code('mod', 5, high)}",
              f"let bias_code = {pin_code('bias', 4, high)}",
              f"let temperature_c = v(temperature_probe)[{high}]",
              f"let supply_v = v(vdd)[{high}]",
              f"let high_current_a = i(vlaser)[{high}]",
              f"let high_input_v = v(inp)[{high}] - v(inn)[{high}]",
              f"echo \"mod = $&mod_code\" >> {measurement_name}",
              f"echo \"bias = $&bias_code\" >> {measurement_name}",
              f"print temperature_c supply_v high_current_a high_input_v >> {measurement_name}"]

    # Reverse the forced currents and solve the low state
    lines += balance(high + 1)
    lines += ["alter i.xdata.iforcep dc = reversedp",
              "alter i.xdata.iforcen dc = reversedn",
              f"echo \"{MARKER} low\"",
              *solve(low),
              f"let low_current_a = i(vlaser)[{low}]",
              f"let low_input_v = v(inp)[{low}] - v(inn)[{low}]",
              f"print low_current_a low_input_v >> {measurement_name}"]
    return lines


def printed_lines(text, task=""):
    """Return what ngspice printed, less the commands that pipe mode echoes, or raise on an error line."""
    printed = [line for line in text.splitlines() if not PROMPT.match(line)]
    errors = [line.strip() for line in printed if ERROR.search(line)]
    if errors:
        raise TesterError(f"ngspice printed '{errors[0][:120]}'{task}")
    return printed


def read_log(text, temperature_c, point=None):
    """Return {state: fell back} from an ngspice log, or raise TesterError if the run can't be trusted."""
    printed = printed_lines(text)

    # Follow the states through the log; a fallback at the balanced point before a state counts against it
    state, started, detour, fallback, temperatures, points = None, False, False, {}, {}, {}
    for line in printed:
        if line.startswith(BALANCE):
            state, started, detour = None, True, False
        elif line.startswith(MARKER):
            state, started = line[len(MARKER):].strip(), True
            fallback[state] = detour
            temperatures[state] = []
        elif "Transient op" in line:
            if not started:
                raise TesterError("ngspice fell back to a transient operating point before either state")
            if state is None:
                detour = True
            else:
                fallback[state] = True
        elif line.startswith(POINTS):
            if state is not None:
                points[state] = line[len(POINTS):].strip()
        elif match := TEMPERATURE.search(line):
            value = float(match[1])
            if abs(value - temperature_c) > 1e-3:
                raise TesterError(f"the {state or 'balanced'} point ran at {value:g} C, not {temperature_c:g} C")
            if state is not None:
                temperatures[state].append(value)

    # Check both states and their place in the sweep, the second and fourth point of the measurement
    for name, solved in (("high", 2), ("low", 4)):
        if name not in fallback:
            raise TesterError(f"ngspice never reached the {name} state")
        if not temperatures[name]:
            raise TesterError(f"ngspice printed no analysis temperature for the {name} state")
        if point is not None:
            expected = str(point + solved)
            if points.get(name) != expected:
                raise TesterError(f"the {name} state left {points.get(name, 'no')} solved points, not {expected}")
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
        """Return {state: fell back} after ngspice wrote both states of one measurement."""
        # Start the process at the first measurement
        if self.process is None:
            self.start()

        # Solve both states as the next two points of the held sweep
        self.report(f"{self.label} run at {where}")
        measurement_path.unlink(missing_ok=True)
        self.log.write(f"* {where}\n")
        point = POINTS_A_MEASUREMENT * (self.measurements - 1)
        text = self.send(commands(mod, bias, measurement_path.name, point), f"{DONE} {self.measurements}",
                         f"measuring {where}")

        # Check the log and the file
        try:
            fallback = read_log(text, self.temperature_c, point)
        except TesterError as error:
            raise TesterError(f"{error} at {where}; see {self.log_path}") from None
        if not measurement_path.is_file():
            raise TesterError(f"ngspice wrote no measurement at {where}; see {self.log_path}")
        return fallback
