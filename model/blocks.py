# Block runs that parameterise the model

import math

# Nominal codes, at which the DAC currents are measured
MOD_CODE = 15
BIAS_CODE = 8

# Anode levels of the fixture's VCSEL at the low (1.5 mA) and high (7.56 mA) states
LOW_ANODE_V = 1.65
HIGH_ANODE_V = 2.11

# Preamp drive of the switch bases, as benches/output_stage.sp holds it: 10 mA of tail into 54 and 50 ohm
STANDING_A = 1.43e-3
STEERED_A = 7.14e-3
SHUNT_LOAD_OHM = 54
DUMMY_LOAD_OHM = 50

# Static input of the tester, forced into each pin
FORCED_A = 1.5e-3

# Frequencies of the small-signal readings
LOW_HZ = 10e6
CAPACITANCE_HZ = 1e9


def header(title, corner_header, netlist):
    return [title,
            f".include {corner_header}",
            f".include {netlist}",
            "",
            "* supply, reference and bias block",
            "vsupply vdd 0 {vdd}",
            "iref vdd iref 100u",
            "xbias vdd 0 iref vb pg vrail vcas vterm bias",
            ""]


def code_pins(prefix, bits, code):
    lines = []
    for bit in reversed(range(bits)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {level}")
    return lines


def control(lines):
    """Wrap the analyses, which append their results to results.txt as 'name = value'."""
    return [".options rshunt=1e12",
            "",
            ".control",
            "set num_threads=1",
            "set numdgt=10",
            *lines,
            ".endc",
            "",
            ".end"]


def keep(*names):
    return f"print {' '.join(names)} >> results.txt"


def tail_deck(corner_header, netlist):
    """Tail DAC and anode replica at MOD 15 into the output stage, fully steered to the anode side."""
    results = ["dac_a", "replica_a", "shunt_a", "dummy_a"]
    lines = header("roamod model block run: tail current at the nominal MOD code", corner_header, netlist)
    lines += ["* tail DAC and the anode replica, read apart",
              "xdac vdd 0 dactail vb mod4 mod3 mod2 mod1 mod0 tail_dac",
              "vdac dactail tail 0",
              "xreplica vdd 0 pg vb replicatail anode_replica",
              "vreplica replicatail tail 0",
              *code_pins("mod", 5, MOD_CODE),
              "",
              "* output stage with the anode side on, both collectors at the low-state anode level",
              "xoutput 0 ba bd tail vcas anode dummy output_stage",
              f"rloada vrail ba {SHUNT_LOAD_OHM}",
              f"rloadd vrail bd {DUMMY_LOAD_OHM}",
              f"ipreampa ba 0 {STANDING_A:g}",
              f"ipreampd bd 0 {STANDING_A + STEERED_A:g}",
              f"vanode anode 0 {LOW_ANODE_V:g}",
              f"vdummy dummy 0 {LOW_ANODE_V:g}",
              ""]
    lines += control(["op",
                      "let dac_a = -i(vdac)",
                      "let replica_a = -i(vreplica)",
                      "let shunt_a = -i(vanode)",
                      "let dummy_a = -i(vdummy)",
                      keep(*results)])
    return "\n".join(lines) + "\n", results


def stage_deck(corner_header, netlist, tail_a):
    """Output stage at balance on an ideal tail: emitter network, transconductance and collector capacitance."""
    results = ["tail_a", "collectors_a", "emitter_drop_v", "gm_low_s", "emitter_ratio_real", "emitter_ratio_imag",
               "collector_admittance_imag"]
    # Share the preamp current so that the bases sit at one level across the unequal loads
    total = 2 * STANDING_A + STEERED_A
    shunt_side = total * DUMMY_LOAD_OHM / (SHUNT_LOAD_OHM + DUMMY_LOAD_OHM)
    lines = header("roamod model block run: output stage at balance", corner_header, netlist)
    lines += ["* stage under test on its measured tail current",
              "xdut 0 ba bd tail vcas anode dummy output_stage",
              f"itail tail 0 {tail_a:.6g}",
              f"rloada vrail ba {SHUNT_LOAD_OHM}",
              f"rloadd vrail bd {DUMMY_LOAD_OHM}",
              f"ipreampa ba 0 dc {shunt_side:.6g} ac 0.5m",
              f"ipreampd bd 0 dc {total - shunt_side:.6g} ac -0.5m",
              f"vanode anode 0 dc {LOW_ANODE_V:g} ac 0",
              f"vdummy dummy 0 {LOW_ANODE_V:g}",
              ""]
    analyses = [
        "* emitter resistor drop at balance, both sides",
        "op",
        f"let tail_a = {tail_a:.6g}",
        "let collectors_a = -i(vanode) - i(vdummy)",
        "let emitter_drop_v = (v(xdut.emita) + v(xdut.emitd))/2 - v(tail)",
        keep("tail_a", "collectors_a", "emitter_drop_v"),
        "",
        "* transconductance of one side, then its emitter network against its collector current",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        "let gm_low_s = real(-i(vanode)/((v(ba) - v(bd))/2))",
        keep("gm_low_s"),
        f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
        "let ratio = -i(vanode)/(v(xdut.emita) - v(tail))",
        "let emitter_ratio_real = real(ratio)",
        "let emitter_ratio_imag = imag(ratio)",
        keep("emitter_ratio_real", "emitter_ratio_imag"),
        "",
        "* capacitance at the anode collector",
        "alter ipreampa ac = 0",
        "alter ipreampd ac = 0",
        "alter vanode ac = 1",
        f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
        "let collector_admittance_imag = imag(-i(vanode))",
        keep("collector_admittance_imag")]
    lines += control(analyses)
    return "\n".join(lines) + "\n", results


def anode_deck(corner_header, netlist):
    """Anode DAC at BIAS 8 at both anode levels: current and drain capacitance."""
    results = ["low_a", "high_a", "low_admittance_imag", "high_admittance_imag"]
    lines = header("roamod model block run: anode DAC at the nominal BIAS code", corner_header, netlist)
    lines += ["* DAC under test, its output held at the VCSEL's levels",
              "xdac vdd 0 out pg bias3 bias2 bias1 bias0 anode_dac",
              *code_pins("bias", 4, BIAS_CODE),
              f"vout out 0 dc {LOW_ANODE_V:g} ac 1",
              ""]
    analyses = ["* current and admittance at each level",
                f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                "let low_admittance_imag = imag(-i(vout))",
                keep("low_admittance_imag"),
                "op",
                "let low_a = i(vout)",
                keep("low_a"),
                f"alter vout dc = {HIGH_ANODE_V:g}",
                f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                "let high_admittance_imag = imag(-i(vout))",
                keep("high_admittance_imag"),
                "op",
                "let high_a = i(vout)",
                keep("high_a")]
    lines += control(analyses)
    return "\n".join(lines) + "\n", results


def front_deck(corner_header, netlist, tail_a):
    """Input buffer and preamp into the output stage's bases: termination, gain, swing and pole."""
    results = ["term_v", "pin_v", "balanced_v", "high_v", "low_v", "gain_low", "corner_hz"]
    lines = header("roamod model block run: input buffer and preamp", corner_header, netlist)
    lines += ["* front end under test, loaded by the output stage on its measured tail",
              "xbuffer vdd 0 inp inn vterm vb bufferp buffern input_buffer",
              "xpreamp 0 bufferp buffern vrail vb preampp preampn preamp",
              "xoutput 0 preampn preampp tail vcas anode dummy output_stage",
              f"itail tail 0 {tail_a:.6g}",
              f"vanode anode 0 {LOW_ANODE_V:g}",
              f"vdummy dummy 0 {LOW_ANODE_V:g}",
              "",
              "* forced input currents, state -1, 0 or 1 as the tester holds the data",
              "vstate state 0 0",
              f"gforcep 0 inp state 0 {FORCED_A:g}",
              f"gforcen inn 0 state 0 {FORCED_A:g}",
              "iacp 0 inp dc 0 ac 0.5m",
              "iacn inn 0 dc 0 ac 0.5m",
              ""]
    analyses = ["* gain and pole from the pins to the switch bases at the balanced input",
                f"ac dec 20 {LOW_HZ:g} 200g",
                "let gain = abs((v(preampp) - v(preampn))/(v(inp) - v(inn)))",
                "let gain_low = gain[0]",
                "let corner = gain_low/sqrt(2)",
                "meas ac corner_hz when gain=corner fall=1",
                keep("gain_low", "corner_hz"),
                "",
                "* static levels at the balanced and both held states",
                "dc vstate -1 1 1",
                "let drive = v(preampp) - v(preampn)",
                "let balanced_v = drive[1]",
                "let high_v = drive[2]",
                "let low_v = drive[0]",
                "let term_v = v(vterm)[1]",
                "let pin_v = v(inp)[2] - v(inn)[2]",
                keep("balanced_v", "high_v", "low_v", "term_v", "pin_v")]
    lines += control(analyses)
    return "\n".join(lines) + "\n", results


def fit_swing(gain, held_v, input_v):
    """Swing S of S tanh(gain v / S) that passes through held_v at input_v."""
    linear = gain * input_v
    if not 0 < held_v < linear:
        raise ValueError(f"the held drive {held_v:.4g} V is not between 0 and the linear {linear:.4g} V")

    # Bisect on S; S tanh(x/S) rises with S towards x
    lower, upper = held_v, held_v
    while upper * math.tanh(linear / upper) < held_v:
        upper *= 2
    for _ in range(200):
        middle = 0.5 * (lower + upper)
        if middle * math.tanh(linear / middle) < held_v:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)
