roamod 25 Gb/s PRBS7 eye

.param gbps=25
.param ui={1/(gbps*1e9)} tedge=15p tlead=100p
.param tstop={tlead+(32+127+4)*ui}
.csparam gbps={gbps}
.csparam tlead={tlead}

.include ip/vcsel_driver.sp
.include benches/fixture.sp

* data through the board
xboard sourcep sourcen inp inn board
.include benches/prbs7.inc

* Shunt every node with 1 Tohm. The extraction leaves each rppd body a floating net, which the
* shunt ties down. Cap the step at 4 ps and use device bypass. Above 2 ps the truncation error sets
* most steps, and against a 2 ps cap scratch runs moved the rows' figures by at most 0.12 points of
* vertical opening and 0.05 points of crossing. Keep the sparse solver. KLU, which ran about a
* third faster, failed every stepping method of the operating point of a slow_cold mismatch sample
* once both drawn blocks were extracted with their wire resistance.
.options method=gear reltol=1e-4 rshunt=1e12 bypass=1 gmin=1e-10
.tran 4p {tstop}

.include benches/npn_save.inc

.control
save time i(vlaser) i(vsupply) v(vdd)
run

let i_vcsel = i(vlaser)
let i_supply = -i(vsupply)
let v_supply = v(vdd)

* record for the eye measurement
set wr_singlescale
set wr_vecnames
wrdata eye.dat i_vcsel i_supply v_supply
echo "gbps $&gbps" > eye.par
echo "tlead $&tlead" >> eye.par
echo "bits 127" >> eye.par
echo "preamble 32" >> eye.par
.endc

* largest V_CE of every npn13G2 over the whole run
.include benches/npn_vce.inc

.end
