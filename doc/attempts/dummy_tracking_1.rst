Dummy tracking, attempt 1: hv NMOS diode
========================================

The dummy load was an hv NMOS diode in series with one Nx 8 npn13G2 junction and rppd, in place
of the two junctions of the first driver, so that the MOS V_GS would offset the junction's drift
over temperature.

The dummy alone was fed with 1.1 to 8.6 mA against the fixture's VCSEL diode, at DC on the
schematic, and the worst difference over the two states at each corner was (scratch runs):

========= ======= ========= ========= ========= ========
Circuit   typ     fast_hot  fast_cold slow_cold slow_hot
========= ======= ========= ========= ========= ========
attempt 1 80 mV   141 mV    63 mV     202 mV    97 mV
========= ======= ========= ========= ========= ========

The hv NMOS diode's V_GS spreads 150 to 190 mV between ss and ff, and its drift grows with
current, so it cancels the junction drift at one current only. The row's limit is 0.1 V, and the
attempt is worse than the first driver's 165 mV at its worst corner (design notes, item 28).
