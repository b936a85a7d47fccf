* roamod bias

.subckt bias VDD VSS IREF VB PG VRAIL VCAS VTERM

* copy IREF into a tail unit
xreference refcollector refbase refemitter VSS npn13G2 Nx=1   ; exact copy of a tail DAC unit
xreferencer refemitter VSS VSS rppd w=2u l=4.36u
* loop-gain probe, 0 V, used by the stability bench only
vprobetail VB refbase 0

* drop the reference collector under the follower base
xlevel IREF IREF refcollector VSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   ; one V_GS under the follower base, reference V_CE near the tail units

* drive VB from the reference collector
xfollower followercollector IREF VB VSS npn13G2 Nx=2   ; 20 mS at 0.5 mA, so VB recovers from a tail step within 0.5 ns
xfollowerdrop VDD followercollector VSS rppd w=2u l=22u   ; 2.9 kohm, follower V_CE 0.55 to 1.3 V over the corners
xfollowerbypass followercollector VSS cap_cmim w=26u l=26u

* bias the follower with five diode-connected units, 500 uA whatever the load on VB
xfollowersink1 VB VB followersink1 VSS npn13G2 Nx=1
xfollowersink1r followersink1 VSS VSS rppd w=2u l=4.36u
xfollowersink2 VB VB followersink2 VSS npn13G2 Nx=1
xfollowersink2r followersink2 VSS VSS rppd w=2u l=4.36u
xfollowersink3 VB VB followersink3 VSS npn13G2 Nx=1
xfollowersink3r followersink3 VSS VSS rppd w=2u l=4.36u
xfollowersink4 VB VB followersink4 VSS npn13G2 Nx=1
xfollowersink4r followersink4 VSS VSS rppd w=2u l=4.36u
xfollowersink5 VB VB followersink5 VSS npn13G2 Nx=1
xfollowersink5r followersink5 VSS VSS rppd w=2u l=4.36u

* clamp IREF one threshold above VDD
* The bench's ideal IREF would otherwise drive this node without limit while the loop is open, which stalls the operating point.
xclamp VDD VDD IREF VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; off in operation, so minimum size

* compensate the helper loop and decouple VB
xcompensate IREF VSS cap_cmim w=50u l=50u   ; 3.75 pF, crossover near 30 MHz with the npn follower
xdecouple VB VSS cap_cmim w=70u l=70u   ; 7.35 pF, 86 degrees of margin in the stability bench

* sink 700 uA for the PMOS reference
xgatesink1 gatesink VB gatesinkemitter1 VSS npn13G2 Nx=1
xgatesink1r gatesinkemitter1 VSS VSS rppd w=2u l=4.36u
xgatesink2 gatesink VB gatesinkemitter2 VSS npn13G2 Nx=1
xgatesink2r gatesinkemitter2 VSS VSS rppd w=2u l=4.36u
xgatesink3 gatesink VB gatesinkemitter3 VSS npn13G2 Nx=1
xgatesink3r gatesinkemitter3 VSS VSS rppd w=2u l=4.36u
xgatesink4 gatesink VB gatesinkemitter4 VSS npn13G2 Nx=1
xgatesink4r gatesinkemitter4 VSS VSS rppd w=2u l=4.36u
xgatesink5 gatesink VB gatesinkemitter5 VSS npn13G2 Nx=1
xgatesink5r gatesinkemitter5 VSS VSS rppd w=2u l=4.36u
xgatesink6 gatesink VB gatesinkemitter6 VSS npn13G2 Nx=1
xgatesink6r gatesinkemitter6 VSS VSS rppd w=2u l=4.36u
xgatesink7 gatesink VB gatesinkemitter7 VSS npn13G2 Nx=1
xgatesink7r gatesinkemitter7 VSS VSS rppd w=2u l=4.36u

* hold the PMOS reference drain at the high-state anode level
* The drain is VB plus one V_SG, so it does not follow VDD, and the reference sees the same V_SD as the DAC units.
xreplica PG VB replica replica sg13_hv_pmos w=40u l=0.4u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u   ; V_SG 1.25 V at 700 uA, source near 2.15 V

