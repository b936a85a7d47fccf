* roamod preamplifier

.subckt preamp VSS INP INN VRAIL VB OUTP OUTN

* loads to the rail at the switch-base high level
xloadp VRAIL OUTP VSS rppd w=10u l=1.65u      ; 50 ohm, 0.5 V swing at 10 mA, so 0.45 V steered at 85 C
xloadn VRAIL OUTN VSS rppd w=10u l=1.8u       ; 54 ohm on the shunt side's base, crossing centred over the corners

* The shunt switch sees the wider swing, so it turns off earlier and on later. That lifts the
* eye crossing against the anode's slower rise, by 0.25 points per ohm of skew at fast_cold and
* 0.34 at slow_hot.

* pair, OUTP follows INP
* Each npn13G2 draws its own 10% area mismatch whatever its Nx, so ten devices a side average
* the pair's offset down by the square root of ten. Every millivolt of offset moves the crossing
* by about 0.2 points. No emitter resistors: they widened the pair's linear range, which made the
* crossing follow the offset more.
xpairp1 OUTN INP common VSS npn13G2 Nx=1
xpairp2 OUTN INP common VSS npn13G2 Nx=1
xpairp3 OUTN INP common VSS npn13G2 Nx=1
xpairp4 OUTN INP common VSS npn13G2 Nx=1
xpairp5 OUTN INP common VSS npn13G2 Nx=1
xpairp6 OUTN INP common VSS npn13G2 Nx=1
xpairp7 OUTN INP common VSS npn13G2 Nx=1
xpairp8 OUTN INP common VSS npn13G2 Nx=1
xpairp9 OUTN INP common VSS npn13G2 Nx=1
xpairp10 OUTN INP common VSS npn13G2 Nx=1
xpairn1 OUTP INN common VSS npn13G2 Nx=1
xpairn2 OUTP INN common VSS npn13G2 Nx=1
xpairn3 OUTP INN common VSS npn13G2 Nx=1
xpairn4 OUTP INN common VSS npn13G2 Nx=1
xpairn5 OUTP INN common VSS npn13G2 Nx=1
xpairn6 OUTP INN common VSS npn13G2 Nx=1
xpairn7 OUTP INN common VSS npn13G2 Nx=1
xpairn8 OUTP INN common VSS npn13G2 Nx=1
xpairn9 OUTP INN common VSS npn13G2 Nx=1
xpairn10 OUTP INN common VSS npn13G2 Nx=1

* tail, ten Nx=10 devices at the tail unit's density and emitter drop
xtail1 common VB tail1 VSS npn13G2 Nx=10
xtail1r tail1 VSS VSS rppd w=4u l=0.66u        ; 60 ohm, 0.06 V at 1 mA like the tail unit
xtail2 common VB tail2 VSS npn13G2 Nx=10
xtail2r tail2 VSS VSS rppd w=4u l=0.66u
xtail3 common VB tail3 VSS npn13G2 Nx=10
xtail3r tail3 VSS VSS rppd w=4u l=0.66u
xtail4 common VB tail4 VSS npn13G2 Nx=10
xtail4r tail4 VSS VSS rppd w=4u l=0.66u
xtail5 common VB tail5 VSS npn13G2 Nx=10
xtail5r tail5 VSS VSS rppd w=4u l=0.66u
xtail6 common VB tail6 VSS npn13G2 Nx=10
xtail6r tail6 VSS VSS rppd w=4u l=0.66u
xtail7 common VB tail7 VSS npn13G2 Nx=10
xtail7r tail7 VSS VSS rppd w=4u l=0.66u
xtail8 common VB tail8 VSS npn13G2 Nx=10
xtail8r tail8 VSS VSS rppd w=4u l=0.66u
xtail9 common VB tail9 VSS npn13G2 Nx=10
xtail9r tail9 VSS VSS rppd w=4u l=0.66u
xtail10 common VB tail10 VSS npn13G2 Nx=10
xtail10r tail10 VSS VSS rppd w=4u l=0.66u

* estimated wire load
cwirep OUTP VSS 10f
cwiren OUTN VSS 10f
cwirecommon common VSS 20f

.ends preamp
