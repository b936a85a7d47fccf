roamod datasheet
================

roamod is a one-lane 25 Gb/s NRZ VCSEL driver hard macro for IHP SG13G2. It drives a
common-cathode VCSEL from one 3.3 V supply and a 100 uA reference current. An hv PMOS DAC
sources the high-state current into the anode, and an npn13G2 current switch with R_e parallel
C_e emitter degeneration shunts the modulation current away from it. The degeneration's zero
sits near the anode pole, so the bandwidth grows by about (1 + g_m R_e/2) with no inductor.
Both currents are set by static code pins and trimmed once in production. The output stage and
the tail DAC are drawn from the kit's PCells.

The macro holds no logic. Its codes are pins, driven by the host chip, so the specification's
logic checks (a self-checking bench, a reset test, the OpenROAD flow and a planted logic fault)
do not apply to it.

Block diagram
-------------

::

   INP/INN ─► input_buffer ─► preamp ─► output_stage ─┬─ shunt side ─► ANODE ─► pad ─► VCSEL
              50 ohm to VTERM  pair, 10 Nx1  pair, Re‖Ce │            anode_dac (BIAS3..0)
              emitter followers 50/54 ohm    CB cascodes └─ dummy side ─► dummy_load + anode_dac
                                                ▲
                                  tail_dac (MOD4..0)
   IREF ─► bias ─► VB (tail reference, helper loop), PG (PMOS reference), VRAIL, VCAS, VTERM
   PG, VB ─► anode_replica ─► TAIL (nine times the loss of six anode units between the two levels)

The input buffer terminates each input in 50 ohm to VTERM and shifts the data down by one
V_BE. The preamplifier is a resistively loaded npn13G2 pair without emitter resistors, which
steers its 10 mA fully and swings each switch base by about 0.5 V. The switch pair steers the tail current either
from the anode (low state) or from the dummy load, which holds the other collector at the
anode's level. The anode replica holds six anode units at each of the two anode levels and adds
nine times their current difference to the tail, so the modulation current keeps its trim when
the anode array loses current at the lower V_SD of the high state.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 3.135 to 3.465 V, ground
   * - INP, INN
     - input
     - differential data, 50 ohm to VTERM each, AC coupled on the board; INP above INN gives
       the high VCSEL current
   * - ANODE
     - output
     - VCSEL anode, through the pad; the VCSEL cathode is grounded
   * - IREF
     - input
     - 100 uA reference current sourced into the pin from VDD
   * - MOD4 to MOD0
     - static input
     - modulation code, binary, CMOS levels
   * - BIAS3 to BIAS0
     - static input
     - high-state current code, binary, CMOS levels

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 3.135 to 3.465 V
     -
   * - Junction temperature
     - 0 to 85 C
     -
   * - Reference current IREF
     - 100 uA
     - the tail and anode currents scale with it
   * - Data swing at the pins
     - 300 mV differential
     - 600 mV open-circuit through 50 ohm, 15 ps edges from 0 to 100% (linear)
   * - Anode compliance
     - 1.635 to 2.18 V
     - the VCSEL's voltage from 1.35 mA to the highest BIAS code
   * - Code pins
     - static
     - change BIAS only while the link is idle (see below)

With 15 ps data edges taken from 20 to 80%, the untrimmed crossing leaves its 45 to 55% window at
slow_hot over mismatch.

Codes
-----

The nominal codes are MOD 15 and BIAS 8. The MOD code sets the tail current through a 5-bit
binary npn13G2 mirror, and the BIAS code sets the high-state current through a 4-bit binary hv
PMOS mirror. In run R16 at typ, extracted core, the modulation current runs from 4.41 mA at MOD 0
to 7.33 mA at MOD 31 in steps of about 0.094 mA, and the high-state current from 6.49 mA at BIAS
0 to 8.52 mA at BIAS 15 in steps of about 0.135 mA. Keep the modulation under the high-state
current: MOD 31 with BIAS 0 asks for about 8 mA of modulation against 6.49 mA, so the shunt
saturates and no VCSEL current flows in the low state. That setting is outside the operating
range and no figure is given for it. The low-state current is the high-state
current less the modulation current.

When a BIAS pin passes through its switching threshold, its gate line's pass switch and pull-up
conduct together for a moment and disturb the PMOS reference, so the anode current dips during
the change (design notes, item 32). With static pins this has no effect.

