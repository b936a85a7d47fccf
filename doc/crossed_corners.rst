Crossed corners
===============

The sign-off corners of ``signoff/corners.limits.toml`` move every device the same way: slow
MOS with worst-case rppd, rsil, cap_cmim and npn13G2 at 3.135 V, and fast MOS with best-case
passives and npn13G2 at 3.465 V. The specification allows more. The supply may sit anywhere
from 3.135 to 3.465 V and the die from 0 to 85 C, and the kit models the MOS (tt, ss, ff, sf,
fs), the resistors (res), the MIM capacitors (cap) and the npn13G2 (hbt) as separate corners,
each of which may fall on its own. The driver was run at nine crossings of these ranges, which
CI does not run. Every bench and row is the one CI uses, and only the corner differs.

Crossings
---------

Each crossing is a named corner in ``crossed/corners.toml``. A res, cap or hbt entry left out
is the kit's typical corner.

.. list-table::
   :header-rows: 1
   :widths: 24 6 6 6 6 8 6 38

   * - Crossing
     - MOS
     - res
     - cap
     - hbt
     - Supply
     - Temp
     - Reason
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - wcs
     - 3.465 V
     - 0 C
     - Slow silicon at the high supply. The cold npn13G2 and the extra volt of supply give the
       largest collector voltages, and the dummy sits furthest from the anode when cold.
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 3.135 V
     - 85 C
     - Fast silicon at the low supply, where the PMOS DACs and the rail column have the least
       room.
   * - fast_cold_low
     - ff
     - bcs
     - bcs
     - bcs
     - 3.135 V
     - 0 C
     - Fast silicon, cold and at the low supply. The conducting switch has its least V_CE at
       fast_cold, and the low supply takes more from the column.
   * - slow_fast_rc_hot_low
     - ss
     - bcs
     - bcs
     - wcs
     - 3.135 V
     - 85 C
     - Slow transistors with fast passives. Bandwidth and tail headroom are lowest hot and at
       the low supply, and the bcs rppd lowers every level that the bias column sets.
   * - fast_slow_rc_cold_low
     - ff
     - wcs
     - wcs
     - bcs
     - 3.135 V
     - 0 C
     - Fast transistors with slow passives. The wcs rppd lifts the column under the cascodes
       while the VCSEL holds the anode, and a larger R_e C_e peaks most against a fast stage.
   * - slow_mos_fast_hbt_cold_low
     - ss
     - typ
     - typ
     - bcs
     - 3.135 V
     - 0 C
     - Weak PMOS anode DACs against a strong npn13G2 tail, with the least V_SD at the low supply.
   * - fast_mos_slow_hbt_hot_high
     - ff
     - typ
     - typ
     - wcs
     - 3.465 V
     - 85 C
     - Strong PMOS against a slow, hot npn13G2 stage, at the supply that gives the largest
       V_CE and current.
   * - sf_cold_low
     - sf
     - typ
     - typ
     - typ
     - 3.135 V
     - 0 C
     - The kit's MOS skew, slow NMOS and fast PMOS, at the low-headroom end.
   * - fs_cold_low
     - fs
     - typ
     - typ
     - typ
     - 3.135 V
     - 0 C
     - The kit's MOS skew, fast NMOS and slow PMOS, at the low-headroom end.

Running them
------------

You run every crossing with::

    make crossed

The target runs ``crossed/run.tcl``, which calls ``signoff sim`` on ``crossed/roamod.toml``,
``crossed/output_stage.toml`` and ``crossed/tail_dac.toml``, two simulations at a time. Each of
these includes the configuration of the same name in ``signoff/`` and ``crossed/corners.toml``,
so the benches, cells, extraction and rows are the project's own. Nothing of it is in
``signoff/``, so CI never runs it. The runs go to ``build/crossed/run``, with one log per step
and ``tree.txt``, which records the commit and the changed files at the start and the end.
The target fails when any row is missed or any run fails.

The steps are the short benches of each block at every crossing, then the eye at the two
crossings that the short benches show as worst, and the trim at one crossing:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Block
     - Benches
     - View
   * - bias
     - stability, dc
     - extracted core
   * - anode_dac, tail_dac
     - mod_dac, bias_dac, tail
     - extracted core, tail extracted
   * - output_stage
     - output_stage
     - extracted
   * - dummy_load, anode_replica
     - dc
     - extracted core
   * - input_buffer, preamp
     - ac, s11
     - extracted core
   * - whole driver
     - eye (``--samples 0``), trim (``--samples 0``)
     - extracted core

