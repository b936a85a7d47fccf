# Model parameters from the block runs

import math
import re
from pathlib import Path

from . import blocks

TITLE = "roamod model parameters"

# Order, unit and meaning of every parameter, as written to the parameter file
NAMES = {
    "term_resistance": ("ohm", "input termination per side"),
    "term_level": ("V", "termination level, VTERM"),
    "drive_offset": ("V", "switch-base drive at a balanced input"),
    "drive_swing": ("V", "limit of the drive about its offset"),
    "drive_gain": ("", "small-signal gain from the pins to the switch bases"),
    "drive_tau": ("s", "time constant of the front end's pole"),
    "stage_gm": ("S", "transconductance of one switch at balance"),
    "stage_re": ("ohm", "R_e, twice the emitter resistor of one side"),
    "stage_ce": ("F", "C_e, half the emitter capacitor of one side"),
    "tail_current": ("A", "collector current of the fully steered stage at the MOD code"),
    "tail_code": ("", "MOD code of tail_current"),
    "tail_step": ("A", "tail current of one MOD step"),
    "anode_current": ("A", "anode DAC current at the BIAS code and anode_level"),
    "anode_code": ("", "BIAS code of anode_current"),
    "anode_step": ("A", "anode current of one BIAS step"),
    "anode_level": ("V", "anode level of anode_current"),
    "anode_conductance": ("S", "output conductance of the anode DAC"),
    "anode_capacitance": ("F", "anode DAC drains, the shunt collector and the anode's wire load"),
}

# Design steps of the two DACs, one tail unit and one anode unit
TAIL_STEP_A = 0.1e-3
ANODE_STEP_A = 0.14e-3

WIRE = re.compile(r"^\s*c\w*\s+(\w+)\s+(\w+)\s+(\S+)", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ParameterError(Exception):
    pass


def capacitance(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)f?", text.lower())
    if not match:
        raise ParameterError(f"'{text}' is not a capacitance")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def wire_load(driver, net="ANODE", ground="VSS"):
    """Sum of the estimated wire capacitors between net and ground in the top-level netlist."""
    total = 0.0
    for line in Path(driver).read_text().splitlines():
        match = WIRE.match(line)
        if match and {match[1].upper(), match[2].upper()} == {net.upper(), ground.upper()}:
            total += capacitance(match[3])
    return total


def derive(tail, stage, anode, front, wire_f):
    """Model parameters from the four block runs' results (name: value in SI units)."""
    span = blocks.HIGH_ANODE_V - blocks.LOW_ANODE_V
    omega = 2 * math.pi * blocks.CAPACITANCE_HZ

    # Emitter network and transconductance, with the collector current scaled back to the emitter
    alpha = stage["collectors_a"] / stage["tail_a"]
    half_re = stage["emitter_drop_v"] / (stage["tail_a"] / 2)
    inverse_gm = 1 / stage["gm_low_s"] - half_re
    if not inverse_gm > 0:
        raise ParameterError(f"the stage's gain {stage['gm_low_s']:.4g} S is above 1/(R_e/2) = {1 / half_re:.4g} S")
    ce = stage["emitter_ratio_imag"] / alpha / omega / 2

    # Front end, its drive limited about the balanced level
    held = (front["high_v"] - front["low_v"]) / 2
    try:
        swing = blocks.fit_swing(front["gain_low"], held, front["pin_v"])
    except ValueError as error:
        raise ParameterError(f"the front end can't be fitted: {error}") from None

    values = {
        "term_resistance": front["pin_v"] / (2 * blocks.FORCED_A),
        "term_level": front["term_v"],
        "drive_offset": front["balanced_v"],
        "drive_swing": swing,
        "drive_gain": front["gain_low"],
        "drive_tau": 1 / (2 * math.pi * front["corner_hz"]),
        "stage_gm": 1 / inverse_gm,
        "stage_re": 2 * half_re,
        "stage_ce": ce,
        "tail_current": tail["shunt_a"] + tail["dummy_a"],
        "tail_code": blocks.MOD_CODE,
        "tail_step": TAIL_STEP_A,
        "anode_current": anode["high_a"],
        "anode_code": blocks.BIAS_CODE,
        "anode_step": ANODE_STEP_A,
        "anode_level": blocks.HIGH_ANODE_V,
        "anode_conductance": (anode["low_a"] - anode["high_a"]) / span,
        "anode_capacitance": ((anode["low_admittance_imag"] + anode["high_admittance_imag"]) / 2
                              + stage["collector_admittance_imag"]) / omega + wire_f,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} came out as {value}")
    return values


def write(path, values):
    lines = [TITLE]
    for name in NAMES:
        lines.append(f"{name} = {values[name]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def table(values):
    """Name, value, unit and meaning of each parameter, one line each, for the log."""
    return [f"{name:18s} {values[name]:12.5g} {unit:4s} {meaning}" for name, (unit, meaning) in NAMES.items()]


def model_card(name, values):
    """A .model card of the compiled module with every parameter set."""
    lines = [f".model {name} vcsel_driver_model"]
    for key in NAMES:
        lines.append(f"+ {key}={values[key]:.6g}")
    return "\n".join(lines)


def read(path):
    """Read a parameter file back, every parameter exactly once, or raise ParameterError."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: the parameter file can't be read ({error})") from None
    if not lines or lines[0].strip() != TITLE:
        raise ParameterError(f"{path}: the first line is not '{TITLE}'")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in NAMES or match[1] in values:
            raise ParameterError(f"{path}: line {number} is not a new parameter as 'name = value': '{line.strip()[:60]}'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ParameterError(f"{path}: {match[1]} is '{match[2]}', not a number") from None
        if not math.isfinite(values[match[1]]):
            raise ParameterError(f"{path}: {match[1]} is '{match[2]}', not a finite number")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: the parameter file lacks {', '.join(missing)}")
    return values