Production trim
---------------

A part is trimmed once, at 3.3 V and 27 C, as a tester would: the data input is held static by
forced currents and the DC VCSEL current is measured in both states. MOD is binary-searched on
the difference of the two states, then BIAS on the low state at the trimmed MOD, and each search
keeps the nearer of the two codes that bracket its target. The targets are 6.02 and 1.455 mA,
which were set to centre the drift over supply and temperature of the earlier circuit (-1.7 to
+1.0% in modulation, 0 to +0.09 mA in the low state) on the specification's 6.0 and 1.5 mA. On
the present circuit the 50 trimmed samples of run R16 read 5.87 to 6.12 mA and 1.39 to 1.60 mA,
so the targets still centre both windows. The procedure and its refusal rules
are in ``trim/README.md``.

Test fixture
------------

Every figure below was taken in the same fixture (``benches/fixture.sp``).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Model
   * - VCSEL
     - ANODE to a 150 fF pad capacitor, then 62 ohm to the junction, a diode (N = 2, IS =
       1.29e-16 A, held at 27 C) with 100 fF. It gives 2.0 V at 6 mA, 1.65 V at 1.5 mA and
       2.11 V at 7.5 mA at every temperature.
   * - Data, eye and AC benches
     - two sources, each through 50 ohm and 100 nF, PRBS7 from x^7 + x^6 + 1 with 15 ps edges
       from 0 to 100% (linear)
   * - Data, trim and DC benches
     - 1.5 mA forced into one pin and out of the other, 150 mV at the pins
   * - Reference
     - 100 uA ideal source from VDD into IREF
   * - Codes
     - DC levels of 0 V or VDD through 1 kohm

Views
-----

Each figure names its view. "Extracted core" is the whole driver with the output stage and the
tail DAC simulated from their extracted layouts, with the wire resistance of both, and every
other block from its schematic with estimated wire loads. "Extracted" is a drawn block alone from its extracted
layout. "Model" is the Verilog-A model of ``model/``. The sign-off corners are typ (tt, 3.3 V,
27 C), slow_cold and slow_hot (ss MOS, worst-case passives and npn13G2, 3.135 V, 0 and 85 C), and
fast_cold and fast_hot (ff, best-case, 3.465 V, 0 and 85 C).

Runs
----

Every figure names the run that made it. All runs are from 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - What was run
     - Commit
     - Where it is used
   * - R16
     - ``.ci/run`` from a clean clone with an empty HOME: every configuration of ``signoff/``
       at every corner and sample, both drawn blocks extracted with wire resistance
     - 0261e47
     - the tables, the codes, the plots
   * - R17
     - the same on the sparse solver for the eye, start-up and model decks; not finished when
       this datasheet was written
     - 1c92fb6
     - none yet
   * - MM1
     - ``make mismatch MISMATCH_SAMPLES=50``, the crossing over mismatch at slow_hot; its eye
       step ended on one failed operating point, so no trim samples ran
     - 0261e47
     - the long mismatch record
   * - X2
     - ``signoff sim crossed/roamod.toml dc`` and ``ac`` at the nine crossed corners
     - 0261e47
     - crossed corners
   * - R12
     - ``.ci/run`` of the earlier circuit (R_e/2 of 33 ohm, bias levels from IREF times rppd)
     - 9a18c8d
     - none now
   * - R8
     - the same as R12, with the eye stepped at up to 2 ps as in T1
     - 6534a7f
     - the crossing before trim, beside T1
   * - R7
     - the same, before the model and start-up benches were added
     - b093279
     - the crossing before trim, beside R8
   * - T1
     - ``make crossing_trimmed`` on the earlier circuit, the 8 crossing samples trimmed and run
       through the eye
     - 529b89b
     - the crossing after trim
   * - ST1, ST2, ST3
     - ``signoff sim signoff/roamod.toml startup`` at every corner on the earlier circuit, with a
       1 us, a 10 ns and a 10 us supply ramp
     - c3c1cf7
     - start-up
   * - M1, M3
     - the model bench at every corner, and ``make model_eyes``, on the earlier circuit
     - 6c4712d
     - the model
   * - X1
     - ``make crossed`` on the earlier circuit, the short benches at nine crossed corners
     - 94dd3bd
     - crossed corners