"Extracted core" means that the output stage and the tail DAC are simulated from their
extracted layouts (capacitance only), and every other block from its schematic with estimated
wire loads. The output_stage and tail benches simulate their own block extracted.

To run one bench at one crossing while you work, for example::

    signoff sim crossed/roamod.toml dc --corner slow_fast_rc_hot_low --out build/NAME/dc

Results
-------

Every figure below comes from run X1 (``make crossed``, 2026-12-20), whose simulations read the
tree of commit 94dd3bd. It took 1225 CPU s (20.4 CPU minutes) and 10 minutes 33 seconds on two
cores. Figures that miss a limit are marked "miss".

Driver benches, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 22 9 8 8 7 7 7 8 8 8 8

   * - Crossing
     - Bandwidth (GHz)
     - S11 (dB)
     - Loop PM (deg)
     - MOD DNL (LSB)
     - BIAS DNL (LSB)
     - Monotonic
     - Cascode V_CE (V)
     - Switch V_CE (V)
     - Tail V_CE (V)
     - Dummy (V)
   * - Limit
     - at least 15
     - at most -10 (stretch)
     - at least 60
     - at most 0.5
     - at most 0.5
     - both
     - at least 0.45
     - at least 0.40
     - at least 0.25
     - at most 0.1 (open)
   * - slow_cold_high
     - 19.49
     - -23.4
     - 85.7
     - 0.016
     - 0.011
     - yes
     - 0.475
     - 0.472
     - 0.299
     - 0.112 miss
   * - fast_hot_low
     - 18.93
     - -24.6
     - 85.1
     - 0.080
     - 0.023
     - yes
     - 0.547
     - 0.412
     - 0.262
     - 0.104 miss
   * - fast_cold_low
     - 21.39
     - -19.0
     - 85.3
     - 0.050
     - 0.019
     - yes
     - 0.643
     - 0.412
     - 0.246 miss
     - 0.069
   * - slow_fast_rc_hot_low
     - 15.92
     - -23.0
     - 85.7
     - 0.152
     - 0.028
     - yes
     - 0.668
     - 0.410
     - 0.196 miss
     - 0.066
   * - fast_slow_rc_cold_low
     - 23.47
     - -24.6
     - 85.4
     - 0.007
     - 0.019
     - yes
     - 0.441 miss
     - 0.469
     - 0.328
     - 0.083
   * - slow_mos_fast_hbt_cold_low
     - 22.85
     - -24.6
     - 85.4
     - 0.016
     - 0.025
     - yes
     - 0.546
     - 0.449
     - 0.275
     - 0.076
   * - fast_mos_slow_hbt_hot_high
     - 16.89
     - -18.3
     - 86.0
     - 0.072
     - 0.010
     - yes
     - 0.553
     - 0.433
     - 0.267
     - 0.044
   * - sf_cold_low
     - 20.61
     - -24.2
     - 85.4
     - 0.028
     - 0.020
     - yes
     - 0.560
     - 0.444
     - 0.265
     - 0.089
   * - fs_cold_low
     - 20.67
     - -24.2
     - 85.4
     - 0.030
     - 0.023
     - yes
     - 0.566
     - 0.447
     - 0.259
     - 0.088

Drawn blocks alone, extracted:

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 10 10 10

   * - Crossing
     - Stage bandwidth (GHz)
     - Peaking (dB)
     - Rise (ps)
     - Swing (mA)
     - Tail MOD 0 (mA)
     - Tail MOD 15 (mA)
     - Tail MOD 31 (mA)
   * - Limit
     - at least 15
     - printed
     - printed
     - printed
     - printed
     - 5.1 to 7.2
     - printed
   * - slow_cold_high
     - 29.54
     - 3.46
     - 28.9
     - 5.67
     - 4.459
     - 5.937
     - 7.511
   * - fast_hot_low
     - 26.71
     - 1.34
     - 28.3
     - 5.64
     - 4.478
     - 5.963
     - 7.546
   * - fast_cold_low
     - 30.78
     - 1.65
     - 27.9
     - 5.72
     - 4.477
     - 5.964
     - 7.547
   * - slow_fast_rc_hot_low
     - 23.02
     - 1.12
     - 29.3
     - 5.47
     - 4.429
     - 5.888
     - 7.443
   * - fast_slow_rc_cold_low
     - 34.79
     - 3.84
     - 27.9
     - 5.69
     - 4.483
     - 5.972
     - 7.558
   * - slow_mos_fast_hbt_cold_low
     - 33.04
     - 2.78
     - 27.9
     - 5.67
     - 4.487
     - 5.977
     - 7.564
   * - fast_mos_slow_hbt_hot_high
     - 24.84
     - 2.14
     - 29.2
     - 5.57
     - 4.426
     - 5.888
     - 7.445
   * - sf_cold_low
     - 30.31
     - 2.61
     - 28.3
     - 5.68
     - 4.474
     - 5.958
     - 7.539
   * - fs_cold_low
     - 30.32
     - 2.61
     - 28.4
     - 5.65
     - 4.470
     - 5.953
     - 7.533

