# Verilog-A driver model

`vcsel_driver.va` is a behavioural model of the whole driver for OpenVAF. It has the pins of the `vcsel_driver` subcircuit, so a deck can put it in the transistors' place in benches/fixture.sp. It is continuous time only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them.

## Equations

The inputs are terminated by `term_resistance` per side to an internal VTERM at `term_level`. The preamplifier is a limiting stage followed by one pole:

    drive + drive_tau d(drive)/dt = drive_offset + drive_swing tanh(drive_gain (V(INP) - V(INN)) / drive_swing)

The degenerated output stage takes the drive with its low-frequency transconductance g_m / (2 (1 + g_m R_e/2)), then applies its zero at 1/(R_e C_e) and its pole at (1 + g_m R_e/2)/(R_e C_e). Only then is the shunt current limited to between zero and the tail current, so the zero cannot push the anode current past what the pair can deliver. A positive drive turns the shunt off and gives the high VCSEL current, as INP above INN does on the transistors.

The tail current is `tail_current` at `tail_code`, plus `tail_step` for every MOD code above it. The anode current is `anode_current` at `anode_code` and `anode_level`, plus `anode_step` a BIAS code, less `anode_conductance` times the anode's rise above `anode_level`. The codes are decoded from the pins against half the supply. The anode carries `anode_capacitance` to VSS, and the fixture adds the pad and the VCSEL as it does for the transistors.

## Parameters from the block runs

The model bench runs each block alone at the corner that signoff gives it, in its own small deck under `tail/`, `stage/`, `anode/` and `front/` of the run folder.

| Block run | Blocks | Held | Parameters |
|---|---|---|---|
| tail | tail_dac, anode_replica, bias, output_stage | MOD 15, the anode side fully on, both collectors at 1.65 V | `tail_current`: the collector current of both sides |
| stage | output_stage, bias | the tail current of the tail run, bases at one level through 62 and 50 ohm | `stage_re` from the emitter resistor drop, `stage_gm` from the 10 MHz transconductance, `stage_ce` from the 1 GHz emitter admittance, the collector's 1 GHz capacitance |
| anode | anode_dac, bias | BIAS 8, the output at 1.65 and 2.11 V | `anode_current` at 2.11 V, `anode_conductance` between the levels, the drain capacitance at 1 GHz (mean of both levels) |
| front | input_buffer, preamp, bias, output_stage | the tester's forced ±1.5 mA per pin and the balanced input | `term_resistance`, `term_level`, `drive_offset`, `drive_gain` (10 MHz), `drive_tau` from the -3 dB frequency, `drive_swing` fitted to the held states |

`anode_capacitance` is the anode DAC's drain capacitance, the shunt collector's and the top level's estimated wire load on ANODE, read from ip/vcsel_driver.sp. The tail run includes the anode replica, because the model holds the anode DAC's output conductance, which takes the replica's share back out of the modulation. The steps `tail_step` and `anode_step` are the DACs' design steps (0.1 and 0.14 mA), because the bench measures only the nominal codes.

The parameters go to `parameters.txt` in the run folder, one `name = value` line each in SI units under the title line `roamod model parameters`.

## Comparison

The bench compiles the model into the run folder with openvaf, then runs the model and the transistor driver on bits 0 to 35 of the eye's PRBS7 period at 25 Gb/s, through the board as the eye deck drives them. Both records are measured the same way by `compare.py`:

- the delay is the mean time from the end of each run of five or more bits to the current's mid-level crossing;
- the one and zero levels are the means over the central 20% of the next-to-last bit of each such run, delayed;
- the rise time is the 20-80% time of every rising edge from three or more zeros into three or more ones (here the edge at bit 31).

The errors are the distances of the model's modulation current and rise time from the transistors', in % of the transistors' figures. A missing or garbled record, a record that never reaches its levels, and a one level that is not above the zero level all fail.

| Figure | Meaning |
|---|---|
| mod_error_pct, rise_error_pct | the model's errors, judged by the model_mod and model_rise rows |
| mod_model_ma, mod_transistor_ma | modulation current of each record |
| rise_model_ps, rise_transistor_ps | 20-80% rise time of each record |

Under signoff the bench is the `model` command bench:

```
signoff sim signoff/roamod.toml model --corner typ --out build/model/typ
```

Outside signoff, start it from the project root with a corner header and a netlist of the leaf blocks:

```
python3 -m model.bench --header HEADER --netlist CELLS --folder build/model/run
```

It exits with 1 when a simulation, the compilation or a measurement fails.

## Long eyes

`make model_eyes` runs the model alone on one PRBS15 period (`tclsh scripts/prbs.tcl -order 15`) at 25 and 32 Gb/s at every corner, with the parameters of that corner's model bench, and measures each eye with scripts/eye.tcl. The table goes to build/model_eyes/table.md, failures too.

## Tests

`python3 tests/run_python.py` runs the model's tests (tests/test_model_*.py) on the records and files in tests/cases/model_*. The two good records are first-order responses to the bench's bits with known levels and rise times, one rising faster than it falls and one the other way round.
