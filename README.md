# roamod

roamod is a one-lane 25 Gb/s NRZ VCSEL driver hard macro for IHP SG13G2, for the transmitter
of a parallel optical link. It drives a common-cathode VCSEL from one 3.3 V supply and a
100 uA reference current. An hv PMOS DAC sources the high-state current into the anode, and an
npn13G2 current switch shunts the trimmed modulation current away from it. The switch pair
carries R_e parallel C_e emitter degeneration whose zero sits near the anode pole, so the
small-signal bandwidth grows by about (1 + g_m R_e/2) with no inductor. A replica of the anode
array at the two anode levels adds the array's own loss between them to the tail, so the
modulation and low state hold after a single production trim. Both currents are trimmed
through static code pins. The output stage and the tail DAC are drawn from the kit's PCells.

The integrator's document is the datasheet, [`doc/datasheet.rst`](doc/datasheet.rst): pins,
operating conditions, codes, the fixture, every figure of the specification with its view and
run, the trim before and after, and the plots. The macro holds no logic, because its codes are
pins driven by the host chip, so the specification's logic checks (a self-checking bench, a
reset test, the OpenROAD flow and a planted logic fault) do not apply to it.

```
 INP/INN ─► input_buffer ─► preamp ─► output_stage ─┬─ shunt side ─► ANODE ─► pad ─► VCSEL
            50 ohm to VTERM  pair, 10 Nx1  pair, Re‖Ce │            anode_dac (BIAS3..0)
            emitter followers 50/54 ohm    CB cascodes └─ dummy side ─► dummy_load + anode_dac
                                              ▲
                                tail_dac (MOD4..0)
 IREF ─► bias ─► VB (tail reference, helper loop), PG (PMOS reference), VRAIL, VCAS, VTERM
 PG, VB ─► anode_replica ─► TAIL (nine times the loss of six anode units between the two levels)
```

## Results

The figures below come from run R12, the `.ci/run` from a clean clone of commit 9a18c8d with
an empty HOME. Its `signoff run signoff/roamod.toml` ended in SIGNOFF OPEN (the one failed
item, dummy tracking, is on the pending list and marked out of reach), and the drawn-block
configurations ended in SIGNOFF PASS. In every roamod bench the output stage and the tail DAC
are simulated from their extracted layouts (capacitance only) and the other blocks from their
schematics with estimated wire loads, a view called "extracted core". The datasheet gives every
row with its minimum, typical and maximum.

| Figure | Value | View | Run | Limit |
|---|---|---|---|---|
| 25 Gb/s vertical eye opening, worst corner | 67.1% (fast_hot), 68.5% at typ | extracted core | R12 | at least 60% |
| 25 Gb/s horizontal eye opening, worst corner | 0.920 UI (fast_cold) | extracted core | R12 | at least 0.6 UI |
| Small-signal bandwidth, worst corner | 17.7 GHz (slow_hot) | extracted core | R12 | at least 15 GHz |
| Modulation after trim, 50 samples | 5.90 to 6.12 mA | extracted core | R12 | 5.82 to 6.18 mA |
| Low state after trim, 50 samples | 1.37 to 1.59 mA | extracted core | R12 | 1.35 to 1.65 mA |
| Eye crossing before trim, 8 samples | 49.8 to 53.8% | extracted core | R12 | 45 to 55% |
| Largest V_CE of the 133 npn13G2 | 1.41 V (fast_hot, rail follower) | extracted core | R12 | at most 1.5 V |
| Supply power at typ | 121.6 mW | extracted core | R12 | at most 150 mW |
| Model against transistors, worst | 1.4% modulation, 8.8% rise (slow_hot) | model and extracted core | R12 | at most 10% |
| Start-up settled error, worst | 0.0003% | extracted core | R12 | at most 0.1% |
| 32 Gb/s vertical eye opening, worst | 51.5% (slow_hot) | extracted core | R12 | at least 40% (stretch) |
| Dummy against anode, worst | 0.111 V (slow_cold) | extracted core | R12 | at most 0.1 V (out of reach) |

The trim is done once at 3.3 V and 27 C, with the corner's process models and the sample's
mismatch, and the codes are then held at the corner's supply and temperature. The dummy
tracking row stays open after three recorded attempts (`doc/design_notes.rst`, item 28). A
review of the anode replica found three faults (`doc/design_review.rst`): A2 and A3 are fixed,
and A1, the replica's levels following VB rather than the VCSEL, stays open. At nine crossed
corners outside CI (`make crossed`, `doc/crossed_corners.rst`) tail and cascode headroom miss
their floors at the highest codes, and those misses stand in `signoff/pending`.

### Release check

