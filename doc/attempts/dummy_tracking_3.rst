Dummy tracking, attempt 3: V_BE multiplier
==========================================

The dummy load was an npn13G2 V_BE multiplier whose ratio was set by an rsil and rppd pair, so
that the multiplied junction drift would follow both states.

The dummy alone was fed with 1.1 to 8.6 mA against the fixture's VCSEL diode, at DC on the
schematic, and the worst difference over the two states at each corner was (scratch runs):

========= ======= ========= ========= ========= ========
Circuit   typ     fast_hot  fast_cold slow_cold slow_hot
========= ======= ========= ========= ========= ========
attempt 3 39 mV   108 mV    70 mV     110 mV    107 mV
========= ======= ========= ========= ========= ========

The multiplier cancels the drift in both states, but its resistor ratio moves 8.8% between wcs
and bcs, and its npn13G2 reaches 1.5 to 1.8 V of V_CE, over the 1.5 V limit of the vce_max row.
A seeded search over these circuit families converged at 108 to 122 mV (scratch). The row's limit
is 0.1 V (design notes, item 28).
