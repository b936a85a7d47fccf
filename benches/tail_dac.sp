roamod tail DAC current over the MOD codes

.include ip/tail_dac.sp
.include ip/output_stage.sp
.include ip/bias.sp

* supply, reference and bias block
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vb pg vrail vcas vterm bias

* DAC under test, its current read between it and the switch pair
xdac vdd 0 tail vb mod4 mod3 mod2 mod1 mod0 tail_dac
vtail tailstage tail 0

* switch pair as the preamp holds it: the anode side on, the dummy side 0.4 V lower
xoutput 0 switcha switchd tailstage vcas anode dummy output_stage
rloada vrail switcha 50
rloadd vrail switchd 50
ipreamp switchd 0 8m

* anode and dummy held at the low-state VCSEL level
vanode anode 0 1.65
vdummy dummy 0 1.65

* code pins, CMOS levels through 1 kOhm, set from one swept code
.func bit(code, weight) {floor((code+0.5)/weight) - 2*floor((code+0.5)/(2*weight))}
vcode code 0 15
bmod4 mod4_level 0 v={vdd}*bit(v(code), 16)
rmod4 mod4_level mod4 1k
bmod3 mod3_level 0 v={vdd}*bit(v(code), 8)
rmod3 mod3_level mod3 1k
bmod2 mod2_level 0 v={vdd}*bit(v(code), 4)
rmod2 mod2_level mod2 1k
bmod1 mod1_level 0 v={vdd}*bit(v(code), 2)
rmod1 mod1_level mod1 1k
bmod0 mod0_level 0 v={vdd}*bit(v(code), 1)
rmod0 mod0_level mod0 1k

* start near the references' own levels and step the codes from one solution to the next
.options noopiter rshunt=1e12 gmin=1e-10
.nodeset v(vb)=0.87 v(iref)=1.69 v(xbias.refcollector)=0.57
.nodeset v(pg)=1.66 v(xbias.gatesink)=1.09 v(xbias.replica)=2.15

.control
set num_threads=1

* Sweep down from MOD 31. Starting at MOD 0, with 31 units and the dummy ring at zero current,
* the first operating point took minutes of gmin stepping at slow_hot.
echo "tail: sweeping MOD 31 down to 0"
dc vcode 31 0 -1

* read the nominal and end codes
let current = i(vtail)*1e3
let tail_mod31_ma = current[0]
let tail_mod15_ma = current[16]
let tail_mod0_ma = current[31]

* worst step error of the block alone, in LSB of its own end-point line
let step = (current[0] - current[31])/31
let dnl = abs((current[0,30] - current[1,31])/step - 1)
let tail_dnl_lsb = vecmax(dnl)

print tail_mod0_ma tail_mod15_ma tail_mod31_ma tail_dnl_lsb
echo "tail: done"
.endc

.end
