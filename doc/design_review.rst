Design review
=============

The plan was reviewed before design work by reading and hand calculation against the
specification. A second reading added three cases (C1 to C3). Each finding is listed with its
failing case, its severity, the fix, and the row, test or run that covers it. "Run" names a
bench run of the sign-off configuration ``signoff/roamod.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a DC operating point the board capacitors are open, so both trim states read the
       balanced 4.5 mA and the search runs MOD to 31 and BIAS to 0.
     - Serious
     - The trim and dc benches have no board capacitor and force +1.5 mA and -1.5 mA into the
       pins. The procedure refuses a pin level outside 150 mV +/- 20% or of the wrong sign, a
       first difference under 3 mA, and a transient-op fallback.
     - ``mod_trimmed``, ``low_trimmed``; ``tests/test_trim_procedure.py``
   * - R2
     - An operating point with the first bit on the board capacitors leaves the pins swinging
       from 0 to -300 mV, so the eye runs at half swing and its shares still pass.
     - Serious
     - Both data sources sit at 0 V until the preamble starts (``benches/prbs7.inc``). The
       locked ``eye_amplitude`` row holds the swing to 6 mA +/- 10%.
     - ``eye_amplitude``; half-swing case in ``tests/test_eye.tcl``
   * - R3
     - R_e C_e falls to 0.81 of nominal at bcs while the anode pole barely moves, so the zero
       leaves the pole and the bandwidth falls under 15 GHz at fast_hot.
     - Serious
     - R_e in rppd, switches and cascodes of Nx 8, a 50 ohm preamp load. A zero placed 15%
       above the pole frequency gave 13.1 GHz at fast_hot; R_e C_e is now 1.6 times R_L C_L
       (design notes, items 8, 22 and 29).
     - ``bandwidth`` at every corner
   * - R4
     - At full steering the anode settles with its own time constant, so the eye rests on the
       anode capacitance, which the hv PMOS array dominates.
     - Serious
     - The anode array is built of 4 um units at an overdrive near 0.8 V, which puts about
       85 fF on the anode instead of about 190 fF. The neutralizing capacitor of the plan is
       not used (C1).
     - ``eye_typical``, ``eye_vertical``, ``eye_horizontal``
   * - R5
     - A model with its pole and zero ahead of an unlimited output would rise far faster than
       the transistors.
     - Serious
     - The model limits the shunt current after the pole and zero and drives the fixture.
     - ``model_mod``, ``model_rise`` (model bench at every corner; run M1 read 0.59 to 1.41%
       and 6.75 to 8.79%)
   * - R6
     - A DAC bit of the wrong weight is absorbed by the trim, so no locked row turns from pass
       to fail.
     - Serious
     - The MOD and BIAS DAC benches sweep every code and print each DAC's worst DNL and
       monotonicity; the project's ``mod_dnl`` and ``bias_dnl`` rows hold 0.5 LSB, and a
       planted wrong-weight bit is aimed at ``mod_dnl``.
     - ``mod_dnl``, ``mod_monotonic``, ``bias_dnl``, ``bias_monotonic``; fault
       ``tests/faults/dac_bit_weight.patch``
   * - R7
     - A BIAS step as wide as the low-state tolerance lets a search that keeps the lower code
       stop a full step short.
     - Serious
     - Both searches measure the two bracketing codes and keep the nearer one.
     - ``low_trimmed``; the lower-code-farther cases in ``tests/test_trim_procedure.py``
   * - R8
     - The headroom slack was 0.09 V, and two windows broke at wcs.
     - Minor
     - Floors restated at the worst corner, switch and cascode of Nx 8, references built from
       V_BE and rppd replicas at the switch's current density.
     - ``cascode_headroom``, ``switch_headroom``, ``tail_headroom`` (dc bench); ``vce_max``
   * - R9
     - 0.3 V at the switch bases steered only about 95% at slow_hot.
     - Minor
     - The preamp runs 10 mA into 50 ohm and 62 ohm loads with an Nx 10 pair, for 0.45 V
       of steered swing at 85 C.
     - ``mod_untrimmed`` against the tail current; ``eye_amplitude``
   * - R10
     - One diode in the dummy load sits far below the VCSEL, and the dummy cascode saturates.
     - Minor
     - Two diode-connected npn13G2 of Nx 8 with 31 ohm of rsil and 20 ohm of rppd in series.
     - ``dummy_tracking`` (dc bench), open at 0.111 V after three recorded attempts (design
       notes, item 28)
   * - R11
     - The bare anode crosses near 48%.
     - Minor
     - The shunt switch's base swings 62 ohm x 10 mA against 50 ohm on the dummy side, which
       centres the crossing near 50%.
     - ``crossing`` over 8 mismatch samples
   * - R12
     - The DAC spans were not the specification's.
     - Minor
     - 4.5 to 7.6 mA and 6.44 to 8.54 mA contain the specification's spans with one unit size.
     - ``mod_dac`` and ``bias_dac`` benches
   * - R13
     - CI could pass 120 minutes on a 2-core machine.
     - Minor
     - 32-bit preamble, 8 crossing samples, the 32 Gb/s row at three corners, a fault aimed at
       the short MOD DAC bench. The CPU time of one eye run and of CI is recorded in the README.
     - CI duration
   * - R14
     - The helper loop's load runs from 45 to 76 bases (and the follower tails on VB).
     - Minor
     - The helper is an npn follower with its own 0.5 mA from five diode-connected units;
       the stability bench measures MOD 0 and 31, and the PG loop at BIAS 0 and 15.
     - ``bias_loop_pm``
   * - R15
     - A slip inside a block that parameterises the model is copied into the model.
     - Minor
     - The model's fault is a slip outside those blocks: the dummy load tied to ANODE at the
       top level, which no block run sees.
     - Fault ``tests/faults/model_dummy_load.patch`` on ``model_mod`` (87.9% at typ on a
       patched copy)
   * - R16
     - A drawn block's configuration might fail the lock check without a limits file of its
       own name.
     - None
     - None: the lock check accepts a configuration that includes another locked file.
     - ``signoff/output_stage.toml`` and ``signoff/tail_dac.toml`` pass their lock check
   * - C1
     - A capacitor between the anode and the dummy collector, which swing in antiphase, sees
       twice the swing and adds 2 C_N of load instead of cancelling it.
     - Serious
     - C_N is not used. A 50 fF C_N between the two collectors took the small-signal bandwidth
       from 15.9 to 9.0 GHz at typ (design notes, item 7). The anode budget is met by narrow
       PMOS units instead.
     - ``bandwidth``, ``eye_vertical``
   * - C2
     - A trim repeated at every corner trims away supply and temperature drift, so drift after
       a production trim is never measured.
     - Serious
     - The trim bench trims each sample once at 3.3 V and 27 C with the corner's process models
       and seed, then holds the codes at the corner's supply and temperature. The PMOS
       reference is biased at a replica of the anode voltage.
     - ``mod_trimmed``, ``low_trimmed``
   * - C3
     - Levels taken at every bit centre read about 86% of the settled swing, so a correct
       driver fails ``eye_amplitude`` and the vertical share is flattered.
     - Serious
     - One and zero levels come from the next-to-last bit of each run of five or more equal
       bits. The last bit, as first suggested, still carries the foot of the driver's next edge
       at its centre (design notes, item 20).
     - ``eye_amplitude``; ``tests/test_eye.tcl``
   * - L1
     - The eye deck measured V_CE on 16 nodes. At fast_cold and fast_hot the bias block's
       column sink sat at 1.62 V and 1.64 V and its helper follower at 1.53 V, so
       ``vce_max`` read 1.48 V and passed while the driver broke 1.5 V.
     - Serious
     - ``scripts/npn_probes.tcl`` lists every npn13G2 of ``ip/`` and writes the eye deck's
       probes, and the eye measurement names the device with the largest V_CE. Larger
       collector drops in the bias block and the input buffer (design notes, item 21).
     - ``vce_max`` at every corner; ``tests/test_npn_probes.tcl``, ``tests/test_eye.tcl``
   * - L2
     - 30 fF more on ANODE took the typ eye from 64.0% to 58.5%, about one point per 5.5 fF,
       and the drawn output stage puts its collector wiring there.
     - Serious
     - The anode capacitance is budgeted by contributor (design notes, item 23), the zero
       is moved for the eye (L3), and the drawn output stage is extracted in every roamod
       bench. Its ANODE wiring extracts to 6.7 fF against the 10 fF estimate.
     - ``eye_vertical`` at every corner with the output stage extracted
   * - L3
     - The zero was placed for small signal. Doubling 2C_e raised the eye by 2.6 to 3.7
       points at three corners with 2 to 4 dB of peaking.
     - Minor
     - R_e C_e of 33 ps (now R_e/2 of 33 ohm and 2C_e of 1.0 pF), chosen from eye runs at
       four corners and four values with 20 fF of extra anode load (design notes, items 22
       and 29). The ac bench prints the peaking, 0.7 to 2.4 dB over the corners.
     - ``eye_vertical``, ``bandwidth`` (ac bench prints ``peaking_db``)
   * - L4
     - The preamp's 5 ohm emitter resistors were rppd of 0.1 um, under Rppd.e.
     - Minor
     - rsil of 4 um by 1.6 um, within the kit's minimums. Every resistor of the driver is
       0.5 um long or more.
     - ``dc`` and ``eye`` benches; the drawn blocks pass the kit's DRC
   * - L5
     - ``.ci/run`` took 178 CPU minutes, a third of it in 80 operating points solved from
       scratch and their fault rerun.
     - Minor
     - The DAC benches solve the code sweep as one continuation, the trim keeps one ngspice
       process for each set of conditions and measures a corner at the trim conditions on its
       own tester, and the DAC fault reruns the MOD sweep alone (design notes, items 25, 33
       and 34). The trim tester pauses once a measurement, the DAC and dc benches step their
       codes so that few points are solved cold, and the transient benches use KLU and bypass
       (items 45 to 47). CI still takes 57% of the earlier commit's CPU time, run R13 beside
       it (item 48, ``signoff/pending``).
     - The CPU time of CI, measured side by side with the previous commit (README)