`signoff run --release` was run on each configuration at commit da41324. roamod ended in
SIGNOFF OPEN: its one failed item, dummy tracking, is unmet and recorded out of reach with three
attempts (`doc/attempts/`), so the driver is not signed off for release. output_stage and
tail_dac ended in SIGNOFF PASS. The first release run of roamod ended in SIGNOFF FAIL, because the
row's out_of_reach entries were written as text rather than as the files of the attempts; that was
mended before the second run.

The drawn blocks are signed off on their own by `signoff/output_stage.toml` and
`signoff/tail_dac.toml`: the kit's DRC, LVS against the schematic, the capacitance extraction,
and one row each on the block alone at every corner, all from their extracted layouts. Both
ended in SIGNOFF PASS in run R12, and the planted missing anode via was caught by LVS.

| Block | Area | Row on the block alone | Worst | Limit |
|---|---|---|---|---|
| output_stage | 4373 um2 | bandwidth from the switch bases to the VCSEL current | 26.2 GHz, slow_hot | at least 15 GHz |
| tail_dac | 14163 um2 | tail current at MOD 15 | 5.89 mA, slow_hot | 5.1 to 7.2 mA |

![25 Gb/s eye at typ](doc/eye_typ.png)

The eye is drawn by `scripts/plot_eye.tcl` from run R12's typical eye record. The layouts
below are drawn by `layout/snapshot.py` (`make doc/output_stage_layout.png
doc/tail_dac_layout.png`).

![output stage layout](doc/output_stage_layout.png)

![tail DAC layout](doc/tail_dac_layout.png)

### CPU time

Run R13, the whole `.ci/run` (tests, layouts, the three configurations with their eye runs at
five corners, eight mismatch samples and three 32 Gb/s corners, 50 trim samples, the model and
start-up benches at five corners, the other benches and the three planted faults), took 41.0 CPU
minutes and 10 minutes 14 seconds on 8 cores, so about 20 minutes on 2 cores. It printed 301
passed, 0 failed, and every figure of R12 to the last digit. Beside it, from a clean clone of its
own started a minute later, the CI of commit a5274a6 took 72.4 CPU minutes and 15 minutes 36
seconds, so CI takes 57% of that commit's CPU time while it also runs the model, start-up and
drawn-block checks that commit lacked. R12 beside another a5274a6 run took 42.7 against 75.9 CPU
minutes, 56%. The half that was aimed at is not reached (`signoff/pending`, design notes item 48).
Of R13's time the trim's ngspice runs took 15.4 CPU minutes.

## Running it

The main job runs the 25 Gb/s PRBS7 eye at the typical corner, prints its figures and draws
`doc/eye_typ.png`:

    make eye

The project's own tests (the measurements, generators and plots, the trim procedure, the model
comparison and the datasheet tables):

    make test

The layouts are built with `make layout` into `build/gds/` (no GDS is committed). The whole
sign-off of the driver, every bench at every corner, runs with `make signoff`; the drawn blocks
run with `signoff run signoff/output_stage.toml` and `signoff run signoff/tail_dac.toml`. After
a change to `ip/`, `make probes` writes the eye bench's V_CE probes of every npn13G2 again.
`make crossed` runs the short benches at the crossed corners, `make model_eyes` the model's
PRBS15 eyes at every corner, and `make crossing_trimmed` the eye crossing after trim over the
mismatch samples, all outside CI. `make figures` draws the datasheet's plots from a sign-off run
folder, and `make datasheet DATASHEET_RUN=NAME` writes its tables from `build/signoff`.
CI runs `bash .ci/run`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45, OpenVAF (which compiles the Verilog-A model), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in
`$PYTHON_EXE`, Magic and Netgen (which signoff runs for LVS and extraction), Tcl 8.6 with
tcllib, Python 3.11 and gnuplot. `.ci/run` installs the Debian packages. The last line of `signoff run` is the verdict,
and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built
yet, stand in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and `vcsel_driver.sp` |
| `benches/` | ngspice decks and the fixture |
| `scripts/` | Tcl measurements (eye, DNL, loop margin, start-up), generators (V_CE probes, PRBS), plots and the datasheet tables |
| `layout/` | KLayout scripts of the drawn blocks and the layout snapshot |
| `trim/` | the Python trim procedure and its tester |
| `model/` | the Verilog-A model and its model bench |
| `crossed/`, `datasheet/` | configurations run outside CI: crossed corners, the eye after trim |
| `signoff/` | the sign-off configurations, the locked limits, the pending list |
| `tests/` | tests, with `cases/` for the project's own inputs and `faults/` for planted faults |
| `doc/` | design review, design notes, plots |
