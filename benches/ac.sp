roamod small-signal bandwidth

.include ip/vcsel_driver.sp
.include benches/fixture.sp

* differential drive through the board, balanced operating point
xboard sourcep sourcen inp inn board
vdatap sourcep 0 dc 0 ac 0.5
vdatan sourcen 0 dc 0 ac -0.5

.ac dec 40 10meg 100g

.control
run
let gain = abs(i(vlaser))
meas ac gain_low find gain at=100meg
let edge = gain_low/sqrt(2)
meas ac bandwidth when gain=edge fall=last
let bandwidth_ghz = bandwidth/1e9
let peaking_db = 20*log10(vecmax(gain)/gain_low)
print bandwidth_ghz peaking_db

* curve for the plot
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain
.endc

.end