The eye ran at the two crossings that the short benches put last: slow_fast_rc_hot_low has the
least bandwidth and tail headroom, and fast_slow_rc_cold_low the least cascode headroom and the
most peaking. Both runs are without mismatch, at the nominal codes, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - fast_slow_rc_cold_low
     - slow_fast_rc_hot_low
     - Limit
   * - 25 Gb/s vertical opening
     - 69.8%
     - 66.3%
     - at least 60%
   * - 25 Gb/s horizontal opening
     - 0.923 UI
     - 0.931 UI
     - at least 0.6 UI
   * - Eye amplitude
     - 5.80 mA
     - 5.65 mA
     - 5.4 to 6.6 mA
   * - Eye crossing, no mismatch
     - 51.1%
     - 52.0%
     - 45 to 55%
   * - Largest npn13G2 V_CE
     - 1.320 V
     - 1.191 V
     - at most 1.5 V
   * - Supply power
     - 116.0 mW
     - 114.7 mW
     - at most 150 mW at typ
   * - 32 Gb/s vertical opening
     - 57.5%
     - 52.5%
     - at least 40% (stretch)

The trim ran once, without mismatch, at slow_fast_rc_hot_low (trimmed at 3.3 V and 27 C with
that crossing's process corners, then measured at 3.135 V and 85 C). It chose MOD 17 and BIAS 7.
The modulation read 5.748 mA before trim and 5.926 mA after (limit 5.82 to 6.18 mA), and the
low state 1.453 mA (limit 1.35 to 1.65 mA).

Misses
------

Every miss is a DC headroom row at the highest codes (MOD 31 with BIAS 15), apart from the dummy
tracking row, which is open at the sign-off corners as well (design notes, item 28). At the
nominal codes every other row holds at every crossing, though the tail units keep only 0.252 V
at slow_fast_rc_hot_low. The eye, bandwidth and trim rows hold at the crossings where they ran.

The operating points behind these misses come from run X2, which ran the dc bench at the sign-off
corners slow_hot, fast_cold and slow_cold on the same tree (``signoff sim signoff/roamod.toml dc``,
2026-12-20, extracted core), and from X1's and X2's dc decks rerun by hand in ngspice with the
column and stage nodes printed.

The tail units keep 0.196 V at slow_fast_rc_hot_low and 0.246 V at fast_cold_low. The bias column
sets the tail node through rppd drops fed by copies of IREF. With bcs rppd the tail replica sits at
0.338 V against 0.412 V at slow_hot, while the tail units' own emitter drop shrinks by only 15 mV.
The real path then sits 70 mV under its replica at 85 C with wcs npn13G2: the preamp's high
output is 39 mV under VRAIL, and the switch and the rail follower need 13 and 17 mV more V_BE than
their replicas. The sign-off corners never pair bcs resistors with slow npn13G2. At fast_cold_low
the column's PMOS mirror output has 0.31 V less V_SD than at 3.465 V and gives 2.6% less current,
so VRAIL sits 22 mV and the tail node 24 mV lower than at fast_cold. At MOD 31 the modulation at
slow_fast_rc_hot_low reads 6.92 mA against 7.16 mA at slow_hot, because the tail units are near
saturation.

The cascodes keep 0.441 V at fast_slow_rc_cold_low, in the low state at MOD 31 and BIAS 15. The
anode is held at 1.606 V by the VCSEL, which follows no corner, while the cascode emitters ride on
the column. Against slow_cold, the column's rppd drops rise 35 mV (wcs rppd at both, and 5% more
column current from the ff PMOS mirror) and its replica V_BE falls 24 mV, so VRAIL and VCAS rise
by about 20 mV. The bcs cascode's own V_BE falls 28 mV, so its emitter ends 49 mV higher.

