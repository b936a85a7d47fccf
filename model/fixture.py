# Short PRBS7 runs of the model and the transistors in the test fixture

from . import pattern

GBPS = 25
UI_S = 1 / (GBPS * 1e9)
EDGE_S = 15e-12
LEAD_S = 100e-12

# Run two UI past the last bit, so that its edge and the driver's delay fit in the record
TAIL_BITS = 2

PINS = "VDD VSS INP INN ANODE IREF MOD4 MOD3 MOD2 MOD1 MOD0 BIAS3 BIAS2 BIAS1 BIAS0"


def stop_s(bits):
    return LEAD_S + (len(bits) + TAIL_BITS) * UI_S


def body(bits, record):
    """Data, analysis and record, common to both runs."""
    return ["* data through the board",
            "xboard sourcep sourcen inp inn board",
            pattern.sources(bits).rstrip("\n"),
            "",
            # Match the eye deck's solver and shunt, with 2 ps steps that keep the rise comparison fine
            ".options method=gear reltol=1e-4 rshunt=1e12 bypass=1",
            f".tran 2p {stop_s(bits):.6g}",
            "",
            ".control",
            "set num_threads=1",
            "save time i(vlaser)",
            "run",
            "let i_vcsel = i(vlaser)",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {record} i_vcsel",
            ".endc",
            "",
            ".end"]


def parameters_lines():
    return [f".param ui={UI_S:.6g} tedge={EDGE_S:.6g} tlead={LEAD_S:.6g}", ""]


def transistor_deck(header, netlist, driver, fixture, bits, record="transistors.dat"):
    lines = ["roamod transistor driver on a short PRBS7 piece",
             f".include {header}",
             f".include {netlist}",
             f".include {driver}",
             f".include {fixture}",
             "",
             *parameters_lines(),
             *body(bits, record)]
    return "\n".join(lines) + "\n"


def model_lines(title, header, osdi, card, fixture):
    """The title, the compiled model in the driver's place and the bench fixture."""
    return [title,
            ".control",
            f"pre_osdi {osdi}",
            ".endc",
            f".include {header}",
            "",
            "* the model in the driver's place",
            f".subckt vcsel_driver {PINS}",
            f"nmodel {PINS} driver",
            card,
            ".ends vcsel_driver",
            "",
            f".include {fixture}",
            ""]


def model_deck(header, osdi, card, fixture, bits, record="model.dat"):
    lines = [*model_lines("roamod Verilog-A driver model on a short PRBS7 piece", header, osdi, card, fixture),
             *parameters_lines(),
             *body(bits, record)]
    return "\n".join(lines) + "\n"