Review of the anode replica
---------------------------

The block ``anode_replica`` changed the architecture, so it was reviewed on its own by
reading and by DC operating points of the whole driver at ss, tt and ff, 3.135 to 3.465 V and
0 to 85 C, with the output stage and the tail DAC extracted. The loss of the real array was
read from one anode unit in each state, times 54. The trim, the eye and mismatch were not
rerun for this review. A1 is open. A2 and A3 were fixed afterwards, and their rows give
the figures of the fix from the same kind of runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The replica's levels come from VB and an rppd drop, not from the VCSEL, so it samples
       the array's loss up to 0.21 V of V_SD away from the real anode levels (high level:
       0.884 V against 1.020 V at ss, 3.135 V, 0 C). Its intended term gives 50% of the
       needed correction at slow_hot and 164% at slow_cold. With fault A2 the residual is
       -27 uA (-0.45%) at slow_hot and +45 uA (+0.76%) at fast_hot.
     - Serious
     - Open. A2 is fixed, and the trim targets centre the drift that remains (design notes,
       item 35). A fix must sample ANODE and DUMMY at the bit rate and take their larger and
       smaller level, because either node's average under data is the middle level. Such a
       sampler loads ANODE, and its accuracy is bounded by the dummy's tracking of the VCSEL,
       which misses its own row (0.111 V at slow_cold).
     - ``mod_trimmed``, ``low_trimmed`` (met in run R4, 5.88 to 6.11 mA and 1.44 to 1.62 mA)
   * - A2
     - The NMOS mirror's input drain sits at about 1.25 V and its output at 0.81 to 1.00 V,
       so the output sinks 10.8 to 21.9 uA less, 97 to 197 uA of added tail current, which
       drifts by 77 uA over temperature at ff. Fixed alone, it would leave slow_hot at -0.83%.
     - Minor
     - Fixed. Both mirror devices sit under matched hv NMOS cascodes, all four 480 um by
       1 um, whose gates are biased by 540 ohm of rppd in the input branch. Both drains sit at
       0.33 to 0.39 V within 1 mV, and the spurious tail current is -0.5 to 1.6 uA. The least
       MOS margin is 0.12 V (fast_hot). With this error gone, the drift after a trim at 27 C
       is -1.73% in modulation at slow_hot and +0.09 mA in the low state at fast_hot (A1).
     - dc bench at all five corners, with the block's operating points read from the same
       decks (no row reads the mirror); ``mod_trimmed``, ``low_trimmed`` (trim bench at
       slow_hot and fast_hot, 10 mismatch samples: 5.84 to 6.04 mA and 1.47 to 1.62 mA)
   * - A3
     - The sense current is 27.6 to 45.2 uA, not 20 uA, so the 4 kohm emitter resistors
       drop 0.13 to 0.20 V and the nine adding transistors sit at 0.146 V of V_CE at MOD 31,
       ss, 3.135 V, 85 C, under the tail units' 0.25 V floor. Their current falls by 0.4%.
     - Minor
     - Fixed. Emitter resistors of 1.8 kohm (rppd, 1 um by 6.74 um). With A2 fixed the sense
       current is 12.5 to 34.8 uA, and the adders keep 0.284 V or more at MOD 31, 18 mV or
       more above the tail units. The dc bench takes the nine adders into
       ``tail_headroom`` at both codes and states, and reads 0.146 V on the earlier block.
     - ``tail_headroom`` at every corner (dc bench: 0.266 to 0.285 V, set by the tail units)

