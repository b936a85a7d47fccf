roamod test eye deck

.param gbps=25
.include ip/vcsel_driver.sp
.include benches/fixture.sp
xboard sourcep sourcen inp inn board
.include benches/prbs7.inc
.tran 2p 1n
.end