Electrical characteristics
--------------------------

The table is generated from the figures of a whole sign-off run. Min and max are over every
corner and mismatch sample that the row names, with the place that gave them, and typ is the
typ corner without mismatch. The margin is the distance from the worst figure to the row's
nearer limit, in the row's unit and as a share of that limit, and is negative outside it.

The eye's one and zero levels are the means over the central 20% of the next-to-last bit of each
run of five or more equal bits, so the vertical opening and the crossing are shares of the settled
modulation. On a sampling oscilloscope's levels, the means over the centre 20% of every bit, the
untrimmed crossing reads higher and leaves the 45 to 55% window at the slow corners.

Note that the two generated tables below are still those of run R12 on the earlier circuit,
because neither run of the present circuit finished whole in time: R16 left one crossing sample
and the fast_hot start-up without a figure, which the generator refuses, and R17 was still
running. The present circuit's figures are in the README's results table (run R16) and in the
sections below, and the tables are written again with ``make datasheet`` from the next whole run.

.. include:: datasheet_table.rst

Before and after trim
---------------------

Each part is trimmed at 3.3 V and 27 C with its corner's process models and its own mismatch
draw, and its codes are then held at the corner's supply and temperature. The modulation before
trim is taken at the nominal codes. The table is generated from the same run as the electrical
characteristics.

.. include:: datasheet_trim.rst

The eye crossing is specified untrimmed over mismatch. On the earlier circuit the same eight
mismatch samples at typ were also trimmed and run through the 25 Gb/s eye at their trimmed codes,
outside CI (``make crossing_trimmed``, run T1, extracted core). T1 was not repeated on the
present circuit. T1 and R8 stepped the eye at up to 2 ps. The eye
deck now steps at up to 4 ps (design notes, item 46), which moved the untrimmed crossings of
R12 by at most 0.05 points from R8's.

.. list-table::
   :header-rows: 1
   :widths: 10 22 17 17 17 17

   * - Sample
     - Codes after trim
     - Crossing before (R8)
     - Crossing after (T1)
     - Vertical after
     - Amplitude after
   * - 1
     - MOD 14, BIAS 5
     - 53.81%
     - 53.48%
     - 67.13%
     - 5.917 mA
   * - 2
     - MOD 15, BIAS 6
     - 49.96%
     - 49.58%
     - 68.68%
     - 5.904 mA
   * - 3
     - MOD 14, BIAS 5
     - 51.18%
     - 50.82%
     - 68.94%
     - 5.962 mA
   * - 4
     - MOD 18, BIAS 8
     - 51.56%
     - 50.92%
     - 66.83%
     - 5.949 mA
   * - 5
     - MOD 15, BIAS 6
     - 52.48%
     - 52.09%
     - 67.99%
     - 5.943 mA
   * - 6
     - MOD 18, BIAS 8
     - 49.71%
     - 49.14%
     - 69.58%
     - 5.864 mA
   * - 7
     - MOD 14, BIAS 5
     - 49.93%
     - 49.56%
     - 69.12%
     - 5.956 mA
   * - 8
     - MOD 17, BIAS 8
     - 52.91%
     - 52.40%
     - 66.92%
     - 5.910 mA

The trim lowers every crossing by 0.33 to 0.65 points and keeps the spread at about 4.3 points,
so the crossing after trim reads 49.1 to 53.5% against the 45 to 55% window. Sample 1 rerun at
the nominal codes gave the crossing of runs R7 and R8 to every printed digit, so the two columns
are the same parts.

Long mismatch run
-----------------

``make mismatch`` runs the crossing over 100 mismatch samples at slow_hot, where the nominal
crossing is highest, and the trim over 100 samples at slow_cold, and writes mean, sigma and the
worst sample of each. Run MM1 took 50 samples (``MISMATCH_SAMPLES=50``). Its eye step solved 49
of them, because KLU failed the operating point of sample 25 (the decks now use the sparse
solver), and the target stopped there, so its trim step did not run. The 49 crossings, extracted
core, read:

.. list-table::
   :header-rows: 1

   * - Row
     - Samples
     - Mean
     - Sigma
     - Worst
     - Margin
   * - crossing at slow_hot
     - 49
     - 52.72%
     - 0.86 points
     - 54.45% (sample 20)
     - 0.55 points to 55%

