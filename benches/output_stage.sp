roamod output stage bandwidth, in its own surroundings

.include ip/output_stage.sp
.include ip/bias.sp
.include ip/tail_dac.sp
.include ip/anode_dac.sp
.include ip/dummy_load.sp

* nominal codes
.param modcode=15 biascode=8
.param mod4={floor(modcode/16)} mod3={floor(modcode/8)-2*floor(modcode/16)} mod2={floor(modcode/4)-2*floor(modcode/8)}
.param mod1={floor(modcode/2)-2*floor(modcode/4)} mod0={modcode-2*floor(modcode/2)}
.param bias3={floor(biascode/8)} bias2={floor(biascode/4)-2*floor(biascode/8)}
.param bias1={floor(biascode/2)-2*floor(biascode/4)} bias0={biascode-2*floor(biascode/2)}

* preamp drive, 10 mA of tail of which 7.14 mA is steered
* The steered part gives about 0.74 V peak-to-peak differential across the 54 and 50 ohm loads together.
.param standing=1.43m steered=7.14m edge=20p

* stage under test, A side on the anode
xdut 0 ba bd tail vcas anode dummy output_stage

* blocks around it
xbias vdd 0 iref vb pg vrail vcas vterm bias
xtail vdd 0 tail vb mod4 mod3 mod2 mod1 mod0 tail_dac
xanode vdd 0 anode pg bias3 bias2 bias1 bias0 anode_dac
xdummysource vdd 0 dummy pg bias3 bias2 bias1 bias0 anode_dac
xdummy 0 dummy dummy_load

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 100u

* code pins, CMOS levels through 1 kOhm
vmod4 mod4_level 0 {vdd*mod4}
rmod4 mod4_level mod4 1k
vmod3 mod3_level 0 {vdd*mod3}
rmod3 mod3_level mod3 1k
vmod2 mod2_level 0 {vdd*mod2}
rmod2 mod2_level mod2 1k
vmod1 mod1_level 0 {vdd*mod1}
rmod1 mod1_level mod1 1k
vmod0 mod0_level 0 {vdd*mod0}
rmod0 mod0_level mod0 1k
vbias3 bias3_level 0 {vdd*bias3}
rbias3 bias3_level bias3 1k
vbias2 bias2_level 0 {vdd*bias2}
rbias2 bias2_level bias2 1k
vbias1 bias1_level 0 {vdd*bias1}
rbias1 bias1_level bias1 1k
vbias0 bias0_level 0 {vdd*bias0}
rbias0 bias0_level bias0 1k

* VCSEL behind its pad, junction held at 27 C
cpad anode 0 150f
rlaser anode junction 62
cjunction junction 0 100f
dlaser junction laser_sense laser temp=27
vlaser laser_sense 0 0
.model laser d(n=2 is=1.29e-16 cjo=0)

* preamp loads on the rail, 54 ohm on the shunt side as in the preamp
rloada vrail ba 54      ; the preamp's load on the shunt side's base
rloadd vrail bd 50      ; the preamp's load on the dummy side's base

* steer the preamp current, balanced for the ac run, one high bit for the transient
* BA is high for the first 1.5 ns, so the anode side shunts and the VCSEL starts low.
ipreampa ba 0 dc {standing+steered/2} ac 0.5
+ pwl(0 {standing} 1.5n {standing} {1.5n+edge} {standing+steered} 3n {standing+steered} {3n+edge} {standing})
ipreampd bd 0 dc {standing+steered/2} ac -0.5
+ pwl(0 {standing+steered} 1.5n {standing+steered} {1.5n+edge} {standing} 3n {standing} {3n+edge} {standing+steered})

* Shunt every node with 1 Tohm, since the extraction leaves the rppd bodies floating.
.options rshunt=1e12

.control
set num_threads=1

* small-signal bandwidth, bases to the junction current
ac dec 40 10meg 100g
let gain = abs(i(vlaser))
meas ac gain_low find gain at=100meg
let edge_level = gain_low/sqrt(2)
meas ac bandwidth when gain=edge_level fall=last
let bandwidth_ghz = bandwidth/1e9
let peaking_db = 20*log10(vecmax(gain)/gain_low)
print bandwidth_ghz peaking_db

* one high bit with real edges, 20-80% rise of the junction current
tran 2p 4n
let current = i(vlaser)
meas tran low_level avg current from=1.2n to=1.5n
meas tran high_level avg current from=2.7n to=3.0n
let level20 = low_level + 0.2*(high_level - low_level)
let level80 = low_level + 0.8*(high_level - low_level)
meas tran rise20 when current=level20 rise=1 from=1.5n
meas tran rise80 when current=level80 rise=1 from=1.5n
let rise_ps = (rise80 - rise20)*1e12
let swing_ma = (high_level - low_level)*1e3
print rise_ps swing_ma
.endc

.end
