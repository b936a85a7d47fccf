* roamod DAC benches: driver, static data and code pins

.include ip/vcsel_driver.sp
.include benches/fixture.sp

* static data from the tester
xdata inp inn tester

* keep the default sparse solver, go straight to gmin stepping, and shunt nodes and junctions lightly
* With KLU, or without these options, cold operating points of the driver failed at some corners.
.options noopiter rshunt=1e12 gmin=1e-10

* start each sweep near the references' own levels
.nodeset v(xdut.vb)=0.87 v(iref)=1.69 v(xdut.xbias.refcollector)=0.57
.nodeset v(xdut.pg)=1.66 v(xdut.xbias.gatesink)=1.09 v(xdut.xbias.replica)=2.15

* code pins from two swept sources
* Each pin is fed vdd/1k when its bit is set, beside the fixture's 1 kOhm to a level source that the
* control section sets to 0 V. This is the Norton form of a CMOS level through 1 kOhm, so the pins are
* unchanged, and a DC sweep steps the codes with each point starting from the last solution. A point
* that fails from there is solved cold through gmin stepping.
.func bit(code, weight) {floor((code+0.5)/weight) - 2*floor((code+0.5)/(2*weight))}
vmodsweep modsweep 0 15
vbiassweep biassweep 0 15
bmod4 0 mod4 i={vdd*1e-3}*bit(v(modsweep), 16)
bmod3 0 mod3 i={vdd*1e-3}*bit(v(modsweep), 8)
bmod2 0 mod2 i={vdd*1e-3}*bit(v(modsweep), 4)
bmod1 0 mod1 i={vdd*1e-3}*bit(v(modsweep), 2)
bmod0 0 mod0 i={vdd*1e-3}*bit(v(modsweep), 1)
bbias3 0 bias3 i={vdd*1e-3}*bit(v(biassweep), 8)
bbias2 0 bias2 i={vdd*1e-3}*bit(v(biassweep), 4)
bbias1 0 bias1 i={vdd*1e-3}*bit(v(biassweep), 2)
bbias0 0 bias0 i={vdd*1e-3}*bit(v(biassweep), 1)
