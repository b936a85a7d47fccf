# Production trim of MOD and BIAS

import dataclasses

from . import measurement

MOD_BITS = 5
BIAS_BITS = 4
NOMINAL_MOD = 15
NOMINAL_BIAS = 8

# Targets that centre the earlier circuit's drift at the sign-off corners after a trim at 27 C,
# -1.7 to +1.0% in modulation and 0 to +0.09 mA in the low state, inside the 6.0 mA and 1.5 mA
# windows. At the low supply and 0 C the present circuit's low state falls.
TARGET_MODULATION_MA = 6.02
TARGET_LOW_MA = 1.455
INPUT_MV = 150.0

# The forced currents meet the rsil terminations, which move by 14% with process at 27 C
INPUT_TOLERANCE = 0.20
CORNER_INPUT_TOLERANCE = 0.40
LEAST_DIFFERENCE_MA = 3.0
TRIM_TEMPERATURE_C = 27.0
TRIM_SUPPLY_V = 3.3

# A DC solution repeats to far better than this, so a larger fall is the DAC's
FALL_TOLERANCE_MA = 0.01


class TrimError(Exception):
    pass


@dataclasses.dataclass
class TrimResult:
    mod_code: int
    bias_code: int
    modulation_ma: float
    low_ma: float
    high_ma: float
    measurements: int
    notes: list


def check(reading, temperature_c=None, supply_v=None, input_tolerance=INPUT_TOLERANCE):
    """Raise TrimError unless both states were held and solved as a tester expects."""
    where = f"MOD {reading.mod} BIAS {reading.bias}"

    # Check the conditions
    if temperature_c is not None and abs(reading.temperature_c - temperature_c) > 1e-3:
        raise TrimError(f"{where} ran at {reading.temperature_c:g} C, not {temperature_c:g} C ({reading.path})")
    if supply_v is not None and abs(reading.supply_v - supply_v) > 1e-4:
        raise TrimError(f"{where} ran at {reading.supply_v:g} V, not {supply_v:g} V ({reading.path})")

    # Check each state
    for state, sign in (("high", 1), ("low", -1)):
        held = reading.state(state)
        if held.fallback:
            raise TrimError(f"{where}: the {state}-state operating point fell back to a transient one, "
                            f"so the part is not trimmed ({reading.path})")
        expected = sign * INPUT_MV
        if abs(held.input_mv - expected) > input_tolerance * INPUT_MV:
            raise TrimError(f"{where}: the {state}-state input is {held.input_mv:.1f} mV at the pins, "
                            f"not {expected:+.0f} mV within {input_tolerance:.0%} ({reading.path})")


class Trim:
    """Trims one part through a tester whose measure(mod, bias) returns a measurement file."""

    def __init__(self, tester, temperature_c=TRIM_TEMPERATURE_C, supply_v=TRIM_SUPPLY_V, report=None,
                 input_tolerance=INPUT_TOLERANCE, modulation_target_ma=TARGET_MODULATION_MA,
                 low_target_ma=TARGET_LOW_MA):
        self.tester = tester
        self.modulation_target_ma = modulation_target_ma
        self.low_target_ma = low_target_ma
        self.input_tolerance = input_tolerance
        self.temperature_c = temperature_c
        self.supply_v = supply_v
        self.report = report or (lambda text: None)
        self.readings = {}

    def measure(self, mod, bias):
        if (mod, bias) not in self.readings:
            reading = measurement.read(self.tester.measure(mod, bias))
            if (reading.mod, reading.bias) != (mod, bias):
                raise TrimError(f"{reading.path} holds MOD {reading.mod} BIAS {reading.bias}, "
                                f"not the MOD {mod} BIAS {bias} that was asked for")
            check(reading, self.temperature_c, self.supply_v, self.input_tolerance)
            self.report(f"MOD {mod:2d} BIAS {bias:2d}: high {reading.high.current_ma:.4f} mA, "
                        f"low {reading.low.current_ma:.4f} mA, difference {reading.difference_ma:.4f} mA")
            self.readings[mod, bias] = reading
        return self.readings[mod, bias]

    def search(self, name, bits, value, target, notes):
        """Return the code whose value is nearest the target, for a value that rises with the code."""
        visited = {}

        def measured(code):
            if code not in visited:
                visited[code] = value(code)
            return visited[code]

        # Set bits from the MSB down while the value stays at or below the target
        code = 0
        for bit in reversed(range(bits)):
            trial = code | 1 << bit
            if measured(trial) <= target:
                code = trial

        # Measure both bracketing codes
        last = (1 << bits) - 1
        bracket = [code] + [code + 1] * (code < last)
        for candidate in bracket:
            measured(candidate)

        # Refuse a DAC that runs backwards or folds back
        codes = sorted(visited)
        for lower, upper in zip(codes, codes[1:]):
            if visited[upper] < visited[lower] - FALL_TOLERANCE_MA:
                raise TrimError(f"{name} {upper} gives {visited[upper]:.3f} mA, less than the "
                                f"{visited[lower]:.3f} mA of {name} {lower}; the {name} DAC must rise with its code")

        # Note a target outside the DAC range
        if code == 0 and visited[0] > target:
            notes.append(f"{name} 0 gives {visited[0]:.3f} mA, above the {target} mA target")
        elif code == last and visited[last] < target:
            notes.append(f"{name} {last} gives {visited[last]:.3f} mA, below the {target} mA target")

        # Keep the nearer code, the lower one on a tie
        chosen = min(bracket, key=lambda candidate: (abs(visited[candidate] - target), candidate))
        self.report(f"{name} search: bracket {' and '.join(map(str, bracket))}, kept {chosen} "
                    f"at {visited[chosen]:.4f} mA")
        return chosen

    def run(self):
        notes = []

        # Check that the static input switches the output
        first = self.measure(1 << MOD_BITS - 1, NOMINAL_BIAS)
        if first.difference_ma < LEAST_DIFFERENCE_MA:
            raise TrimError(f"the first difference is {first.difference_ma:.3f} mA at MOD {first.mod} BIAS {first.bias}, "
                            f"under {LEAST_DIFFERENCE_MA:g} mA, so the static input does not switch the output")

        # Search MOD on the difference, then BIAS on the low state
        mod = self.search("MOD", MOD_BITS, lambda code: self.measure(code, NOMINAL_BIAS).difference_ma,
                          self.modulation_target_ma, notes)
        bias = self.search("BIAS", BIAS_BITS, lambda code: self.measure(mod, code).low.current_ma,
                           self.low_target_ma, notes)

        final = self.measure(mod, bias)
        return TrimResult(mod_code=mod, bias_code=bias, modulation_ma=final.difference_ma,
                          low_ma=final.low.current_ma, high_ma=final.high.current_ma,
                          measurements=len(self.readings), notes=notes)