The mean sits 2.6 sigma under the 55% limit, so about one part in 200 would cross over 55% at
slow_hot if the spread is normal. The 100-sample run of both rows stands in ``signoff/pending``.

Start-up
--------

The driver holds no self-biased block. Its bias loops are fed by IREF, so it starts whenever
the supply and the reference are present. The supply-ramp testbench shows this at every
corner. It ramps VDD and the code pins together from 0 V to the corner's supply in 1 us, with
the 100 uA reference from VDD into IREF and the nominal codes (MOD 15, BIAS 8) through their
1 kohm. The data is held static in each state by the tester's forced currents. After a 1 us
hold, the VCSEL and supply currents over the last 0.5 us are compared with the same state's DC
operating point, whose log is checked so that a point that fell back to a transient one fails
the testbench. The testbench also fails when the supply does not start from 0 V, does not
reach the corner's level, or when the record ends early.

The table gives the figures of run ST1, the CI testbench at each corner, on the earlier circuit
(output stage and tail DAC from their extracted layouts, capacitance only, the other blocks
from their schematics with estimated wire loads). On the present circuit the CI's start-up row
reads a settled error of at most 0.0001% at the four corners of run R16 where its operating point
solved. The fast_hot operating point failed with KLU and solved on the sparse solver in a
scratch run (item 57 of the design notes). The settling times are measured from the
moment the supply reaches its final level, and read 0 when the current is already within 1%
then. The last column is run ST2, the same testbench with a 10 ns ramp, outside CI. The
currents are untrimmed.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCSEL high
     - VCSEL low
     - Supply (high, low)
     - Settled error
     - Within 1%, 1 us ramp
     - Within 1%, 10 ns ramp
   * - typ
     - 7.592 mA
     - 1.677 mA
     - 36.87, 36.87 mA
     - 0.0003%
     - 0 ns
     - 69 ns
   * - slow_cold
     - 7.649 mA
     - 1.698 mA
     - 37.08, 37.02 mA
     - 0.0001%
     - 12 ns
     - 91 ns
   * - slow_hot
     - 7.512 mA
     - 1.722 mA
     - 36.94, 36.88 mA
     - 0.0003%
     - 13 ns
     - 95 ns
   * - fast_cold
     - 7.676 mA
     - 1.731 mA
     - 36.79, 36.81 mA
     - 0.0001%
     - 0 ns
     - 55 ns
   * - fast_hot
     - 7.675 mA
     - 1.784 mA
     - 37.08, 37.10 mA
     - 0.0001%
     - 0 ns
     - 57 ns

The settled error is the worst of both currents in both states, and its limit is 0.1%
(project row ``startup``). The limit is ten times the simulator's relative tolerance and
under the 0.27% of the supply current that one 100 uA unit draws, so a unit or a loop that the
ramp left off its DC state would fail it. The typ supply current of ST1 agreed with the 121.6 mW
of run R12 (36.87 mA at 3.3 V). The present circuit draws 124.8 mW at typ (run R16).

A 10 us ramp (run ST3, outside CI, all five corners) starts the driver as well. Every current
is within 1% of its static value when the supply arrives, and the settled error is at most
0.0003%. During such a slow ramp the low-state VCSEL current passes above its static value
before the supply arrives, by up to 46% (2.53 mA) at fast_cold, which stays far under the
high-state current. After a 10 ns ramp the currents wait for the reference capacitors to
charge, and no current exceeds its static value by more than 0.06%.

Behavioural model
-----------------

The driver has a behavioural model for OpenVAF, model/vcsel_driver.va, with the pins of the
``vcsel_driver`` subcircuit. You can put it in the transistors' place in any deck that uses
benches/fixture.sp, and it runs a PRBS15 period in one to two CPU minutes (run M3 below). Use it for
records too long for the transistor benches. Every figure that it gives is a model figure and is
marked so.

What the model holds
~~~~~~~~~~~~~~~~~~~~

The inputs are terminated by a resistor per side to an internal VTERM. A limiting stage with one
pole stands for the input buffer and the preamplifier. The output stage applies its zero at
1/(R_e C_e) and its pole at (1 + g_m R_e/2)/(R_e C_e) to the drive, and only then limits the shunt
current to between zero and the tail current. The tail current follows the MOD pins and the anode
current the BIAS pins. The anode carries the driver's own capacitance and the anode DAC's output
conductance, and the fixture's pad and VCSEL set the edges as they do for the transistors.