* mirror the sink into five anode units at 140 uA each
xgatereference1 replica refgate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgatereference2 replica refgate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgatereference3 replica refgate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgatereference4 replica refgate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgatereference5 replica refgate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* loop-gain probe, 0 V, used by the stability bench only
vprobegate PG refgate 0

* close the reference on PG through the cascode, and drop the sinks' collectors under it
* PG sits one unit V_SG under VDD, 1.4 to 2.0 V, so the drop keeps the sinks' V_CE between 0.7 and 1.3 V.
xgatedrop PG gatesink VSS rppd w=2u l=8.2u   ; 1.1 kohm, 0.77 V at 700 uA, sink V_CE under 1.3 V at 3.465 V
xgatedecouple PG VDD cap_cmim w=52u l=52u   ; 4 pF to VDD, holds V_SG of both DACs against their drains

* rail column current, ten tail units turned around by a low-Vov PMOS mirror
xcolumnsink columnsinkcollector VB columnsinkemitter VSS npn13G2 Nx=10  ; 1 mA, so the rail follower's base current is a small share
xcolumnsinkr columnsinkemitter VSS VSS rppd w=4u l=0.66u            ; 60 ohm, 0.06 V like the tail unit
xcolumnsinkdrop columnmirror columnsinkcollector VSS rppd w=4u l=22u   ; 1.45 kohm, sink V_CE under 1.5 V at fast_cold with mismatch
xcolumnmirror columnmirror columnmirror VDD VDD sg13_hv_pmos w=1000u l=1u ng=50 ad=95p as=99p pd=1019u ps=1059u   ; long, so the column current moves little with VDD, Vov near 0.2 V
xcolumnsource railref columnmirror VDD VDD sg13_hv_pmos w=1000u l=1u ng=50 ad=95p as=99p pd=1019u ps=1059u

* column: rail follower, conducting switch, degeneration and tail, each as a replica
xfollowerreplica railref railref columnmiddle VSS npn13G2 Nx=1   ; V_BE of the rail follower

* switch V_BE plus the tail level, a V_BE multiplier lifted by a PTAT current
* The level is eps V_BE plus R2 times the Widlar current, whose rise with temperature cancels the
* V_BE's fall, and both terms are resistor ratios, so the level holds over the resistor corners too.
xmultiplier columnmiddle multiplierbase columnbottom VSS npn13G2 Nx=1   ; V_BE of the conducting switch, 0.7 mA
xmultiplierupper columnmiddle multiplierbase VSS rppd w=1u l=7.09u   ; R2, 1.9 kohm
xmultiplierlower multiplierbase columnbottom VSS rppd w=1u l=16.1u   ; R1, 4.25 kohm, eps 0.45
xwidlar multiplierbase widlarbase widlaremitter VSS npn13G2 Nx=8   ; eight times the reference diode's area
xwidlarr widlaremitter VSS VSS rppd w=2u l=4.18u                 ; 580 ohm, near 100 uA at 27 C
xwidlarreference widlarbase widlarbase VSS VSS npn13G2 Nx=1
xwidlarsource railref widlarbase VSS rppd w=1u l=65.5u            ; 17 kohm, near 100 uA, so the Widlar's two currents both scale with rppd

* degeneration and tail unit drops, rppd so they track the devices they copy
xdegenreplica columnbottom tailreplica VSS rppd w=2u l=1.54u    ; R_e/2 drop at MOD 31
xtailreplica tailreplica VSS VSS rppd w=4u l=0.78u               ; a tail unit's 60 mV emitter drop at 0.9 mA

* VTERM, 0.2 V under the column top, between the preamp tail's floor and its pair's V_CE
xtermshift railref VTERM VSS rppd w=2u l=15.2u                    ; 2.0 kohm at one tail unit, 0.2 V
xtermdrop VTERM termsink VSS rppd w=1u l=38.2u                    ; 10 kohm, holds the sink's V_CE near 1.2 V
xtermsink termsink VB termsinkemitter VSS npn13G2 Nx=1            ; tail unit, 100 uA
xtermsinkr termsinkemitter VSS VSS rppd w=2u l=4.36u

