# Model bench: block runs, the Verilog-A model and the transistors

import argparse
import os
import sys
from pathlib import Path

from trim.bench import run_timed

from . import blocks, compare, fixture, ngspice, parameters, pattern

MODULE = "vcsel_driver_model"


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def setting(value, variable, option):
    value = value if value is not None else os.environ.get(variable)
    if not value:
        raise ngspice.SimulationError(f"give {option} or set {variable}")
    return value


def block_run(folder, name, deck, names, root):
    """Write a block deck into its own folder, run it and return its results."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "results.txt").unlink(missing_ok=True)
    path = place / f"{name}.sp"
    path.write_text(deck)
    progress(f"block run {name}")
    ngspice.run(path, root, ngspice.BLOCK_SECONDS)
    return ngspice.read_results(place / "results.txt", names)


def take_parameters(folder, header, netlist, driver, root):
    """Run the blocks alone and return the model's parameters."""
    tail = block_run(folder, "tail", *blocks.tail_deck(header, netlist), root)
    progress(f"tail DAC {tail['dac_a'] * 1e3:.4f} mA and replica {tail['replica_a'] * 1e3:.4f} mA; "
             f"collectors {tail['shunt_a'] * 1e3:.4f} mA on the anode side, {tail['dummy_a'] * 1e3:.4f} mA on the other")
    total = tail["dac_a"] + tail["replica_a"]
    stage = block_run(folder, "stage", *blocks.stage_deck(header, netlist, total), root)
    anode = block_run(folder, "anode", *blocks.anode_deck(header, netlist), root)
    front = block_run(folder, "front", *blocks.front_deck(header, netlist, total), root)
    wire_f = parameters.wire_load(driver)
    progress(f"wire load on ANODE in {driver.name}: {wire_f * 1e15:.4g} fF")
    return parameters.derive(tail, stage, anode, front, wire_f)


def transient(folder, name, deck, root):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    record = folder / f"{name}.dat"
    record.unlink(missing_ok=True)
    progress(f"{name} run on {len(pattern.piece())} bits")
    ngspice.run(path, root, ngspice.TRANSIENT_SECONDS)
    return compare.read_record(record)


def run(arguments):
    folder = Path(setting(arguments.folder, "SIGNOFF_DIR", "--folder")).resolve()
    header = Path(setting(arguments.header, "SIGNOFF_HEADER", "--header")).resolve()
    netlist = Path(setting(arguments.netlist, "SIGNOFF_NETLIST", "--netlist")).resolve()
    root = Path(arguments.root).resolve()
    driver = Path(arguments.driver).resolve() if arguments.driver else root / "ip" / "vcsel_driver.sp"
    source = root / "model" / "vcsel_driver.va"
    bench_fixture = root / "benches" / "fixture.sp"
    for path in (header, netlist, driver, source, bench_fixture):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # Take the parameters from the blocks at this corner
    values = take_parameters(folder, header, netlist, driver, root)
    parameters.write(folder / "parameters.txt", values)
    for line in parameters.table(values):
        progress(line)

    # Compile the model afresh
    osdi = folder / "vcsel_driver.osdi"
    progress(f"compiling {source.relative_to(root)}")
    ngspice.compile_model(source, osdi)

    # Run both on the same bits in the fixture
    bits = pattern.piece()
    card = parameters.model_card("driver", values)
    model_record = transient(folder, "model", fixture.model_deck(header, osdi, card, bench_fixture, bits), root)
    transistor_record = transient(folder, "transistors",
                                  fixture.transistor_deck(header, netlist, driver, bench_fixture, bits), root)

    # Measure both the same way
    start = fixture.LEAD_S
    found = {}
    for name, record in (("model", model_record), ("transistors", transistor_record)):
        found[name] = compare.measure(record, bits, fixture.UI_S, start)
        levels = found[name]
        progress(f"{name}: one {levels.one_a * 1e3:.4f} mA, zero {levels.zero_a * 1e3:.4f} mA, "
                 f"modulation {levels.modulation_a * 1e3:.4f} mA, 20-80% rise {levels.rise_s * 1e12:.2f} ps "
                 f"(rising edges timed: {levels.edges}), delay {levels.delay_s * 1e12:.2f} ps")
    mod_error, rise_error = compare.compare(found["model"], found["transistors"])

    print(f"mod_model_ma = {found['model'].modulation_a * 1e3:.6g}")
    print(f"mod_transistor_ma = {found['transistors'].modulation_a * 1e3:.6g}")
    print(f"rise_model_ps = {found['model'].rise_s * 1e12:.6g}")
    print(f"rise_transistor_ps = {found['transistors'].rise_s * 1e12:.6g}")
    print(f"mod_error_pct = {mod_error:.6g}")
    print(f"rise_error_pct = {rise_error:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Parameterise the Verilog-A model from block runs at one corner "
                                                 "and compare it with the transistor driver.")
    parser.add_argument("--header", help="models, .temp and .param vdd of the corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the leaf blocks (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="where decks, logs and records go (default $SIGNOFF_DIR)")
    parser.add_argument("--root", default=".", help="the project root (default: the current folder)")
    parser.add_argument("--driver", help="the top-level netlist (default ip/vcsel_driver.sp under the root)")
    arguments = parser.parse_args(argv)

    return run_timed(run, arguments, (ngspice.SimulationError, parameters.ParameterError, compare.MeasurementError),
                     progress, "ngspice and openvaf")


if __name__ == "__main__":
    sys.exit(main())
