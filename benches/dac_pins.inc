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

* code pins and data from one swept place
* Each pin is fed a fraction of vdd/1k beside the fixture's 1 kOhm to a level source held at 0 V, the
* Norton form of a level through 1 kOhm, and each data pin the tester's current times a factor. The
* deck defines modpin(place, weight), biaspin(place, weight) and data(place) over whole places, so a
* DC sweep of vstep in unit steps walks the deck's settings, each point starting from the last solution.
vstep step 0 0
bmod4 0 mod4 i={vdd*1e-3}*modpin(floor(v(step) + 0.5), 16)
bmod3 0 mod3 i={vdd*1e-3}*modpin(floor(v(step) + 0.5), 8)
bmod2 0 mod2 i={vdd*1e-3}*modpin(floor(v(step) + 0.5), 4)
bmod1 0 mod1 i={vdd*1e-3}*modpin(floor(v(step) + 0.5), 2)
bmod0 0 mod0 i={vdd*1e-3}*modpin(floor(v(step) + 0.5), 1)
bbias3 0 bias3 i={vdd*1e-3}*biaspin(floor(v(step) + 0.5), 8)
bbias2 0 bias2 i={vdd*1e-3}*biaspin(floor(v(step) + 0.5), 4)
bbias1 0 bias1 i={vdd*1e-3}*biaspin(floor(v(step) + 0.5), 2)
bbias0 0 bias0 i={vdd*1e-3}*biaspin(floor(v(step) + 0.5), 1)

* forced data, the tester's currents carried as volts
vforcedp forcedp 0 0
vforcedn forcedn 0 0
bdatap 0 inp i=v(forcedp)*data(floor(v(step) + 0.5))
bdatan 0 inn i=v(forcedn)*data(floor(v(step) + 0.5))

* bit of a code, and bit of the n-th code of a reflected Gray count
.func bit(code, weight) {floor((code + 0.5)/weight) - 2*floor((code + 0.5)/(2*weight))}
.func gray(n, weight) {abs(bit(n, weight) - bit(n, 2*weight))}

.control
* hand the code pins and the data to the swept sources
foreach pin vmod4 vmod3 vmod2 vmod1 vmod0 vbias3 vbias2 vbias1 vbias0
  alter $pin dc = 0
end
alter vforcedp dc = @i.xdata.iforcep[dc]
alter vforcedn dc = @i.xdata.iforcen[dc]
alter i.xdata.iforcep dc = 0
alter i.xdata.iforcen dc = 0
.endc
