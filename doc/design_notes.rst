Design notes
============

Each entry is a design failure met while the first transistor-level driver was built, with
its cause and fix. Figures are from schematic simulation at typ (tt, 3.3 V, 27 C) unless a
corner is named. Runs marked "scratch" used stand-ins for blocks that were not finished at the
time; their figures explain a decision and are not results of the macro.

1. Preamp steering
   With 8 mA, an Nx 4 pair and 12 ohm emitter resistors, 150 mV at the pins steered only 82% of
   the tail and the switch bases saw 0.26 V. Cause: the pair's own r_e and the degeneration
   took most of the input. Fix: 10 mA, an Nx 10 pair and 5 ohm resistors, which give 0.454 V
   at 27 C and 0.435 V at 85 C.

2. Preamp saturation
   With VTERM at the top of the rail column, the preamp emitters sat at 0.97 V against 1.03 V
   on the low collector (V_CE 0.06 V). Cause: the preamp's emitter level is VTERM less two
   V_BE, which put it one V_BE over VRAIL less the swing. Fix: VTERM sits 0.25 V under the
   column top, set by one tail unit through 2.5 kohm of rppd, so it tracks V_BE.

3. Bandwidth of the first cut
   The ac bench read 9.8 GHz (scratch). The anode pole alone was 7.4 GHz with the first, wide
   PMOS array, and the input followers lost 1 dB at 10 GHz. Cause: about 340 fF on the anode
   and followers starved at 1.6 mA into the Nx 10 preamp pair. Fix: narrow anode units (item
   5), followers of Nx 4 at 3.2 mA per side, and R_e/2 raised from 25 to 37 ohm.

4. Follower drop resistor
   The followers' V_CE reached 1.43 V at 3.3 V, so 1.6 V at 3.465 V. Fix: 140 ohm of drop
   (0.9 V at 6.4 mA), 1.2 V of V_CE at 3.465 V.

5. Anode capacitance
   With the first array (61 units of 9 um, Vov 0.6 V) the 25 Gb/s vertical eye read 47.7%
   at typ. An ideal current source in its place gave 81.7% (scratch), so the array's drain
   capacitance was the loss. Fix: units of 4 um at L = 0.4 um with two fingers sharing the
   drain, at an overdrive near 0.8 V. Units of 3 um gave 68% at typ but left the array near
   triode at 3.135 V (item 14). The overdrive is over the 0.6 V first budgeted. The reference is
   biased at a replica of the anode voltage, so the supply moves the reference and the units
   alike.

6. Rail column at the low supply
   The tail node fell by 60 mV at slow_hot. Cause: the column current came from PG mirrors,
   which left triode at 3.135 V with 0.69 V of V_SD. Fix: ten tail units turned around by a
   low-overdrive PMOS mirror. The column runs at 1 mA so the rail follower's base current,
   which changes with beta at the wcs corners, stays a small share.

7. Neutralizing capacitor
   A 50 fF C_N between the anode and the dummy collector took the bandwidth from 15.9 to
   9.0 GHz (scratch). Cause: the two nodes swing in antiphase, so C_N carries twice the swing
   and loads each node with 2 C_N. Fix: no C_N.

8. Zero placement at the fast corners
   With the zero 15% above the anode pole frequency (R_e C_e 16.4 ps), the bandwidth read
   15.9 GHz at typ and 13.1 GHz at fast_hot (scratch). Cause: R_e C_e falls to about 0.85 of
   nominal at bcs, which moves the zero above the pole. Fix: R_e C_e set 15% over the anode's
   R_L C_L (21.6 ps against 18.8 ps), so the zero stays at or below the pole at bcs.

9. Comparisons in an ngspice control block
   The dc bench's minimum search used ``<`` and ``>``, which ngspice takes as redirections.
   Fix: ``lt`` and ``gt``.

10. Dummy tracking over temperature
    The replica junctions follow the die, while the fixture holds the VCSEL junction at 27 C.
    The dummy therefore moves about 2 mV/K against the anode, and no junction-and-resistor
    replica stays within 0.1 V from 0 to 85 C and over the bcs and wcs resistor corners. The
    dummy is centred at typ, and the dummy_tracking row stays pending at the corners it misses.

11. VB drift during the eye
    The 25 Gb/s eye's zero level sat 0.2 mA over the static low state at slow_hot, and PG,
    VRAIL and VCAS drifted through the measured window. Cause: the data start moves the tail
    node by 0.14 V (from the balanced operating point to a steered pair), which couples
    through the tail units' base-collector capacitance into VB. The helper's hv NMOS follower
    (1 mS into 7.35 pF) took about 7 ns to recover, and every current derived from VB moved
    by about 4% meanwhile. Fix: an npn follower at 0.5 mA (20 mS), which recovers within the
    preamble.

12. PG loop at the slow corners
    With the narrow anode units PG sits one larger V_SG under VDD, and the PMOS follower that
    drove PG left the sink units at 0.15 V of collector voltage at slow_cold and slow_hot. The
    loop lost its gain and the high-state current fell by 7%. Fix: PG closes directly through
    the replica cascode, with 815 ohm under it so the sinks keep 0.7 to 1.3 V of V_CE.

13. Anode bit gate lines
    Each switched bit's gate line reached PG only through its pass switch, so the anode swing
    coupled through the units' gate-drain overlap moved the line and it came back over several
    bits. Fix: a hold capacitor from each line to VDD, twenty times the line's overlap, and
    wider pass switches.

14. Eye amplitude at 3.135 V
    With 3 um anode units the eye amplitude read 5.26 mA at slow_hot against the 5.4 mA
    minimum. Cause: at 3.135 V the high-state anode leaves the units 1.03 V of V_SD at an
    overdrive near 0.9 V, so the high-state current falls while the low state keeps its own,
    and the modulation at the VCSEL shrinks by 4%. Fix: 4 um units (overdrive near 0.8 V).
    The amplitude then reads 5.40 mA at slow_hot and the vertical eye 62.9% at worst, down
    from 66.7%. Both rows are met on the schematic with little margin, and item 19 remains.

15. Follower collector voltages at 3.465 V
    The rail follower reached 1.52 V of V_CE at fast_hot and the input followers 1.50 V.
    Fix: 64 ohm and 150 ohm of collector drop. The rail follower's V_CE then spans 0.87 to
    1.48 V over the corners.