The dummy tracking figures (0.112 V at slow_cold_high, 0.104 V at fast_hot_low) are those of the
sign-off corners (0.111 V at slow_cold), so the supply does not move them.

Open misses
-----------

The two headroom misses are not mended, and stand in ``signoff/pending`` as
``crossed_tail_headroom`` and ``crossed_cascode_headroom``. Both come from the bias column, whose
levels are IREF times rppd and so move with the resistor corner while the npn13G2 and the VCSEL
do not. The mend is to feed the column's tail replica and the VCAS shift from a current that goes
as 1/R of rppd, so that those drops hold over the resistor corner, and to cascode the column's
PMOS mirror so that its current stops following the supply. By hand, the first would lift the
tail node by about 37 mV at slow_fast_rc_hot_low, about 20 mV short of what that crossing needs,
so the column needs more than this one change. Two re-centrings of the stack, a longer tail
replica with and without a shorter VCAS shift, moved the miss to the other end of the stack or onto
the switch row (design notes, item 43). The MOD 31 code is at the top of the trim range,
and the trim at slow_fast_rc_hot_low chose MOD 17.

What was not run
----------------

No crossing was run with mismatch, and the eye crossing figure above is a single nominal run,
not the row's eight samples. The trim ran at one crossing with one part and no mismatch, so it
shows that the search lands, not the spread. The eye ran at two crossings only, and the eye at
the typical corner, which holds the power row, is CI's. No planted fault, DRC or LVS was run
here, since they do not depend on the corner.

Run X2
------

The re-budgeted stack (design notes, items 50 to 56) was run again at the nine crossings, with
the output stage and the tail DAC extracted with their wire resistance, on the tree of commit
0261e47. Only the dc and ac benches were run (``signoff sim crossed/roamod.toml dc`` and ``ac``
at the nine crossings, run X2), because the headroom rows and the bandwidth are the figures
that the stack moves. The other steps of ``make crossed`` were not run for this tree, so the
DNL, loop margin, eye, trim and block figures above are those of X1 on the earlier circuit.
The tail column is now the least V_CE of every current-setting npn13G2 against 0.40 V.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 12 12 12 14

   * - Crossing
     - Bandwidth (GHz)
     - Peaking (dB)
     - Cascode V_CE (V)
     - Switch V_CE (V)
     - Sources V_CE (V)
     - Dummy (V)
   * - Limit
     - at least 15
     -
     - at least 0.45
     - at least 0.40
     - at least 0.40
     - at most 0.1 (open)
   * - slow_cold_high
     - 17.21
     - 3.2
     - 0.462
     - 0.416
     - 0.444
     - 0.208 miss
   * - fast_hot_low
     - 17.05
     - 1.6
     - 0.489
     - 0.414
     - 0.426
     - 0.032
   * - fast_cold_low
     - 19.13
     - 2.0
     - 0.522
     - 0.405
     - 0.431
     - 0.111 miss
   * - slow_fast_rc_hot_low
     - 14.79 miss
     - 1.3
     - 0.551
     - 0.426
     - 0.396 miss
     - 0.067
   * - fast_slow_rc_cold_low
     - 20.10
     - 3.7
     - 0.459
     - 0.401
     - 0.451
     - 0.121 miss
   * - slow_mos_fast_hbt_cold_low
     - 19.82
     - 2.9
     - 0.495
     - 0.405
     - 0.437
     - 0.115 miss
   * - fast_mos_slow_hbt_hot_high
     - 15.22
     - 2.1
     - 0.507
     - 0.427
     - 0.425
     - 0.119 miss
   * - sf_cold_low
     - 18.22
     - 2.6
     - 0.492
     - 0.409
     - 0.435
     - 0.131 miss
   * - fs_cold_low
     - 18.25
     - 2.6
     - 0.495
     - 0.410
     - 0.432
     - 0.130 miss

Two figures miss. At slow_fast_rc_hot_low a tail unit (xunit45, MOD 31 BIAS 15, low state)
keeps 0.396 V, 4 mV under the floor, while the cascodes keep 0.459 V at fast_slow_rc_cold_low,
so the split of the stack has no room left between the two crossings that pair the resistor
corner against the transistors. The bandwidth reads 14.79 GHz at slow_fast_rc_hot_low, where
bcs rppd and cap_cmim shorten R_e C_e against the fixed anode pole. That cause is read from the
corner and was not isolated. Both stand in ``signoff/pending``. The cascode
headroom, which missed at X1, now holds at every crossing.