How its parameters are taken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench (``python3 -m model.bench``, the ``model`` bench of signoff/roamod.toml) runs the
blocks alone at the corner, then writes the parameters to ``parameters.txt`` in its run folder and
compiles the model there. Nothing is kept between runs.

==================  ======================================================  ============
Parameter           Block run                                               typ, run M1
==================  ======================================================  ============
term_resistance     input buffer and preamp, forced ±1.5 mA per pin         49.9 ohm
term_level          same, VTERM at a balanced input                         2.134 V
drive_offset        same, switch-base drive at a balanced input             56.4 mV
drive_gain          same, pins to switch bases at 10 MHz                    3.79
drive_swing         same, fitted to the drive at both held states           0.821 V
drive_tau           same, from the -3 dB frequency                          7.09 ps
stage_gm            output stage at balance, 10 MHz transconductance        69.8 mS
stage_re            same, emitter resistor drop                             66.8 ohm
stage_ce            same, emitter admittance at 1 GHz                       0.475 pF
tail_current        tail DAC and anode replica, MOD 15, fully steered       6.098 mA
anode_current       anode DAC, BIAS 8, at 2.11 V                            7.595 mA
anode_conductance   anode DAC between 1.65 and 2.11 V                       0.403 mS
anode_capacitance   anode DAC and shunt collector at 1 GHz, plus wire load  142.1 fF
==================  ======================================================  ============

The MOD and BIAS steps are the design steps of 0.1 and 0.14 mA. The tail run includes the anode
replica, because the model holds the anode DAC's output conductance that the replica makes up for.
The R_e C_e zero sits at 5.0 GHz and the stage pole at 16.7 GHz at typ.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs the model and the transistor driver on bits 0 to 35 of the eye's PRBS7 period
at 25 Gb/s in the same fixture. It compares the modulation current (settled one level less settled
zero level) and the 20-80% rise time of the VCSEL current from three zeros into four ones. The
specification allows 10% on each. The figures below are from run M1, ``signoff sim
signoff/roamod.toml model --corner C --out build/model/C``, on the earlier circuit, with the
transistor driver in the extracted core view of that time (capacitance only). On the present
circuit run R16 read at most 1.1% of modulation error (slow_cold) and 7.7% of rise error
(slow_hot).

==========  ==========  ===========  =========  ==========  ===========  =========  ======
Corner      Mod model   Mod trans.   Mod err.   Rise model  Rise trans.  Rise err.  CPU
==========  ==========  ===========  =========  ==========  ===========  =========  ======
typ         5.910 mA    5.865 mA     0.77%      28.06 ps    30.47 ps     7.92%      20.2 s
slow_cold   5.949 mA    5.885 mA     1.10%      28.33 ps    30.86 ps     8.19%      20.3 s
slow_hot    5.796 mA    5.716 mA     1.41%      28.59 ps    31.35 ps     8.79%      22.8 s
fast_cold   5.941 mA    5.907 mA     0.59%      27.62 ps    29.62 ps     6.75%      22.8 s
fast_hot    5.906 mA    5.850 mA     0.95%      27.72 ps    29.98 ps     7.54%      19.7 s
==========  ==========  ===========  =========  ==========  ===========  =========  ======

CPU is the time of ngspice and openvaf in one bench run, most of it the 36-bit transistor run.
The model's rise is 2.0 to 2.8 ps faster than the transistors' at every corner, so a model eye
reads slightly more open than the transistors would. Note that the margin to the 10% limit is
1.2 points at slow_hot. No mismatch sample of the model bench was run.

A planted slip outside the blocks that give the parameters, the dummy load tied to ANODE in the top
level, made the bench read an 87.9% modulation error at typ (run on a patched copy), so the model's
agreement reveals a fault that the block runs cannot see.

Long eyes
~~~~~~~~~

