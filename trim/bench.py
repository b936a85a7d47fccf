# Trim bench on the transistor netlist

import argparse
import os
import sys

from . import measurement, procedure
from .ngspice import NgspiceTester, TesterError


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def setting(value, variable, option):
    value = value if value is not None else os.environ.get(variable)
    if not value:
        raise TesterError(f"give {option} or set {variable}")
    return value


def run(arguments):
    folder = setting(arguments.folder, "SIGNOFF_DIR", "--folder")
    header = setting(arguments.header, "SIGNOFF_HEADER", "--header")
    netlist = setting(arguments.netlist, "SIGNOFF_NETLIST", "--netlist")
    try:
        supply_v = float(setting(arguments.vdd, "SIGNOFF_VDD", "--vdd"))
        temperature_c = float(setting(arguments.temp, "SIGNOFF_TEMP", "--temp"))
    except ValueError as error:
        raise TesterError(f"the corner's supply or temperature is not a number ({error})") from None
    common = {"folder": folder, "header": header, "netlist": netlist, "root": arguments.root,
              "driver": arguments.driver, "report": progress}

    # Trim once at the trim conditions
    progress(f"trimming at {procedure.TRIM_SUPPLY_V:g} V and {procedure.TRIM_TEMPERATURE_C:g} C")
    with NgspiceTester(temperature_c=procedure.TRIM_TEMPERATURE_C, supply_v=procedure.TRIM_SUPPLY_V,
                       override=True, label="trim", **common) as trim_tester:
        result = procedure.Trim(trim_tester, report=progress).run()
    for note in result.notes:
        progress(f"note: {note}")
    progress(f"trimmed to MOD {result.mod_code} BIAS {result.bias_code} after {result.measurements} measurements: "
             f"modulation {result.modulation_ma:.4f} mA, low {result.low_ma:.4f} mA")

    # Hold the codes and measure at the corner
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench",
                                     description="Trim the driver at 3.3 V and 27 C, then measure it at one corner.")
    parser.add_argument("--header", help="models, .temp and .param vdd of the corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the leaf blocks (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="where decks, logs and measurements go (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="the corner's supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--temp", help="the corner's temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--root", default=".", help="the project root (default: the current folder)")
    parser.add_argument("--driver", help="the top-level netlist (default ip/vcsel_driver.sp under the root)")
    arguments = parser.parse_args(argv)

    start = os.times()
    failure = None
    try:
        run(arguments)
    except (TesterError, procedure.TrimError, measurement.MeasurementError) as error:
        failure = error
    used = os.times()
    cpu = used.children_user + used.children_system - start.children_user - start.children_system
    progress(f"ngspice used {cpu:.1f} s of CPU time")

    # Give the reason last, where a log summary looks for it
    if failure:
        progress(f"failed: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
