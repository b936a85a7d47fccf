* roamod bias

.subckt bias VDD VSS IREF VB PG VRAIL VCAS VTERM

* copy IREF into a tail unit
xreference refcollector refbase refemitter VSS npn13G2 Nx=1   ; exact copy of a tail DAC unit
xreferencer refemitter VSS VSS rppd w=2u l=5.9u
* loop-gain probe, 0 V, used by the stability bench only
vprobetail VB refbase 0

* drop the reference collector under the follower base
xlevel IREF IREF refcollector VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; one V_GS under the follower base, reference V_CE near 0.5 V

* drive VB from the reference collector
xfollower followercollector IREF VB VSS npn13G2 Nx=2   ; 20 mS at 0.5 mA, so VB recovers from a tail step within 0.5 ns
xfollowerdrop VDD followercollector VSS rppd w=2u l=22u   ; 2.9 kohm, follower V_CE 0.55 to 1.3 V over the corners
xfollowerbypass followercollector VSS cap_cmim w=26u l=26u

* bias the follower with five diode-connected units, 500 uA whatever the load on VB
xfollowersink1 VB VB followersink1 VSS npn13G2 Nx=1
xfollowersink1r followersink1 VSS VSS rppd w=2u l=5.9u
xfollowersink2 VB VB followersink2 VSS npn13G2 Nx=1
xfollowersink2r followersink2 VSS VSS rppd w=2u l=5.9u
xfollowersink3 VB VB followersink3 VSS npn13G2 Nx=1
xfollowersink3r followersink3 VSS VSS rppd w=2u l=5.9u
xfollowersink4 VB VB followersink4 VSS npn13G2 Nx=1
xfollowersink4r followersink4 VSS VSS rppd w=2u l=5.9u
xfollowersink5 VB VB followersink5 VSS npn13G2 Nx=1
xfollowersink5r followersink5 VSS VSS rppd w=2u l=5.9u

* clamp IREF one threshold above VDD
* The bench's ideal IREF would otherwise drive this node without limit while the loop is open, which stalls the operating point.
xclamp VDD VDD IREF VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; off in operation, so minimum size

* compensate the helper loop and decouple VB
xcompensate IREF VSS cap_cmim w=50u l=50u   ; 3.75 pF, crossover near 30 MHz with the npn follower
xdecouple VB VSS cap_cmim w=70u l=70u   ; 7.35 pF, 86 degrees of margin in the stability bench

* sink 700 uA for the PMOS reference
xgatesink1 gatesink VB gatesinkemitter1 VSS npn13G2 Nx=1
xgatesink1r gatesinkemitter1 VSS VSS rppd w=2u l=5.9u
xgatesink2 gatesink VB gatesinkemitter2 VSS npn13G2 Nx=1
xgatesink2r gatesinkemitter2 VSS VSS rppd w=2u l=5.9u
xgatesink3 gatesink VB gatesinkemitter3 VSS npn13G2 Nx=1
xgatesink3r gatesinkemitter3 VSS VSS rppd w=2u l=5.9u
xgatesink4 gatesink VB gatesinkemitter4 VSS npn13G2 Nx=1
xgatesink4r gatesinkemitter4 VSS VSS rppd w=2u l=5.9u
xgatesink5 gatesink VB gatesinkemitter5 VSS npn13G2 Nx=1
xgatesink5r gatesinkemitter5 VSS VSS rppd w=2u l=5.9u
xgatesink6 gatesink VB gatesinkemitter6 VSS npn13G2 Nx=1
xgatesink6r gatesinkemitter6 VSS VSS rppd w=2u l=5.9u
xgatesink7 gatesink VB gatesinkemitter7 VSS npn13G2 Nx=1
xgatesink7r gatesinkemitter7 VSS VSS rppd w=2u l=5.9u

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

* rail column current, ten tail units turned around by a low-Vov PMOS mirror, saturated at 0.55 V of V_SD
xcolumnsink columnsinkcollector VB columnsinkemitter VSS npn13G2 Nx=10  ; 1 mA, so the rail follower's base current is a small share
xcolumnsinkr columnsinkemitter VSS VSS rppd w=4u l=0.96u            ; 80 ohm, 0.08 V like the tail unit
xcolumnsinkdrop columnmirror columnsinkcollector VSS rppd w=4u l=19.7u   ; 1.3 kohm, sink V_CE 0.6 to 1.35 V over the corners
xcolumnmirror columnmirror columnmirror VDD VDD sg13_hv_pmos w=200u l=0.4u ng=20 ad=19.5p as=23p pd=215u ps=235u   ; Vov near 0.25 V
xcolumnsource railref columnmirror VDD VDD sg13_hv_pmos w=200u l=0.4u ng=20 ad=19.5p as=23p pd=215u ps=235u

* column: rail follower, conducting switch, degeneration and tail, each as a replica
xfollowerreplica railref railref switchreplica VSS npn13G2 Nx=1   ; V_BE of the rail follower
xswitchreplica switchreplica switchreplica degenreplica VSS npn13G2 Nx=1   ; V_BE of the conducting switch
xdegenreplica degenreplica tailreplica VSS rppd w=2u l=2.15u      ; R_e/2 drop, rppd so it tracks
xtailreplica tailreplica VSS VSS rppd w=2u l=3.23u                ; puts the tail node near 0.35 V at MOD 31, typ

* VTERM, 0.25 V under the column top, so the preamp keeps 0.45 V of V_CE on its wider side
xtermshift railref VTERM VSS rppd w=2u l=19u                      ; 2.5 kohm at one tail unit, 0.25 V
xtermdrop VTERM termsink VSS rppd w=1u l=30u                      ; 8 kohm, holds the sink's V_CE near 1.4 V
xtermsink termsink VB termsinkemitter VSS npn13G2 Nx=1            ; tail unit, 100 uA
xtermsinkr termsinkemitter VSS VSS rppd w=2u l=5.9u

* VRAIL follower, carries the preamp's 10 mA
xraildrop VDD railcollector VSS rppd w=20u l=5.4u                 ; 74 ohm, V_CE 0.8 to 1.35 V over the corners
xrailbypass railcollector VSS cap_cmim w=30u l=30u
xrailfollower railcollector railref VRAIL VSS npn13G2 Nx=8
xraildecouple VRAIL VSS cap_cmim w=30u l=30u

* VCAS, four anode units into a resistor on VRAIL
xcascode1 VCAS PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcascode2 VCAS PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcascode3 VCAS PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcascode4 VCAS PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcascodeshift VCAS VRAIL VSS rppd w=2u l=5.46u                    ; 0.41 V over VRAIL, switch V_CE 0.43 V
xcascodedecouple VCAS VSS cap_cmim w=30u l=30u

* estimated wire load
cwireref IREF VSS 10f
cwiregatesink gatesink VSS 10f
cwirereplica replica VSS 10f
cwirerefgate refgate VSS 10f

.ends bias
