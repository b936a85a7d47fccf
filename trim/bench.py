# Trim bench on the transistor netlist

import argparse
import os
import re
import sys
from pathlib import Path

from . import measurement, procedure
from .ngspice import NgspiceTester, TesterError


TEMPERATURE_LINE = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def setting(value, variable, option):
    value = value if value is not None else os.environ.get(variable)
    if not value:
        raise TesterError(f"give {option} or set {variable}")
    return value


def header_conditions(path):
    """Return the temperature and supply that a corner header sets, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise TesterError(f"{path.resolve()} is missing")
    text = path.read_text()
    found = {}
    for name, pattern in (("temperature", TEMPERATURE_LINE), ("supply", SUPPLY_LINE)):
        values = pattern.findall(text)
        if len(values) != 1:
            raise TesterError(f"{path} sets the {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise TesterError(f"{path} sets the {name} to '{values[0]}', not a number") from None
    return found["temperature"], found["supply"]


def corner_settings(arguments):
    """Return the run folder, header, netlist, supply and temperature, with the header held to the corner."""
    folder = setting(arguments.folder, "SIGNOFF_DIR", "--folder")
    header = setting(arguments.header, "SIGNOFF_HEADER", "--header")
    netlist = setting(arguments.netlist, "SIGNOFF_NETLIST", "--netlist")
    try:
        supply_v = float(setting(arguments.vdd, "SIGNOFF_VDD", "--vdd"))
        temperature_c = float(setting(arguments.temp, "SIGNOFF_TEMP", "--temp"))
    except ValueError as error:
        raise TesterError(f"the corner's supply or temperature is not a number ({error})") from None

    # Hold the corner to what its header simulates
    header_temperature_c, header_supply_v = header_conditions(header)
    if abs(header_temperature_c - temperature_c) > 1e-6 or abs(header_supply_v - supply_v) > 1e-6:
        raise TesterError(f"the header runs at {header_temperature_c:g} C and {header_supply_v:g} V, "
                          f"not the corner's {temperature_c:g} C and {supply_v:g} V")
    return folder, header, netlist, supply_v, temperature_c


def report_trim(result, report=progress):
    for note in result.notes:
        report(f"note: {note}")
    report(f"trimmed to MOD {result.mod_code} BIAS {result.bias_code} after {result.measurements} "
           f"measurements: modulation {result.modulation_ma:.4f} mA, low {result.low_ma:.4f} mA")


def run(arguments):
    folder, header, netlist, supply_v, temperature_c = corner_settings(arguments)
    common = {"folder": folder, "header": header, "netlist": netlist, "root": arguments.root,
              "driver": arguments.driver, "report": progress}

    # Trim once at the trim conditions
    progress(f"trimming at {procedure.TRIM_SUPPLY_V:g} V and {procedure.TRIM_TEMPERATURE_C:g} C")
    at_trim = (abs(supply_v - procedure.TRIM_SUPPLY_V) < 1e-6
               and abs(temperature_c - procedure.TRIM_TEMPERATURE_C) < 1e-6)
    with NgspiceTester(temperature_c=procedure.TRIM_TEMPERATURE_C, supply_v=procedure.TRIM_SUPPLY_V,
                       override=True, label="trim", **common) as trim_tester:
        trim = procedure.Trim(trim_tester, report=progress)
        result = trim.run()
        report_trim(result)

        # Measure a corner at the trim conditions on the trim tester, whose DC points are the same
        if at_trim:
            progress("the corner is at the trim conditions, so the trim tester measures it")
            untrimmed = trim.measure(procedure.NOMINAL_MOD, procedure.NOMINAL_BIAS)
            trimmed = trim.measure(result.mod_code, result.bias_code)

    # Hold the codes and measure at the corner
    if not at_trim:
        progress(f"measuring at the corner's {supply_v:g} V and {temperature_c:g} C")
        with NgspiceTester(temperature_c=temperature_c, supply_v=supply_v, label="corner", **common) as corner_tester:
            # The rsil terminations add their temperature coefficient at the corner, so the pins may read 33% high
            corner = procedure.Trim(corner_tester, temperature_c=temperature_c, supply_v=supply_v, report=progress,
                                    input_tolerance=procedure.CORNER_INPUT_TOLERANCE)
            untrimmed = corner.measure(procedure.NOMINAL_MOD, procedure.NOMINAL_BIAS)
            trimmed = corner.measure(result.mod_code, result.bias_code)

    print(f"mod_code = {result.mod_code}")
    print(f"bias_code = {result.bias_code}")
    print(f"mod_untrimmed_ma = {untrimmed.difference_ma:.6g}")
    print(f"mod_trimmed_ma = {trimmed.difference_ma:.6g}")
    print(f"low_trimmed_ma = {trimmed.low.current_ma:.6g}", flush=True)


def corner_parser(prog, description):
    """A command line with the corner's options, which fall back to the signoff variables."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--header", help="models, .temp and .param vdd of the corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the leaf blocks (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="where decks, logs and measurements go (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="the corner's supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--temp", help="the corner's temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--root", default=".", help="the project root (default: the current folder)")
    return parser


def run_timed(run, arguments, errors, report=progress, simulators="ngspice"):
    """Run, report the CPU time of the simulators, and return the exit code with the reason given last."""
    start = os.times()
    failure = None
    try:
        run(arguments)
    except errors as error:
        failure = error
    used = os.times()
    cpu = used.children_user + used.children_system - start.children_user - start.children_system
    report(f"{simulators} used {cpu:.1f} s of CPU time")
    if failure:
        report(f"failed: {failure}")
        return 1
    return 0


def main(argv=None):
    parser = corner_parser("python3 -m trim.bench", "Trim the driver at 3.3 V and 27 C, then measure it at one corner.")
    parser.add_argument("--driver", help="the top-level netlist (default ip/vcsel_driver.sp under the root)")
    arguments = parser.parse_args(argv)
    return run_timed(run, arguments, (TesterError, procedure.TrimError, measurement.MeasurementError))


if __name__ == "__main__":
    sys.exit(main())