16. Loop gain below the thermal pole
    In ac analysis the npn13G2 self-heating network gives the output conductance the wrong
    sign below about 30 MHz, so the helper loop's gain reads negative at low frequency. The
    stability bench therefore takes the phase margin from the phase at the unity-gain
    crossover and does not rely on the low-frequency gain's sign.

17. Cold operating points of the whole driver
    One to three of the dac bench's 80 operating points failed at some cold corners with the
    default options. Fix: a minimum PMOS clamp on IREF, which the ideal bench source otherwise
    drives without limit while the loop settles, and ``noopiter rshunt=1e12 gmin=1e-10`` in the
    dac bench. The bench now steps the codes in DC sweeps (item 25).

18. Bandwidth after the anode units were widened
    The 4 um units moved the anode pole from 8.5 to 7.6 GHz (R_L C_L 20.9 ps), and the zero
    that had been set for 3 um units left 14.9 GHz at fast_hot. Fix: 2C_e of 0.65 pF, so
    R_e C_e is again 15% over R_L C_L. The bandwidth is then 16.4 GHz at fast_hot.

19. Modulation drift after trim (fixed by item 24)
    With the part trimmed at 3.3 V and 27 C, 4 of the 50 trim samples fall out of the 3%
    window at slow_hot and 4 of them exceed 1.65 mA in the low state at slow_cold. Cause: the
    anode units run at an overdrive near 0.8 V, so at 3.135 V the high-state anode leaves them
    close to the edge of saturation, and the current difference between the two anode levels
    grows. The replica reference holds the high state, so the low state rises. On the ss models
    the nominal-code modulation moves from 5.689 mA (3.3 V, 27 C) to 5.545 mA (3.135 V, 85 C),
    2.5%. Wider units help little: 5 um gives 2.1% and 6 um 1.8% (DC runs, scratch), while
    each micrometre costs about 2% of vertical eye. The mod_trimmed and low_trimmed rows stay
    pending with their figures. A fix needs headroom for a PMOS cascode or a unit with a lower
    saturation voltage, which the 0.955 V of V_SD at the highest code does not leave.

20. Eye levels read from the last bit of a run
    Taken from the last bit of each run of five or more, the zero level read 2.13 mA at
    slow_hot where the bit before it and the static low state read about 2.06 and 1.98 mA.
    Cause: the driver's output edge starts about half a UI ahead of its mid-level crossing,
    so the centre of a run's last bit already carries the next edge. The amplitude read
    5.39 mA against the 5.4 mA minimum. Fix: the eye measurement takes the next-to-last bit
    of each such run, a UI clear of the next edge and at least 3.5 UI after the run's own
    first edge. On the same records the amplitude then reads 5.46 mA at slow_hot.


Corners, mismatch and the drawn core
------------------------------------

The entries below were met while the driver was brought to every corner and the output
stage and tail DAC were drawn. Runs marked "scratch" used configurations under ``build/``
that differ from ``signoff/roamod.toml`` as each entry says.