* VRAIL follower, carries the preamp's 10 mA
xraildrop VDD railcollector VSS rppd w=20u l=5.4u                 ; 74 ohm, V_CE 0.8 to 1.35 V over the corners
xrailbypass railcollector VSS cap_cmim w=30u l=30u
xrailfollower railcollector railref VRAIL VSS npn13G2 Nx=10   ; about 1 mA per Nx like the column's follower replica, so VRAIL tracks the column
xraildecouple VRAIL VSS cap_cmim w=30u l=30u

* VCAS, a second multiplier from a switch-emitter replica, so the switch V_CE is the same level
xemitterreplica emitterreplicacollector VRAIL emitterreplica VSS npn13G2 Nx=1   ; one V_BE under VRAIL, the switch emitter level
xemitterreplicadrop VDD emitterreplicacollector VSS rppd w=1u l=17.8u   ; 4.7 kohm, 1.5 V at 0.32 mA, V_CE 0.5 to 1.3 V over the corners
xemitterreplicasink1 emitterreplica VB emitterreplicasinkemitter1 VSS npn13G2 Nx=1
xemitterreplicasink1r emitterreplicasinkemitter1 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink2 emitterreplica VB emitterreplicasinkemitter2 VSS npn13G2 Nx=1
xemitterreplicasink2r emitterreplicasinkemitter2 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink3 emitterreplica VB emitterreplicasinkemitter3 VSS npn13G2 Nx=1
xemitterreplicasink3r emitterreplicasinkemitter3 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink4 emitterreplica VB emitterreplicasinkemitter4 VSS npn13G2 Nx=1
xemitterreplicasink4r emitterreplicasinkemitter4 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink5 emitterreplica VB emitterreplicasinkemitter5 VSS npn13G2 Nx=1
xemitterreplicasink5r emitterreplicasinkemitter5 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink6 emitterreplica VB emitterreplicasinkemitter6 VSS npn13G2 Nx=1
xemitterreplicasink6r emitterreplicasinkemitter6 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink7 emitterreplica VB emitterreplicasinkemitter7 VSS npn13G2 Nx=1
xemitterreplicasink7r emitterreplicasinkemitter7 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink8 emitterreplica VB emitterreplicasinkemitter8 VSS npn13G2 Nx=1
xemitterreplicasink8r emitterreplicasinkemitter8 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink9 emitterreplica VB emitterreplicasinkemitter9 VSS npn13G2 Nx=1
xemitterreplicasink9r emitterreplicasinkemitter9 VSS VSS rppd w=2u l=4.36u
xemitterreplicasink10 emitterreplica VB emitterreplicasinkemitter10 VSS npn13G2 Nx=1
xemitterreplicasink10r emitterreplicasinkemitter10 VSS VSS rppd w=2u l=4.36u
xshiftsource VCAS PG VDD VDD sg13_hv_pmos w=20u l=0.4u ng=10 ad=3.8p as=4.48p pd=23.8u ps=28.16u   ; 700 uA, five anode units, so the cascode base current is a small share
xshift VCAS shiftbase emitterreplica VSS npn13G2 Nx=1             ; 0.4 mA like the emitter replica, so their V_BE cancel
xshiftupper VCAS shiftbase VSS rppd w=1u l=6.83u
xshiftlower shiftbase emitterreplica VSS rppd w=1u l=27.1u
xshiftwidlar shiftwidlarcollector widlarbase shiftwidlaremitter VSS npn13G2 Nx=8
xshiftwidlardrop shiftbase shiftwidlarcollector VSS rppd w=1u l=15.2u   ; 4 kohm, 0.4 V at 100 uA
xshiftwidlarr shiftwidlaremitter VSS VSS rppd w=2u l=4.18u
xcascodedecouple VCAS VSS cap_cmim w=30u l=30u

* estimated wire load
cwireref IREF VSS 10f
cwiregatesink gatesink VSS 10f
cwirereplica replica VSS 10f
cwirerefgate refgate VSS 10f

.ends bias
