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

The figures below come from run R16, the `.ci/run` from a clean clone of commit 0261e47 with an
empty HOME. In every roamod bench the output stage and the tail DAC are simulated from their
extracted layouts with their wire resistance, and the other blocks from their schematics with
estimated wire loads, a view called "extracted core". R16 ended with three operating points that
KLU could not solve (one slow_cold crossing sample, the fast_hot start-up and the model bench's
fast_cold run of the planted model fault), so its roamod verdict was SIGNOFF FAIL. Commit 1c92fb6
put the eye, start-up and model decks on the sparse solver, which solves all three, and run R17,
the clean-clone CI of that tree, had not finished when this record was written. The datasheet gives every row with its minimum, typical and
maximum, and its margin to the nearest limit.

| Figure | Value | View | Run | Limit |
|---|---|---|---|---|
| 25 Gb/s vertical eye opening, worst corner | 69.6% (slow_hot), 70.5% at typ | extracted core | R16 | at least 60% |
| 25 Gb/s horizontal eye opening, worst corner | 0.881 UI (slow_cold) | extracted core | R16 | at least 0.6 UI |
| Eye amplitude | 5.58 (slow_hot) to 5.78 mA | extracted core | R16 | 5.4 to 6.6 mA |
| Small-signal bandwidth, worst corner | 15.6 GHz (slow_hot), 17.6 GHz at typ | extracted core | R16 | at least 15 GHz |
| Modulation after trim, 50 samples | 5.87 to 6.12 mA | extracted core | R16 | 5.82 to 6.18 mA |
| Low state after trim, 50 samples | 1.39 to 1.60 mA | extracted core | R16 | 1.35 to 1.65 mA |
| Eye crossing before trim, 8 samples at each corner | 47.7 to 53.6% (39 of 40 samples) | extracted core | R16 | 45 to 55% |
| Eye crossing, 49 samples at slow_hot | mean 52.7%, sigma 0.86, worst 54.4% (sample 20) | extracted core | MM1 | 45 to 55% |
| Largest V_CE of the 180 npn13G2 | 1.45 V (slow_cold) | extracted core | R16 | at most 1.5 V |
| Least V_CE of the 125 current sources | 0.420 V (slow_hot, tail unit, MOD 31 BIAS 15, low state) | extracted core | R16 | at least 0.40 V |
| Supply power at typ | 124.8 mW | extracted core | R16 | at most 150 mW |
| Model against transistors, worst | 1.1% modulation (slow_cold), 7.7% rise (slow_hot) | model and extracted core | R16 | at most 10% |
| 32 Gb/s vertical eye opening, worst | 52.5% (slow_hot) | extracted core | R16 | at least 40% (stretch) |
| Dummy against anode, worst | 0.196 V (slow_cold) | extracted core | R16 | at most 0.1 V (out of reach) |

The eye's one and zero levels are the means over the central 20% of the next-to-last bit of each
run of five or more equal bits, so the vertical opening and the crossing are shares of the settled
modulation. On a sampling oscilloscope's levels, the means over the centre 20% of every bit, the
untrimmed crossing reads higher and leaves the 45 to 55% window at the slow corners.

The trim is done once at 3.3 V and 27 C, with the corner's process models and the sample's
mismatch, and the codes are then held at the corner's supply and temperature. The dummy tracking
row stays open after three recorded attempts (`doc/design_notes.rst`, items 28 and 53), and it
reads worse than before because the dummy's diodes were made smaller so that the dummy cascode
keeps its headroom at 85 C. Run MM1 is `make mismatch` with 50 samples (`MISMATCH_SAMPLES=50`),
whose eye step ended before the trim step because KLU failed sample 25's operating point, so it
recorded 49 crossings and no trim samples. At nine crossed corners outside CI (run X2, the dc and
ac benches, `doc/crossed_corners.rst`) one tail unit keeps 0.396 V and the bandwidth reads
14.79 GHz at slow_fast_rc_hot_low, and both stand in `signoff/pending` with the 100-sample run.

