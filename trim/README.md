# Production trim

The trim sets the modulation code MOD and the bias code BIAS of one driver, as a production tester would. The data input is held static and the DC VCSEL current is measured in both data states. MOD is searched on the difference of the two states, with a target of 6.02 mA. BIAS is then searched on the low-state current at the trimmed MOD, with a target of 1.455 mA. A part is trimmed once, at 3.3 V and 27 C, and keeps its codes at every supply and temperature.

The targets are not the specification's 6.0 and 1.5 mA. At the sign-off corners the earlier circuit's trimmed currents drifted over supply and temperature by -1.7 to +1.0% in modulation and by 0 to +0.09 mA in the low state, and the targets put the middle of each drift on 6.0 and 1.5 mA. At the low supply and 0 C the present circuit's low state falls.

## Search

Each search is a successive approximation from the MSB down. A bit is kept while the measured current stays at or below the target, so the search ends on the highest code at or below the target. The code above it is then measured too, and the nearer of the two is kept. The lower code wins a tie. The first measurement is MOD 16 at BIAS 8, and a full trim takes eight to ten measurements.

| Search | Codes | Measured value | Target | During the search |
|---|---|---|---|---|
| MOD | 0 to 31 | high-state less low-state current | 6.02 mA | BIAS 8 |
| BIAS | 0 to 15 | low-state current | 1.455 mA | the trimmed MOD |

Both DACs must give more current as the code rises. A DAC that is wired backwards would drive the search to one end of its range, so the trim compares every pair of codes that it measured and refuses the part when a higher code gives more than 0.01 mA less current. A target outside the DAC range is not an error. The search then keeps the end code and the result carries a note, so the out-of-range current is printed and judged against the specification's limits.

## Refused parts

The trim stops with a message that names the code and the measurement file when any of the following is seen.

| Condition | Reason |
|---|---|
| a measurement file is missing or garbled | nothing can be trusted from it |
| the input at the pins is not 150 mV within 20%, with INP above INN in the high state and below it in the low state | the data is not held as intended |
| the first difference is under 3 mA | the static input does not switch the output |
| an operating point fell back to a transient one | the DC solution may not be settled |
| a measurement ran at another temperature or supply than the one asked for | the corner override did not take |
| a DAC current falls as its code rises | see above |

The input limit allows for the rsil terminations, which the forced pin currents meet. At 27 C they move by 14% with process, so a 20% window holds every good part and still refuses a reversed input, a missing drive, and a drive of half or twice the current. After the trim, the bench measures the part at its corner with a 40% window, because the terminations' temperature coefficient then adds its share (about 120 mV at fast_cold and 200 mV at slow_hot).

## Measurement file

The tester writes one plain-text file for each pair of codes. The first line is `roamod trim measurement`, and every other line is `name = value`. Every field below must be present exactly once, and no other field is accepted. Currents and voltages are in A and V, as ngspice prints them, and the reader converts them to mA and mV.

| Field | Meaning |
|---|---|
| mod, bias | the codes seen at the pins, decoded from their levels |
| temperature_c | the analysis temperature |
| supply_v | the supply at the fixture |
| high_current_a, low_current_a | VCSEL junction current, i(vlaser) |
| high_input_v, low_input_v | v(inp) - v(inn) |
| high_fallback, low_fallback | yes if ngspice fell back to a transient operating point, else no |

## ngspice tester

Each tester runs one ngspice process in pipe mode (`ngspice -p`) for all of its measurements. Its deck includes the corner header, the leaf blocks, ip/vcsel_driver.sp and benches/fixture.sp. Every point is a step of one DC sweep, so each point starts from the last solution, where an operating point would start cold. The sweep pauses once a measurement, because a pause costs far more CPU time than a point.

The code pins and the forced input currents are set by B sources that read the sweep index, in the Norton form of the fixture's 1 kohm to a CMOS level. The fixture's own level sources and forced currents are set to zero. Before each measurement the tester alters a few DC sources that tell the B sources where the measurement starts, where each pin changes and the pin levels. Each pin has two sets of levels that take turns, so the set being altered is never the one in use while Newton starts from the last point.

A measurement steps through these points, each level solved twice because ngspice starts a point from a line through the last two.

| Step | Points | Input | Pins |
|---|---|---|---|
| opening | 4 | half the low-state current, then balanced | last codes |
| MOD up | 2 | balanced | MOD bits that rise |
| MOD down | 2 | balanced | MOD bits that fall |
| BIAS down | 2 a bit | balanced | one falling BIAS bit at a time |
| BIAS ramp | 14 | balanced | rising BIAS pins at 0.38 to 0.56 of the supply |
| states | 14 | 0, half, high, half, 0, half, low | new codes |

A step with no pin to move is left out. The high state is read at the sixth point of the states and the low state at the last. A rising BIAS pin that goes straight to the supply is solved cold at every corner, because the gate line's pass switch and its lift to VDD conduct together while the pin crosses the inverter threshold. The MOD pins rise before they fall, so the tail never passes through a low code. Note that `alter` keeps the parsed circuit, so every measurement of a part sees the same mismatch draw.

The tester checks the ngspice output as well as the values. A dead process, an error line, a missing sweep, a sweep at the wrong temperature or a count of solved points that does not match fails the run. A transient fallback anywhere in a measurement's points marks both of its states, and the part is refused. The output of one command is read for at most 2000 lines, and one process takes at most 64 measurements.

## Running the bench

The bench trims at 3.3 V and 27 C, overriding the header's supply and temperature, then holds the codes and measures at the corner's own supply and temperature. The header must set the corner's temperature and supply exactly once each, at the values given to the bench. A corner at the trim conditions is measured on the trim tester, because its DC points are the same, so only one ngspice process runs there. It prints these figures on stdout and its progress on stderr.

| Figure | Meaning |
|---|---|
| mod_untrimmed_ma | modulation current at MOD 15 and BIAS 8, at the corner |
| mod_trimmed_ma | modulation current at the trimmed codes, at the corner |
| low_trimmed_ma | low-state VCSEL current at the trimmed codes, at the corner |
| mod_code, bias_code | the trimmed codes |

Under signoff the bench is the `trim` command bench, and you can run one corner with:

```
signoff sim signoff/roamod.toml trim --corner typ
```

To run it outside signoff, start it from the project root and give it a header (the kit's corner libraries, `.option seed`, `.temp` and `.param vdd`) and a netlist file that includes the leaf blocks:

```
python3 -m trim.bench --header HEADER --netlist CELLS --folder build/trim --vdd 3.3 --temp 27
```

Each option falls back to the signoff variable of the same meaning (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP). Outside signoff the bench writes its own `.spiceinit` into the folder, which loads the kit's OSDI models and runs ngspice on one thread. The bench exits with 1 when a simulation fails or the part is refused.

## Tests

You can run every Python test with `python3 tests/run_python.py`. The trim tests use the synthetic tables and files in tests/cases/trim_*, and a behavioural stand-in for the driver inside the real fixture, whose currents are known at every supply and temperature.
