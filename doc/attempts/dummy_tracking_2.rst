Dummy tracking, attempt 2: rsil with rppd
=========================================

The dummy load is two Nx 8 npn13G2 junctions in series with 31 ohm of rsil (2 um by 7.7 um) and
20 ohm of rppd (10 um by 0.5 um), so that the resistors' opposite corner moves offset part of the
junctions' drift. This circuit is the one in ip/dummy_load.sp.

Worst difference over both states and both code sets, dc bench, extracted core:

========= ======= ========= ========= ========= ========
Run       typ     fast_hot  fast_cold slow_cold slow_hot
========= ======= ========= ========= ========= ========
R8        44 mV   108 mV    69 mV     111 mV    49 mV
========= ======= ========= ========= ========= ========

It halves the first driver's miss at fast_hot (165 mV) at the same eye (67.98% against 68.01%
at typ), and still misses the 0.1 V limit at slow_cold and fast_hot (design notes, item 28).