Checked and not faults: every MOS device of the block is saturated at every corner (least
margin 0.28 V, and 0.12 V with the cascoded mirror of A2), its largest npn13G2 V_CE is about 1.0 V, BIAS 0 and 15 move the correction by
about 0.25% of 6 mA, a mismatch draw turns the difference negative only at about 4.6 sigma
(by hand), the block has no loop of its own and cannot rest at zero current, and it draws
1.85 mA (6.1 mW).

Crossed corners
---------------

The sign-off corners move every device the same way, so the driver's short benches were run at
nine crossings of the specification's ranges (``doc/crossed_corners.rst``, run X1). The finding
below breaks a rule of the plan, which says that the levels that must hold to tens of
millivolts are never IREF times one resistor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The bias column sets the tail node and VCAS with rppd drops fed by copies of IREF, so the
       split of the fixed anode voltage between the cascodes and the tail units moves with the
       resistor corner. At MOD 31 and BIAS 15 the tail units keep 0.196 V with bcs rppd and
       slow transistors at 85 C and 3.135 V, and the cascodes 0.441 V with wcs rppd and fast
       transistors at 0 C and 3.135 V. At MOD 31 the modulation then reads 3.4% low.
     - Minor
     - The tail level and the VCAS shift are now V_BE multipliers lifted by a Widlar current
       (D3). In run X2 the cascodes keep 0.459 V at every crossing, and one tail unit keeps
       0.396 V at slow_fast_rc_hot_low, 4 mV under the 0.40 V floor that D3 raised from
       0.25 V. The sign-off rows and the trimmed codes are not affected.
     - ``make crossed``; ``crossed_tail_headroom`` in ``signoff/pending``

