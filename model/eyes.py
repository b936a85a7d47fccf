# PRBS15 eyes of the Verilog-A model at every corner

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import fixture, ngspice, parameters

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
RATES = (25, 32)
PERIOD_BITS = 32767
PREAMBLE_BITS = 32
FIGURES = ("vertical_pct", "horizontal_ui", "crossing_pct", "amplitude_ma")

# A model run of 32767 bits takes about two CPU minutes; this only stops a stuck one
EYE_SECONDS = 3600

# Corners run two at a time, each one simulation after another. Each runs in a process of its own,
# so that a row's CPU time counts its own simulator and no other.
WORKERS = 2


def progress(text):
    print(f"model_eyes: {text}", file=sys.stderr, flush=True)


def eye_deck(header, osdi, card, bench_fixture, include, gbps):
    """The model alone in the fixture on the PRBS15 include, recorded as the eye measurement reads it."""
    tlead = fixture.LEAD_S
    lines = [*fixture.model_lines(f"roamod Verilog-A driver model, {gbps} Gb/s PRBS15 eye", header, osdi, card,
                                  bench_fixture),
             f".param gbps={gbps}",
             f".param ui={{1/(gbps*1e9)}} tedge={fixture.EDGE_S:.6g} tlead={tlead:.6g}",
             f".param tstop={{tlead+({PREAMBLE_BITS}+{PERIOD_BITS}+4)*ui}}",
             "",
             "* data through the board",
             "xboard sourcep sourcen inp inn board",
             f".include {include}",
             "",
             ".options method=gear reltol=1e-4",
             ".tran 2p {tstop}",
             "",
             ".control",
             "set num_threads=1",
             "save time i(vlaser) i(vsupply) v(vdd)",
             "run",
             "let i_vcsel = i(vlaser)",
             "let i_supply = -i(vsupply)",
             "let v_supply = v(vdd)",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata eye.dat i_vcsel i_supply v_supply",
             f"echo \"gbps {gbps}\" > eye.par",
             f"echo \"tlead {tlead:.6g}\" >> eye.par",
             f"echo \"bits {PERIOD_BITS}\" >> eye.par",
             f"echo \"preamble {PREAMBLE_BITS}\" >> eye.par",
             "echo \"transistors 0\" >> eye.par",
             ".endc",
             "",
             ".end"]
    return "\n".join(lines) + "\n"


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def take_parameters(root, corner, folder):
    """Run the model bench at one corner under signoff and return its run folder."""
    out = folder / "signoff"
    progress(f"{corner}: block runs and the model bench under signoff")
    finished = subprocess.run(["signoff", "sim", "signoff/roamod.toml", "model", "--corner", corner,
                               "--samples", "0", "--out", str(out)],
                              cwd=root, capture_output=True, text=True)
    (folder / "signoff.log").write_text(finished.stdout + finished.stderr)
    run = out / "spec" / "model" / corner
    if finished.returncode != 0 or not (run / "parameters.txt").is_file():
        raise ngspice.SimulationError(f"the model bench failed at {corner}: {last_line(finished.stdout + finished.stderr)}")
    return run


def measure_eye(root, folder):
    """Figures of scripts/eye.tcl on one run folder, or raise with its reason."""
    finished = subprocess.run(["tclsh", str(root / "scripts" / "eye.tcl"), str(folder)], capture_output=True, text=True)
    (folder / "eye_measurement.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise ngspice.SimulationError(f"eye.tcl: {last_line(finished.stderr or finished.stdout)}")
    figures = {}
    for line in finished.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"eye.tcl printed no {', '.join(missing)}")
    return figures


def run_corner(root, out, corner, include, rates):
    """One row a rate: figures, or the reason that the corner or the rate failed."""
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run = take_parameters(root, corner, folder)
        values = parameters.read(run / "parameters.txt")
    except (ngspice.SimulationError, parameters.ParameterError) as error:
        return [{"corner": corner, "gbps": gbps, "result": f"failed: {error}"} for gbps in rates]

    rows = []
    card = parameters.model_card("driver", values)
    for gbps in rates:
        place = folder / f"gbps{gbps}"
        place.mkdir(exist_ok=True)
        for stale in ("eye.dat", "eye.par"):
            (place / stale).unlink(missing_ok=True)
        deck = place / "eye.sp"
        deck.write_text(eye_deck(run / "header.spice", run / "vcsel_driver.osdi", card,
                                 root / "benches" / "fixture.sp", include, gbps))
        row = {"corner": corner, "gbps": gbps}
        start = os.times()
        try:
            progress(f"{corner}: model on {PERIOD_BITS} bits at {gbps} Gb/s")
            ngspice.run(deck, root, EYE_SECONDS)
            progress(f"{corner}: measuring the {gbps} Gb/s eye with scripts/eye.tcl")
            row |= measure_eye(root, place)
            row["result"] = "measured"
        except ngspice.SimulationError as error:
            row["result"] = f"failed: {error}"
        used = os.times()
        row["cpu_s"] = round(used.children_user + used.children_system - start.children_user - start.children_system, 1)
        progress(f"{corner} at {gbps} Gb/s: {row['result']}")
        rows.append(row)
    return rows


def table(rows):
    heading = "| Corner | Gb/s | Vertical (%) | Horizontal (UI) | Crossing (%) | Amplitude (mA) | CPU (s) | Result |"
    lines = [heading, "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [row["corner"], str(row["gbps"])]
        cells += [f"{row[name]:.4g}" if name in row else "" for name in FIGURES]
        cells += [str(row.get("cpu_s", "")), row["result"]]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.eyes",
                                     description="Run the Verilog-A model alone on PRBS15 at every corner and rate, "
                                                 "with parameters from that corner's block runs, and measure each eye.")
    parser.add_argument("out", help="the output folder, which holds the PRBS15 include prbs15.inc")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--rates", default=",".join(str(rate) for rate in RATES))
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    out = Path(arguments.out).resolve()
    include = out / "prbs15.inc"
    if not include.is_file():
        print(f"model_eyes: {include} is missing; write it with tclsh scripts/prbs.tcl -order 15", file=sys.stderr)
        return 1

    rates = [int(rate) for rate in arguments.rates.split(",")]
    corners = arguments.corners.split(",")
    count = len(corners)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found = pool.map(run_corner, [root] * count, [out] * count, corners, [include] * count, [rates] * count)
    rows = [row for corner_rows in found for row in corner_rows]

    # Write the table, failures too, and print it
    text = table(rows)
    (out / "table.md").write_text(text)
    with open(out / "table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "gbps", *FIGURES, "cpu_s", "result"])
        writer.writeheader()
        writer.writerows(rows)
    print(text, end="", flush=True)
    return 0 if all(row["result"] == "measured" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
