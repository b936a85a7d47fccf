* Stand-in corner header that sets no temperature
.option seed=1
.param vdd=3.135