Review of the drawn core
------------------------

The drawn core was reviewed from its netlists, its two layout scripts and their extracted
netlists, and by reruns of the project's own benches in three ways that CI did not use: the tail
DAC extracted with its wire resistance, the slow_hot eye with the kit's mismatch libraries, and
DC operating points against the kit's 0.4 to 2.0 V characterisation of npn13G2 at the sign-off
corners and the nine crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Each tail unit's rppd foot ended on a 0.55 um Metal1 rail, and the rails met one 0.8 um
       strap to the only VSS pin. At MOD 31 the feet sat 19 to 34 mV above the pin, and with
       tens of millivolts of degeneration a unit loses about 1% of its current per millivolt.
       Extracted with wire resistance, MOD 15 read 4.60 mA against 5.88 mA at typ, the trim ran
       MOD to 31 and stopped at 5.54 mA, the block's own row read 4.70 mA at slow_hot and the
       typ eye's amplitude 4.56 mA. Capacitance-only extraction hid all of it.
     - Serious
     - The array's VSS is a tree of one via stack per cell's rail piece up to TopMetal2 column
       straps and a TopMetal2 bus with the pins, which extracts to 2,168 resistors. At MOD 31
       the feet sit at most 0.56 mV above the port (design notes, item 49). The tail DAC is
       extracted with wire resistance in ``signoff/tail_dac.toml`` and in
       ``signoff/roamod.toml``.
     - ``tail_nominal`` (``signoff/tail_dac.toml``) and every roamod row, with the tail DAC
       extracted with wire resistance (``parasitics = "rc"``)
   * - D2
     - The crossing row sampled mismatch at typ alone. At slow_hot the nominal crossing was
       53.9% and seeds 1 to 8 read 51.5 to 56.3%, and at slow_cold 50.9 to 55.8%.
     - Serious
     - The locked row samples at every corner. The input offset was found to move the crossing
       by about 0.2 points per millivolt, and the kit draws its area mismatch per device
       whatever its Nx, so the input followers are eight Nx 1 devices a side and the preamp pair
       ten, with no emitter resistors. The shunt-side load of 56 ohm centres the crossing over
       the corners rather than at typ (design notes, item 55).
     - ``crossing`` over 8 samples at every corner; ``make mismatch`` (100 samples at slow_hot)
   * - D3
     - Current-setting npn13G2 ran under the model's 0.4 V floor: the tail units at 0.27 V at
       MOD 31, the adders at 0.28 V, the preamp tail at 0.29 V at slow_hot and the reference at
       0.34 V, and the crossings down to 0.196 V. The model moves a unit's current by only 0.3%
       between 0.4 and 0.2 V, so no simulation showed the error.
     - Serious
     - The stack was re-budgeted: R_e/2 of 26 ohm drawn (28 ohm with its wiring) with 2C_e of
       1.74 pF, units at 60 mV of emitter drop, dummy diodes of Nx 4. The tail level and the VCAS shift are V_BE multipliers
       lifted by a Widlar current, two resistor ratios of V_BE and its PTAT difference, so they
       hold over temperature and the resistor corner (design notes, items 50 to 56). The
       project's ``tail_headroom`` row reads all 125 current sources at four code settings and
       both states against 0.40 V.
     - ``tail_headroom``, ``cascode_headroom``, ``switch_headroom`` at every corner; ``make
       crossed`` (run X2)
   * - D4
     - In CI, mod_trimmed reached 6.124 mA (limit 6.18), low_trimmed 1.375 mA (limit 1.35), the
       switch's V_CE 0.414 V (floor 0.40) and model_rise 8.8% (limit 10%), each from 10 samples
       or fewer.
     - Minor
     - The datasheet's table gives each row's margin to its nearest limit, and ``make
       mismatch`` runs 100 samples at the worst corner for the crossing (slow_hot) and the trim
       (slow_cold), with mean, sigma and worst in the datasheet.
     - ``doc/datasheet_table.rst`` (margin column); ``make mismatch``, run MM1