``make model_eyes`` runs the model alone on one PRBS15 period (32767 bits after a 32-bit
preamble) at 25 and 32 Gb/s at every corner, each with the parameters of that corner's block
runs, and measures each eye with scripts/eye.tcl as the transistor eyes are measured. A record
that fails its measurement is listed as failed in build/model_eyes/table.md. In run M3 (``make
model_eyes``, commit 6c4712d with the PRBS15 measurement, 17.8 CPU minutes) every eye was
measured:

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 14 14 12

   * - Corner
     - Gb/s
     - Vertical
     - Horizontal
     - Crossing
     - Amplitude
     - View
   * - typ
     - 25
     - 65.88%
     - 0.9162 UI
     - 50.02%
     - 5.909 mA
     - model
   * - typ
     - 32
     - 51.79%
     - 0.8601 UI
     - 50.25%
     - 5.888 mA
     - model
   * - slow_cold
     - 25
     - 66.08%
     - 0.9277 UI
     - 50.07%
     - 5.948 mA
     - model
   * - slow_cold
     - 32
     - 52.7%
     - 0.884 UI
     - 50.15%
     - 5.927 mA
     - model
   * - slow_hot
     - 25
     - 65.74%
     - 0.9345 UI
     - 50.28%
     - 5.795 mA
     - model
   * - slow_hot
     - 32
     - 52.09%
     - 0.8903 UI
     - 50.52%
     - 5.774 mA
     - model
   * - fast_cold
     - 25
     - 65.71%
     - 0.9028 UI
     - 49.98%
     - 5.94 mA
     - model
   * - fast_cold
     - 32
     - 51.42%
     - 0.8408 UI
     - 50.12%
     - 5.92 mA
     - model
   * - fast_hot
     - 25
     - 65.69%
     - 0.9095 UI
     - 50.23%
     - 5.904 mA
     - model
   * - fast_hot
     - 32
     - 50.79%
     - 0.846 UI
     - 50.45%
     - 5.885 mA
     - model

These are model figures. The model rises 2 to 3 ps faster than the transistors, so its eyes read
slightly more open, and the PRBS7 transistor eyes above are the signed-off figures.

Crossed corners
---------------

The driver's short benches, one eye and one trim were also run at nine crossings of supply,
temperature and the kit's separate MOS, resistor, capacitor and npn13G2 corners, outside CI
(``make crossed``, run X1 on the earlier circuit, ``doc/crossed_corners.rst``). The re-budgeted
stack was run again there with the dc and ac benches only (run X2, both drawn blocks extracted
with wire resistance). The cascodes keep 0.459 V and the switches 0.401 V at every crossing.
Every current-setting npn13G2 keeps 0.424 V or more except one tail unit at slow_fast_rc_hot_low,
which keeps 0.396 V at MOD 31 and BIAS 15 in the low state, and the bandwidth reads 14.79 GHz
at the same crossing. Both are under their limits there, and they are listed in
``signoff/pending``.

Known limitations
-----------------

- The dummy load sits up to 0.196 V from the anode at slow_cold, against a 0.1 V aim of the
  project's own. Its diodes are Nx 4 so that the dummy cascode keeps its headroom at 85 C, which
  lifts the cold dummy further (design notes, items 28 and 53).
- The anode replica's levels follow VB rather than the VCSEL, so part of the drift that it
  should cancel remains, and the trim targets centre it (design review, A1).
- At the crossing of slow transistors with fast passives at 85 C and 3.135 V, one tail unit
  keeps 0.396 V against the 0.40 V floor and the bandwidth reads 14.79 GHz (run X2).

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Block
     - Area
     - Checks
   * - output_stage
     - 5646 um2
     - the kit's DRC clean, LVS match, extraction with wire resistance; mirror-symmetric, R_e
       and C_e beside each switch
   * - tail_dac
     - 14377 um2
     - the kit's DRC clean, LVS match, extraction with wire resistance; 76 units in common
       centroid inside a ring of dummy units, VSS as a tree of via stacks to TopMetal2 straps,
       every unit's foot within 0.56 mV of the port at MOD 31

.. image:: output_stage_layout.png
   :width: 45%

.. image:: tail_dac_layout.png
   :width: 45%

Plots
-----

The plots are drawn by ``make figures`` from a sign-off run folder (``scripts/plot_*.tcl``), and
each names its run in its caption.

.. image:: eye_typ.png
   :width: 80%

.. image:: eye32_typ.png
   :width: 80%

.. image:: ac_response.png
   :width: 80%

.. image:: mod_dac.png
   :width: 80%

.. image:: bias_dac.png
   :width: 80%

.. image:: trim_samples.png
   :width: 80%