### Drawn blocks

The drawn blocks are signed off on their own by `signoff/output_stage.toml` and
`signoff/tail_dac.toml`: the kit's DRC, LVS against the schematic, the extraction with wire
resistance, and one row each on the block alone at every corner, all from their extracted
layouts. Both ended in SIGNOFF PASS in run R16, and the planted missing anode via was caught by
LVS. At MOD 31 the tail units' emitter feet sit at most 0.56 mV above the array's VSS port
(design notes, item 49).

| Block | Area | Row on the block alone | Worst | Limit |
|---|---|---|---|---|
| output_stage | 5646 um2 | bandwidth from the switch bases to the VCSEL current | 22.9 GHz, slow_hot | at least 15 GHz |
| tail_dac | 14377 um2 | tail current at MOD 15 | 5.85 mA, slow_hot | 5.1 to 7.2 mA |

![25 Gb/s eye at typ](doc/eye_typ.png)

The eye is drawn by `scripts/plot_eye.tcl` from run R16's typical eye record. The layouts below are
drawn by `layout/snapshot.py` (`make doc/output_stage_layout.png doc/tail_dac_layout.png`).

![output stage layout](doc/output_stage_layout.png)

![tail DAC layout](doc/tail_dac_layout.png)

### CPU time

Run R16, the whole `.ci/run` of commit 0261e47 from a clean clone with an empty HOME (tests,
layouts, the three configurations with their eye runs at five corners, eight mismatch samples at
every corner and three 32 Gb/s corners, 50 trim samples, the model and start-up benches at five
corners, the other benches and the three planted faults, both drawn blocks extracted with wire
resistance), took 259.3 CPU minutes and 51.4 minutes on 8 cores, while the 50-sample mismatch run
and the crossed-corner runs shared the machine, so about 130 minutes on 2 cores, over CI's two
hours there. It printed 341 passed, 0 failed, and exited 1 on the three operating points of item
57. The landed commit f9b7c6f's CI (run B1, from its own clean clone, started beside an earlier
attempt of this session's CI that was stopped, and alongside other simulations) took 85.4 CPU
minutes and 20.9 minutes, and the same commit alone took 37.5 CPU minutes in its own session
(R15), so CPU minutes grow under load and B1 and R16 are not a fair pair. Run R17 of commit
1c92fb6, the same tree on the sparse solver, ran alone from 19:58 and had finished its trim
and 21 of its 48 eye runs after 31 minutes, when this record was written, so its CPU time is not
recorded here. The extra 32 crossing samples, the sparse solver of the eye decks and the wire
resistance of both drawn blocks are most of the growth. Halving the CI of commit a5274a6 stays
open in `signoff/pending`, and so does CI's time on a 2-core machine.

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
a change to `ip/`, `make probes` writes the eye bench's V_CE probes of every npn13G2 and the dc
bench's probes of every current-setting npn13G2 again. `make crossed` runs the short benches at
the crossed corners, `make model_eyes` the model's PRBS15 eyes at every corner, `make
crossing_trimmed` the eye crossing after trim over the mismatch samples, and `make mismatch` the
crossing and the trim over 100 mismatch samples at their worst corners (`MISMATCH_SAMPLES` sets
the count), all outside CI. `make figures` draws the datasheet's plots from a sign-off run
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
| `scripts/` | Tcl measurements (eye, DNL, loop margin, start-up), generators (V_CE and current-source probes, PRBS), plots, the datasheet tables and the mismatch statistics |
| `layout/` | KLayout scripts of the drawn blocks and the layout snapshot |
| `trim/` | the Python trim procedure and its tester |
| `model/` | the Verilog-A model and its model bench |
| `crossed/`, `datasheet/` | configurations run outside CI: crossed corners, the eye after trim, the long mismatch runs |
| `signoff/` | the sign-off configurations, the locked limits, the pending list |
| `tests/` | tests, with `cases/` for the project's own inputs and `faults/` for planted faults |
| `doc/` | design review, design notes, plots |