21. V_CE of devices off the signal path
    The eye deck measured V_CE on 16 signal-path nodes, while the bias block's column sink
    sat at 1.64 V (fast_hot) and 1.62 V (fast_cold) and the helper follower at 1.53 V
    (fast_hot) in the operating point, over the 1.5 V limit. Cause: collector drops sized
    at typ against a supply that rises 0.165 V and rppd that falls about 10% at bcs. Fix:
    the eye deck now probes every npn13G2, from a list that ``scripts/npn_probes.tcl``
    writes from ``ip/*.sp``, and the drops were raised (column sink 1.3 kohm, follower
    2.9 kohm, PG sinks 1.1 kohm, rail follower 74 ohm, input followers 165 ohm). In the
    operating point the largest V_CE is then 1.40 V (rail follower, fast_hot), and the
    moved devices keep at least 0.5 V at the slow corners (scratch op runs, all five
    corners, both data states).

22. Zero placed for small signal
    With R_e C_e 15% over the anode's R_L C_L, the zero flattened the small-signal response
    but left eye opening unused. Eye and ac runs at four corners, with 20 fF of extra load
    on ANODE and DUMMY as margin for the drawn core (scratch, output stage as schematic):

    ======== ============ ============== ============== ============== ============ ===========
    2C_e     typ eye      fast_hot eye   slow_cold eye  slow_hot eye   fast_hot BW  peaking
    ======== ============ ============== ============== ============== ============ ===========
    0.65 pF  61.8%        61.2%          63.4%          62.4%          15.7 GHz     0.6 dB
    0.9 pF   63.8%        62.8%          64.9%          63.9%          19.0 GHz     2.2 dB
    1.1 pF   64.3%        63.8%          65.3%          64.2%          20.1 GHz     3.2 dB
    1.3 pF   64.5%                                                     20.7 GHz     4.1 dB
    ======== ============ ============== ============== ============== ============ ===========

    The peaking column is the worst over the four corners (slow_cold). Above 0.9 pF the eye
    gains little while the peaking grows and the slow_hot amplitude falls (5.42 mA at
    0.9 pF, 5.40 mA at 1.1 pF before item 24). Fix: 2C_e of 0.9 pF with R_e/2 of 37 ohm,
    so R_e C_e is about 33 ps, 1.6 times the anode's R_L C_L. Item 29 later moved the pair
    to 33 ohm and 1.0 pF at the same time constant.

23. Anode capacitance budget
    The eye loses about one point for every 5.5 fF on ANODE. Measured by an ac probe of
    each contributor at 1 GHz, typ, low and high state (scratch):

    ================================================ ==============
    Contributor                                      Capacitance
    ================================================ ==============
    anode DAC drains, 61 units                       95 to 101 fF
    shunt cascode collector (npn13G2 Nx 8)           20 to 22 fF
    output stage wiring on ANODE, extracted          6.7 fF
    top-level wiring, estimate                       20 fF
    on-chip total                                    142 to 148 fF
    pad (fixture)                                    150 fF
    VCSEL junction behind 62 ohm (fixture)           100 fF
    ================================================ ==============

    The drawn output stage puts 6.7 fF on ANODE, 3.3 fF under the estimate it replaced.
    With 2C_e of 0.9 pF the typ eye is 67.1% with the output stage extracted against 63.8%
    with 20 fF of extra anode load, so the margin over the 60% limit at typ is worth about
    39 fF of further anode capacitance.

24. Drift after a single trim
    Trimmed at 3.3 V and 27 C, the modulation fell 2.6% at slow_hot and the low state rose
    0.10 mA at slow_cold. DC runs with probes in the tail and anode paths (scratch) split
    the slow_hot modulation loss into 1.65% from the anode array, which loses more current
    between its low and high anode levels near 3.135 V, 0.6% from the tail, and 0.3% from
    the switch and cascode current gain. Three ways were weighed. Wider anode units at a
    lower overdrive leave 1.8% at 6 um and cost about 2 points of eye per micrometre. A
    trim target moved to centre the drift would leave about 2.5% in modulation and 0.11 mA
    in the low state at the edges of the window, with no margin for the spread of the drift
    over mismatch. Fix: the block ``anode_replica`` holds six anode units at each anode
    level, through PMOS cascodes whose gates sit at VB and at 0.44 V (an anode unit into
    3.1 kohm of rppd), subtracts the two groups' currents in an hv NMOS mirror, and adds
    nine times the difference to the tail, so the tail grows by what the 54 anode units of the
    nominal code lose. The drift after trim (DC, nominal codes, scratch) became:

    =========== =================== ===================
    Corner      modulation drift    low-state drift
    =========== =================== ===================
    slow_hot    -1.3%               +0.003 mA
    slow_cold   +0.4%               +0.033 mA
    fast_hot    +0.5%               +0.032 mA
    fast_cold   +0.2%               +0.049 mA
    =========== =================== ===================

    The nominal-code modulation rose from 5.75 to 6.04 mA at typ, which also lifts the
    eye amplitude at slow_hot. The block costs about 6 mW. A review of the block found that its two levels
    follow VB and rppd rather than the VCSEL's levels, and that its NMOS mirror runs at
    unequal drain voltages, so part of the cancellation above is two errors that offset each
    other. Both stay open (design review, A1 to A3).

25. CPU time of the dac bench and the trim
    The dac bench reset and solved each of its 80 operating points from scratch, 200 to
    400 CPU s a corner, and the planted DAC fault reruns it at every corner. The trim started
    a new ngspice process for every pair of codes, 12 a sample. Fix: the dac bench feeds the
    code pins from two swept sources in the Norton form of the fixture's level sources, so
    three DC sweeps step every code from the last solution (typ, schematic: 215 to 49 CPU s,
    worst DNL 0.0607 against 0.0606 LSB). The trim's tester keeps one ngspice process in pipe
    mode for all its measurements, each state a paused DC sweep point after a balanced one, so
    a sample starts 2 processes and needs half the Newton iterations (54990 against 26989 over
    one sample at each corner), with the same codes and figures. A change of BIAS code still
    does not converge from the last solution and is solved through gmin stepping, even with
    the pins ramped over four sweep points (16 against 13 cold points, scratch); the cause was
    not found.

26. Eye runs with the tail DAC extracted
    With the tail DAC extracted, one typ eye run took about 420 CPU s against about 220 s on
    the schematic. Cause: Magic extracts each rppd body as a net of its own with only
    capacitors on it, so the solver carries 76 floating nets. The layout covers each body with
    its emitter's own Metal2, which took the first 0.6 ns of the run from 61 to 51 CPU s.
    Fix: the eye deck shunts every node with 1 Tohm, which gives those nets a DC path (96 to
    63 CPU s on the first 1.2 ns), and caps the time step at 2 ps. On the extracted driver at
    typ the figures moved from the 0.5 ps run as follows (scratch):

    ============ ======== ============ =========== ============== ============
    Step cap     CPU      vertical     horizontal  crossing       amplitude
    ============ ======== ============ =========== ============== ============
    0.5 ps       309 s    68.17%       0.9226 UI   50.52%         5.899 mA
    1 ps         165 s    68.08%       0.9228 UI   50.58%         5.899 mA
    2 ps         110 s    68.01%       0.9239 UI   50.65%         5.900 mA
    ============ ======== ============ =========== ============== ============

    On the schematic driver the same 2 ps cap read 0.39 points less vertical opening than
    0.5 ps, and 1 ps 0.12 points less. Part of that is the eye measurement's own sampling of
    a coarser record. The margins of the eye rows are several points, so 2 ps is used and the
    difference is stated here. Item 46 later raised the cap to 4 ps. The trim tester's decks shunt every node the same way, which
    took one extracted trim sample at typ from 48.7 to 35.1 CPU s with the same codes and
    currents.

27. Interchangeable units lose their names in the extraction
    The extracted tail DAC renamed the 76 unit emitter nets, because LVS can't tell
    interchangeable units apart, so the eye bench's V_CE probes and the dc bench's tail
    headroom lost their nodes. Fix: the layout puts each emitter's schematic name on it as
    Metal2 text.

28. Dummy tracking over temperature and process (open)
    The dummy collector must sit within 0.1 V of the anode at the same current. The fixture's
    VCSEL moves with neither temperature nor process, while every device the macro may use
    does, and in the same direction: each npn13G2 junction drops about 80 mV from 0 to 85 C
    and sits about 17 mV higher at ss than at ff, and rppd moves about 9% and rsil +11% and
    -14% between wcs and bcs. Two junctions alone span about 195 mV at the low state. Three
    circuits were tried after the first (worst figure over the corners, DC, schematic; the
    scratch runs fed the dummy alone with 1.1 to 8.6 mA against the fixture's diode):

    ======================================================= ======= ========= ========= ========= ========
    Circuit                                                 typ     fast_hot  fast_cold slow_cold slow_hot
    ======================================================= ======= ========= ========= ========= ========
    two Nx 8 junctions and 49 ohm of rppd (first driver)    38 mV   165 mV    63 mV     109 mV    43 mV
    hv NMOS diode, one Nx 8 junction and rppd (scratch)     80 mV   141 mV    63 mV     202 mV    97 mV
    two Nx 8 junctions, 31 ohm rsil and 20 ohm rppd         44 mV   109 mV    70 mV     111 mV    48 mV
    V_BE multiplier with an rsil and rppd ratio (scratch)   39 mV   108 mV    70 mV     110 mV    107 mV
    ======================================================= ======= ========= ========= ========= ========

    The hv NMOS diode's V_GS spreads 150 to 190 mV between ss and ff, and its drift grows
    with current, so it cancels the junction drift at one current only. The V_BE multiplier
    cancels the drift in both states, but its resistor ratio moves 8.8% between wcs and bcs
    and its npn13G2 reaches 1.5 to 1.8 V of V_CE. A seeded search over these families
    converged at 108 to 122 mV (scratch). The third circuit is kept, since it halves the
    fast_hot miss at the same eye (67.98% against 68.01% at typ). The row stays open at
    0.111 V, and the cascode headroom holds at every corner (0.47 V or more on the dummy
    side).

29. Tail headroom after the anode replica
    The anode replica adds 0.3 to 0.44 mA to the tail, so at MOD 31 the conducting R_e/2
    dropped 17 mV more, and the tail units' V_CE fell to 0.227 V at slow_hot and 0.230 V at
    slow_cold against the 0.25 V floor. Fix: R_e/2 of 33 ohm and 2C_e of 1.0 pF, which keep
    R_e C_e at 33 ps. The tail units then keep 0.258 V at slow_hot, the bandwidth reads 17.8
    to 21.5 GHz with 0.7 to 2.4 dB of peaking, and the cascode and switch floors are unchanged
    (dc and ac benches, all corners, both blocks extracted).

30. DC continuation lost to a divider on VB
    The low cascode's gate was first taken from a 10 kohm divider on VB. With it, nearly
    every code step of the dac bench's DC sweeps and of the trim failed to converge from the
    last solution and fell back to gmin stepping, so one trim sample took about 90 CPU s
    and one dac corner several minutes. Ideal resistors in the divider did the same, while an
    ideal source on the gate or a 1 kohm divider did not. Fix: the gate is fed by its own
    anode unit into 3.1 kohm of rppd. A MOD-only sweep at typ then took 7.9 CPU s with one
    cold point, against 57.6 s with 16 cold points (scratch). The drift after trim is within
    0.2 points of the divider's (item 24).

31. A resistor under the kit's minimum length
    The preamp's 5 ohm emitter resistors were rppd of 0.1 um, which simulates but is under
    the 0.5 um minimum of Rppd.e and can't be drawn. rppd has about 70 ohm of heads at 1 um
    width, so a legal 5 ohm rppd would be over 100 um wide. Fix: rsil of 4 um by 1.6 um, whose
    3100 ppm/K moves the 5 ohm by about 0.3 ohm over the temperature range.

32. Why a BIAS code step is solved cold
    A BIAS pin ramped in 66 mV steps (typ, extracted core, scratch) shows the cause. Between
    1.2 and 1.45 V on the pin, the gate line's pass switch and its lift to VDD conduct together
    and pull PG up, so the VCSEL current dips from 6.50 to 5.27 mA before it settles 0.137 mA
    higher. Newton can't cross that dip from the last solution, even in small steps (6 cold
    points in 50), and 400 iterations a point in place of 50 only made the trim slower (37.9
    against 28.8 CPU s). The dip is harmless with static pins, but a code change while the
    link runs glitches the anode current, so change BIAS only while the link is idle. The
    benches live with the cold points and make fewer of them (items 33 and 34).

33. Trim search
    The successive approximation takes eight measurements a part and three BIAS code steps,
    each solved cold (item 32), about 29 CPU s a sample at typ. A secant search from the first
    measurement bracketed the target in four measurements with one BIAS step (7.7 CPU s at
    typ, 23.9 s at slow_hot, scratch runs of `signoff sim ... trim --samples 0`, extracted
    core, same codes and figures), and run R7 was made with it. It was withdrawn, because the
    specification asks for a binary search of both codes, and the trim is again the
    successive approximation. What stays is that at the trim conditions (the typ corner) the
    trim tester also takes the corner's two measurements, which saves one ngspice process and
    its cold points a sample there.

34. Planted DAC slip and the BIAS sweep
    The fault of the MOD3 weight reruns its row at every corner, and the dac bench it reran
    also swept BIAS, whose 16 cold points took two thirds of its time (84 CPU s at fast_hot).
    Fix: a MOD bench and a BIAS bench, each with its own DNL and monotonic rows at the same
    limits, and the fault aimed at mod_dnl. At fast_hot the MOD bench takes 25 CPU s and the
    BIAS bench 59 s (scratch, extracted core), with the same DNL as before.

35. Trim targets after the replica's mirror fix
    With the replica's mirror cascoded (design review, A2), the error that had offset part of
    A1 was gone, and the drift after a trim at 27 C grew to -1.73% in modulation at slow_hot
    and +0.09 mA in the low state at fast_hot (DC operating points, extracted core). With
    targets of 6.0 and 1.5 mA, ten mismatch samples read 5.84 mA at slow_hot and 1.62 mA at
    fast_hot, 0.02 and 0.03 mA inside the limits. Fix: the trim aims at 6.02 and 1.455 mA,
    which put the middle of each drift band (-1.73 to +1.00%, 0 to +0.09 mA) on 6.0 and
    1.5 mA. Ten samples a corner then read 5.90 to 6.12 mA and 1.37 to 1.60 mA over the five
    corners (scratch runs, `signoff sim ... trim -j 3`, extracted core). The low state's
    margin is set by the BIAS step of 0.14 mA, which leaves up to 0.07 mA either way.

36. CI CPU time against the half aimed at
    Run R7 (commit b093279, with the secant trim of item 33) took 54.0 CPU minutes and the CI
    of commit a5274a6, run beside it from its own clean clone, 75.0, so CI took 72% of that
    commit's CPU time. Run R8 (commit 6534a7f, binary search again, with the model and
    start-up benches) took 56.8 CPU minutes beside 67.2 for another a5274a6 run, 85%. The trim's
    ngspice runs took 21 of R7's minutes, and most of a sample's time is DC points that do
    not converge from the last solution and are solved cold through gmin stepping, nine a
    sample at slow_hot at about 1.5 CPU s each against 0.2 s for a point that converges.
    These were tried on one slow_hot sample with no mismatch (scratch, extracted core), and
    none removed the cold points:

    ========================================== =========== ===========
    Change                                     Cold points CPU s
    ========================================== =========== ===========
    as built                                   9           20.3
    states reached through half steps          15          37.3
    high state straight to low, no balance     9           18.6
    KLU in place of Sparse                     9           19.3
    npn13G2 self-heating off (selft=0)         9           18.6
    noopiter                                   9           18.9
    noopiter and 20 iterations a point         9           18.3
    ========================================== =========== ===========

    A plain DC sweep of the schematic driver at fixed conditions (typ process, 27 C, a swept
    source that nothing depends on) also solves its first three points cold and the rest from
    the last solution. The bias block and the preamp together do this, while either alone, the
    bias with the tail DAC, the anode DAC or the replica, and a lone npn13G2 pair do not, and
    itl2=200, reltol=1e-3, gmin=1e-10 and rshunt=1e9 leave it unchanged (scratch). So each
    tester's first measurement pays two extra cold points.

    The selft=0 run used a copy of the kit's npn13G2 cards and gave the same currents to six
    digits, so it is not confirmed that the change took. The cause of the cold points is not
    found, so the half stays open in signoff/pending. Items 45 to 48 record the later cuts.

37. Model block decks that wrote no results
    The first stage deck read two frequencies from one ``ac lin 2`` sweep, and ngspice gave the
    derived vectors as scalars that could not be indexed, so the deck wrote nothing. Vectors
    made in one analysis are also gone once the next analysis changes the current plot. Fix:
    one frequency a run, and every block deck appends its results right after the analysis
    that makes them. The model bench fails on a missing result, an error line or a transient
    fallback.

38. A planted model fault that gave no figure
    The first candidate tied the dummy side's anode DAC to ANODE. The anode then carried about
    13 mA, the PMOS units left saturation, and the transistor record never crossed its mid
    level near an edge, so the bench exited with 1, which signoff does not count as a catch.
    Fix: the planted slip ties the dummy load to ANODE at the top level. At typ the bench then
    read 87.9% of modulation error (model 5.91 mA, transistors 3.15 mA, patched copy, run at
    typ only).

39. Model rise 2.0 to 2.8 ps fast
    The model's 20-80% rise is 6.7% (fast_cold) to 8.8% (slow_hot) faster than the
    transistors' in run M1. Doubling the front end's time constant or raising its gain to the
    1 GHz figure moved the model by under 0.03 ps, and 100 fF more pad on both moved both by
    9.4 to 9.8 ps with the gap unchanged (typ, scratch). The stage alone matches the measured
    g_m, R_e and C_e within 5% up to 40 GHz. The gap is taken to be the large-signal turn-off
    of the switch and its cascode, which the specification's model does not hold. This is
    inferred from those trials and was not isolated. No change was made.

40. PRBS15 eyes refused by the eye measurement
    scripts/eye.tcl took the 127-bit PRBS7 period only and needed a V_CE record, so every
    model eye of ``make model_eyes`` failed its measurement. Fix: eye.par gives the period
    (127 or 32767), the measurement takes its bits from the generator of that order, and a
    model record says ``transistors 0`` and has no V_CE figure.

41. Start-up bench traps in ngspice-45
    ``@$source[dc]`` inside a ``foreach`` crashed ngspice, a ``.csparam`` named ``vdd`` was
    shadowed by the node vector of the last transient, a string comparison in a control
    ``if`` took the else branch so both states ran low, and ``reset`` drops every ``alter`` of
    a source but keeps ``alterparam``. Fix: the braced form ``@{$source}[dc]``, the name
    ``supply_level``, a loop over the numbers 1 and -1, and a ramp after each reset.

42. Low-state current during a slow supply ramp
    With a 10 us ramp (run ST3, outside CI) the low-state VCSEL current passes its static
    value before the supply arrives, by up to 46% at fast_cold (2.53 against 1.73 mA), so the
    tail side appears to lag the anode units at a low supply. The two were not probed apart.
    It stays under the high state and the VCSEL's rollover and settles within 1% when the
    supply arrives, so nothing was changed.

43. Headroom at the crossed corners
    At MOD 31 and BIAS 15 the tail units keep 0.196 V at slow_fast_rc_hot_low and the cascodes
    0.441 V at fast_slow_rc_cold_low (run X1, ``doc/crossed_corners.rst``), because the bias
    column's drops are IREF times rppd and move the split of the fixed anode voltage with the
    resistor corner. Two re-centrings of the split were tried on the dc bench at those
    crossings and at the sign-off corners (scratch, extracted core):

    ================================== ============ ============ ============= ============
    Change                             tail at      cascode at   switch, worst  cascode,
                                       slow_fast    fast_slow    sign-off       worst sign-off
    ================================== ============ ============ ============= ============
    as built                           0.196 V      0.441 V      0.414 V        0.492 V
    tail replica 11% longer            0.227 V      0.402 V      0.414 V        0.455 V
    the same, VCAS shift 9% shorter    0.227 V      0.437 V      0.384 V        0.488 V
    ================================== ============ ============ ============= ============

    Each moves the miss from one end of the stack to the other, or onto the switch row at the
    sign-off corners, so neither is kept. The stack is about 60 mV short at these crossings
    while its levels follow the resistor corner. A mend needs the tail replica drop and the
    VCAS shift set by a voltage that does not follow rppd (design review, X1).

44. Out-of-reach attempts written as text
    The first ``signoff run --release`` of roamod ended in SIGNOFF FAIL, because the dummy
    tracking row's out_of_reach entries were sentences, and signoff reads each entry as the
    file of an attempt's record. Fix: the three attempts of item 28 are records in
    doc/attempts/, and the row lists those files. The second release run ended in SIGNOFF
    OPEN with the row unmet and out of reach.

45. Pauses and cold points of the trim tester
    A trim sample took about 17 CPU s at typ and 36 s at slow_hot, and most of it went to
    pauses and cold points rather than to the DC points themselves. Measured on typ sample 1
    and sample 1 of each corner (scratch, extracted core):

    * A pause of the held DC sweep, that is a ``stop`` and a ``resume``, costs about 140 ms,
      against about 10 ms for a point that converges from the last solution. The tester paused
      after every one of its four points a measurement.
    * A BIAS pin set from 0 V straight to the supply is solved cold at every corner (item 32),
      about 650 Newton iterations. Ramped in steps of 0.02 to 0.04 of the supply across the
      inverter threshold, with each level solved twice, it converges from the last point at
      typ, slow_hot, fast_hot and fast_cold. At slow_cold one step near 0.43 of the supply
      still fails, in steps as small as 0.02, so that corner keeps one cold point a rising
      measurement.
    * ngspice starts a sweep point from a line through the last two. A change that follows a
      change starts from an overshoot and often fails, so every level is solved twice.
    * The input state stepped straight from high to balanced failed at slow_hot; in half steps
      it converges.
    * B sources chained through other B sources carry a change one Newton iteration late, and
      a pin that should hold its level briefly took the new one, so every measurement opening
      with a falling BIAS pin was solved cold. Each drive now reads only independent sources,
      and the pin levels come from two sets that take turns.

    Fix: the pins and the forced currents follow the sweep index through B sources, the tester
    pauses once a measurement, and the steps are those in ``trim/README.md``. Ten samples took
    83 CPU s at typ against 168 s, and 158 s at slow_hot against 361 s (``signoff sim ... trim``,
    extracted core), with every trim figure the same to the printed digit. The tester's deck
    also sets ``noopiter``, so a point that fails from the last solution goes straight to gmin
    stepping without a further 100 Newton iterations from the junction guesses, which never
    converged here. One slow_hot sample then took 11.6 against 14.8 CPU s beside it, with the
    same currents.

46. CPU time of the transient benches
    The eye runs took about a quarter of the CI's CPU time. Most of a run is device evaluation
    (about 40 of 65 s at slow_hot, the rest is the sparse solver), and most steps above 2 ps are
    set by the truncation error rather than by the cap. Three changes were measured on the eye
    deck (scratch runs, extracted core):

    * KLU in place of the sparse solver, with device bypass, changed no printed figure at any
      corner or on the eight typ samples. A 2 ps run at slow_hot took 37 and 36 CPU s against
      44 and 52 s for the same deck beside it.
    * A 4 ps cap in place of 2 ps took about a fifth off the Newton iterations and moved the
      figures by at most 0.12 points of vertical opening (fast_cold), 0.05 points of crossing,
      0.002 UI and 0.014% of amplitude, V_CE and power by less. A 5 ps cap moved the vertical
      opening by 0.23 points at slow_hot for little more gain.
    * Both together took 33 and 27 CPU s against 55 and 50 s beside them, at slow_hot.

    Fix: the eye deck steps at up to 4 ps with KLU and bypass. The model bench's two PRBS7 runs
    and the start-up bench take KLU and bypass too; their steps stay as they were, because a
    coarser step moved the model's rise error by over 0.2 points. Their figures did not change
    in any printed digit at any corner, and their CPU time fell by about a third. The
    stability bench's AC runs take KLU as well, with the same margins at every corner. The DC
    benches and the trim keep the sparse solver, because cold operating points failed there
    with KLU (item 17), and bypass did not shorten their DC points.

47. Cold points of the DAC and dc benches
    Most of these benches' CPU time went to points that did not converge from the last solution.
    Found on their decks (scratch runs, extracted core):

    * A BIAS bit turning on fails from the last solution at typ, slow_hot, fast_cold and
      fast_hot, even from an exact start, while turning a bit off converges almost everywhere.
      MOD bits turning on fail for MOD0 at slow_hot and MOD3 and MOD4 at fast_hot.
    * The two points after a sweep's cold first point are often cold as well at typ, slow_cold
      and fast_cold, when the sweep starts in the high state at MOD 15 or 31. From the low state
      or MOD 0 they are not, at typ.
    * A cold point late in a long sweep costs more than an early one, 8 to 15 CPU s along one
      71-point sweep at slow_hot, and the warm points after it slow down too. ngspice printed
      "Pivot for step ... not found", so a reordering of the sparse matrix during gmin stepping
      is the likely cause. It was not probed further.

    Fix: the DAC benches visit the codes in reflected Gray order, so each step moves one bit and
    BIAS turns a bit on 7 times instead of 15. A rising BIAS pin climbs through the inverter band
    in steps of 0.5% of the supply. The MOD sweep gives the Gray count's busiest places to MOD1
    and MOD2. The dc bench is one sweep from MOD 31 and BIAS 15 down to the nominal codes that
    only turns bits off, and the data moves in half steps. The BIAS and dc sweeps start in the low
    state and the MOD sweep at MOD 0. Every DAC current agreed with the earlier benches within
    8e-6 relative and every dc figure within 1e-5 V. Over the five corners, run side by side
    with the earlier decks, bias_dac took 70 against 195 CPU s, mod_dac 57 against 135 s and dc
    27 against 101 s. The planted DAC fault is still caught on mod_dnl at 1.087 LSB.

48. CI CPU time after items 45 to 47
    Run R13, the CI of commit 8f232de from a clean clone, took 41.0 CPU minutes, and the CI of
    commit a5274a6 started a minute after it from its own clean clone took 72.4, so CI takes 57%
    of that commit's CPU time. R12 (commit 9a18c8d) took 42.7 against 75.9, 56%. Before items 45
    to 47, R8 took 56.8 against 67.2. The half is not reached.

    The trim's ngspice runs take 15.4 of R13's 41 minutes, and in a scratch run of the whole
    roamod configuration 218 of the trim's DC points were solved cold, against the 90 that one
    cold first point a tester would give. Most of the rest are the two points after a tester's
    first point, at slow_cold and fast_cold and in the trims at 27 C with ss and ff models, and
    rising BIAS pins at slow_cold and fast_cold. These were tried on single samples and did not
    remove the two points after the first: the sweep started at MOD 0, or in the low data state
    with half steps to the balanced input; the whole trim and corner measurement held in one
    ngspice process, with the temperature and supply moved before a new sweep; npn13G2
    self-heating off; and 150 to 400 Newton iterations a point. Their cause is not found.


Wire resistance, headroom and the crossing
------------------------------------------

The entries below were met while the tail DAC was signed off with its wire resistance, every
npn13G2 that sets a current was brought to the 0.4 V floor of the kit's characterisation, and
the crossing was held over mismatch at every corner. Runs named "scratch" are the project's
benches in configurations under ``build/`` that differ from ``signoff/roamod.toml`` as each entry
says.

49. The tail DAC's ground
    The first tail DAC layout took VSS on 0.55 um Metal1 row rails and one 0.8 um Metal1 strap to
    a single pin at the corner. At MOD 31 the feet sat 19 to 34 mV above the pin, and with 80 mV
    of degeneration a unit loses about 0.94% of its current per millivolt, so the DAC lost a
    fifth of its current. Capacitance-only extraction hid it (design review, D1).

    A dense grid came first: every rail rose to a Metal5 bar through split via blocks, with
    Metal5, TopMetal1 and TopMetal2 straps over the feet and a TopMetal bus with the pins. Split
    blocks mattered, because Magic lumps a merged via array into one contact at one point, so a
    continuous via bar fed every foot from its middle (2.5 to 4.7 mV). The extraction also keeps
    only the first VSS label as the port, so the grid is fed at one point and the middle pin of
    the bus is drawn first. The feet then sat 0.40 to 0.44 mV above the port, but the network
    extracted to 16,830 resistors on 593 nodes, and the rc benches ran 12 to 46 times slower than
    capacitance-only (mod_dac 285 against 23 CPU s at typ, the tail bench about 28 CPU minutes at
    fast_hot), far over CI's budget.

    Fix: the VSS network is a tree. Each cell's rail piece rises through one stack (18 by 2
    Metal1 to Metal5 cuts, TopVia1 8 by 3, TopVia2 3 by 2) to a 4.9 um TopMetal2 strap over its
    column, and the straps join a TopMetal2 bus under the array. Substrate taps are in the dummy
    ring only, because each tap closes a loop through the substrate's kilohm mesh, and the kit's
    latch-up rule applies to FET active only. The tree extracts to 2,168 VSS resistors on 434
    nodes. At MOD 31 the feet sit at most 0.561 mV (typ) and 0.557 mV (slow_hot) above the port,
    at emitter45, of which about 0.25 mV is each foot's own contact row (scratch op of the tail
    bench, extracted with wire resistance). The first mod_dac run at typ took 71 CPU s against
    23 s with capacitance only, and the eye 229 against 134 s. The hot corners of the tail bench
    still need 16 gmin steppings, about 9.5 CPU minutes each. With the units' 60 mV of
    degeneration (item 54) a unit loses about 1.2% per millivolt, so the feet's 0.56 mV is a
    gain error of about 0.65% against the bias block's reference unit, which is a schematic
    block today and takes its ground at the macro's VSS. The trim takes it out. When the bias block is
    drawn, its reference unit goes on the array's ground.

50. Headroom row over every current source
    The ``tail_headroom`` row read only the tail units and the replica's adders at MOD 15 and
    31, against a 0.25 V floor under the 0.4 V where the kit characterises npn13G2.
    ``scripts/current_sources.tcl`` now lists from the netlists every npn13G2 that is not
    diode-connected and whose emitter returns to ground through an rppd, and the dc bench reads
    them in both states at MOD 31 BIAS 15, MOD 0 BIAS 15, MOD 15 BIAS 8 and MOD 0 BIAS 0
    against 0.40 V. MOD 31 BIAS 0 is left out, because its modulation of about 8 mA exceeds the
    6.44 mA high state, so the shunt saturates and no VCSEL current flows in the low state. The
    nominal and the MOD 0 BIAS 15 settings can't both be reached by turning bits off. MOD 0
    stepped to 15 at once stayed warm at every sign-off and crossed corner, while MOD0 turning
    on alone was solved cold at slow_hot. The 49-point sweep keeps the old bench's cold points
    and takes 12 to 19% more Newton iterations. On the first core every corner missed: the tail
    units read 0.266 to 0.285 V, the adders 0.284 to 0.337 V, the preamp tail 0.292 to 0.350 V
    and the reference unit 0.336 V at slow_hot, and the crossings reached 0.196 V.

51. Room under the low-state anode
    At MOD 31 BIAS 15 the low state carries about 1.2 mA and the anode sits at 1.61 V. Under
    it stand the cascode (0.45 V floor), the switch (0.40 V), R_e/2 at 8.05 mA, the tail units
    (0.40 V) and their emitter drop. With R_e/2 of 33 ohm and an 80 mV unit drop the floors and
    drops added to 1.58 V at wcs, which left the tail units under their floor. R_e/2 was the
    largest term, but it also sets the bandwidth. The ac bench at slow_hot, with the output stage
    as a schematic and R_e C_e held or moved (scratch, ``build/lead/ac_*``):

    ========== ======== ============= ========== =============
    R_e/2      R_e C_e  bandwidth     peaking    eye at typ
    ========== ======== ============= ========== =============
    33 ohm     33 ps    17.9 GHz      2.1 dB     68.5%
    28 ohm     33 ps    16.6 GHz      1.7 dB
    26 ohm     33 ps    16.0 GHz      1.6 dB
    24 ohm     36 ps    15.7 GHz      1.8 dB
    20 ohm     33 ps    14.3 GHz      1.2 dB
    18 ohm     33 ps    13.7 GHz      1.2 dB     70.4%
    14 ohm     33 ps    12.2 GHz      0.8 dB     70.8%
    ========== ======== ============= ========== =============

    A smaller R_e/2 opens the eye, because the stored charge of C_e is the same at a given
    R_e C_e, but it lowers the stage's small-signal gain extension, and the bandwidth row fails
    under about 24 ohm. Fix: R_e/2 of 26 ohm and 2C_e of 1.36 pF (30 um square, the largest the
    drawn stage then held), R_e C_e 35 ps. The extracted core then read 15.9 GHz at slow_hot,
    with the output stage extracted for capacitance. Item 56 later enlarged 2C_e. The tail
    units' emitter drop went from 80 to 60 mV (item 54), which frees 20 mV more.

52. Levels from V_BE and resistor ratios
    The tail level and the VCAS shift were rppd drops fed by copies of IREF, so they moved with
    the resistor corner (+11% at wcs, -17% at bcs) while the anode and the floors do not, and the
    crossed corners broke one end of the stack or the other (design review X1). A V_BE fraction
    alone falls 1 mV/K and an IREF drop is flat over temperature but not over the resistor
    corner, and either moved the stack by more than its 50 mV of slack. Fix: each level is a
    V_BE multiplier whose upper resistor also carries a Widlar current, so the level is
    eps V_BE plus R2 times a current set by a V_BE difference over an rppd, two resistor ratios
    of V_BE and its PTAT difference. The tail level sits in the column, in place of the switch
    replica, and VCAS comes from a second multiplier over a switch-emitter replica that follows
    VRAIL. Four faults were met on the way, each on the dc bench at the five corners and the
    nine crossings (scratch):

    * The Widlar reference first took a flat PMOS current, so its output current followed 1/rppd
      alone and the PTAT term fell 17 mV at the bcs crossing. The reference now takes its current
      through rppd from the column top, so both Widlar currents scale with rppd.
    * The VCAS multiplier first hung over VRAIL with a follower, which put its PMOS feed at
      0.28 V of V_SD at 3.135 V. The multiplier now stands on the emitter replica and is fed at
      1.1 V of V_SD.
    * The rail follower ran at 1.25 mA per Nx against its replica's 1 mA, so VRAIL sat 14 to
      33 mV under the column over the corners. It is now Nx 10.
    * The column's PMOS mirror at L = 0.4 um moved the column current by 4% over the supply
      range, and the tail level by 23 mV. It is now 1 um long.

    The switch's V_CE then still fell 25 mV from cold to hot, from the different current
    densities of the replicas and the switch pair. Moving part of the VCAS multiplier's level
    from eps V_BE to the Widlar term (R2 1.8 kohm, R1 7.1 kohm) flattened it to within 17 mV.

53. Dummy cascode at 85 C
    With the levels flat, the dummy-side cascode was the limit at the hot corners. In the high
    state the dummy carries the low current at its two junctions' level, which falls about
    2 mV/K while the VCSEL's does not, so the dummy sat 80 mV under the low-state anode at
    fast_hot and its cascode read 0.417 V. Fix: the dummy's two diodes are Nx 4, as the plan
    first had them, which lifts the dummy by about 36 mV. The cascode then keeps 0.46 V at
    fast_hot. The dummy tracking row, already out of reach, reads 0.196 V at slow_cold instead of
    0.111 V, because the cold dummy now sits further over the anode. The headroom it buys is
    the row's purpose (design review R10).

54. Tail unit emitter drop
    With the levels centred, the stack's slack at slow_cold was 52 mV over the three floors, so
    no floor kept more than 15 mV, and the crossings missed by up to 19 mV. Fix: every unit of
    the tail mirror drops 60 mV instead of 80 mV (rppd 2 um by 4.36 um, 600 ohm), and so do the
    reference, the preamp tail, the buffer sinks and the bias block's sinks, so the mirror ratios
    hold. The unit's current mismatch grows by about a third, which the trim rows absorb. The
    layout keeps the resistor's head where it was and moves only its foot tie.

55. Crossing under mismatch at every corner
    With the crossing row sampled at every corner, slow_hot read 51.5 to 56.3% over its eight
    samples. A DC offset ahead of the switches shifts the rising edges against the falling ones:
    the crossing moved 0.22 points per millivolt at the pair's base and 0.08 at the shunt
    switch's base (slow_hot, scratch decks). The kit draws every npn13G2's area mismatch per
    device whatever its Nx, and DC sweeps of each sample's own netlist put the offset (sigma,
    referred to the input) at 7.3 mV in the input followers, 6.1 mV in the Nx 10 preamp pair and
    2.2 mV in the switches. The 62 ohm shunt-side load added 4.6 points at slow_hot but only 3.5
    at fast_cold, on top of a 3-point corner spread of the anode itself. Attempts at slow_hot
    (scratch preamp copies on the drawn core):

    ============================================== ========== ==============
    Preamp                                         nominal    points per mV
    ============================================== ========== ==============
    as built (Nx 10 pair, 5 ohm emitter resistors) 53.86%     0.22
    no emitter resistors                           53.07%     0.19
    loads 62 and 75 ohm                            56.72%     0.25
    five Nx 2 devices a side, no resistors         53.30%     0.19
    the same with loads 40 and 50 ohm              50.21%     0.18
    ============================================== ========== ==============

    The 40 and 50 ohm loads cost 2 points of vertical eye, and a 6:4 device ratio with equal
    loads spread the corners no less. Fix: the pair is ten Nx 1 devices a side with no emitter
    resistors, and the input followers are eight Nx 1 devices a side, each at 0.4 mA, so each
    offset averages down by the root of the device count. The shunt-side load was then set for
    the new output stage, which lifts the crossing by about 1.5 points: 56 ohm read 50.4 to
    53.3% at slow_hot and 46.6 to 48.9% at fast_cold (scratch, tail DAC as a schematic), and a
    whole sign-off with the tail DAC extracted for capacitance read 47.7 to 54.2% over the 40
    samples, so the load is 54 ohm. Each ohm of that load moves the crossing by 0.25 (fast_cold)
    to 0.33 points (slow_hot).

56. Output stage wire resistance
    The output stage carries the whole tail through its emitter and tail wiring, but it was
    extracted for capacitance only. Extracted with its wire resistance it adds about 2 ohm in
    series with each R_e/2, outside C_e: the degeneration drop at MOD 31 rose by 16 mV at
    slow_hot (0.235 against 0.218 V) and the tail units fell to 0.420 V (scratch dc runs). A
    24 ohm R_e/2 restored the drop, but the wiring's resistance is not bypassed by C_e, so it
    degenerates the stage at high frequency too, and with the undegenerated preamp of item 55
    the ac bench read 14.6 GHz at slow_hot. Fix: the stage is signed off with its wire
    resistance in both configurations, R_e/2 stays 26 ohm drawn (28 ohm with the wiring), and
    2C_e is 1.74 pF (34 um square), which reads 15.6 GHz at slow_hot with 2.8 dB of peaking,
    the tail units at 0.420 V and the slow_cold eye at 70.9% (scratch runs, both drawn blocks
    extracted with wire resistance). The stage's columns moved outwards to make room.

57. Operating points that KLU could not solve
    In run R16, the first clean-clone CI with both drawn blocks extracted with wire resistance,
    three operating points failed every stepping method and then the transient op, with NaN in
    the bias block's nodes: slow_cold mismatch sample 2 of the eye, the fast_hot start-up, and
    the model bench's fast_cold transistor run of the planted model fault, which therefore gave
    no figure to catch. In the 50-sample mismatch run the same happened to slow_hot sample 25.
    The eye of slow_cold sample 2 rerun by hand failed with KLU alone, with KLU and nodesets of
    the bias levels, and with KLU and noopiter, and solved with the sparse solver and device
    bypass. Fix: the eye, start-up and model decks use the sparse solver with bypass, which
    costs those runs about a third more CPU time (item 46). The DC benches and the
    trim already used it.
