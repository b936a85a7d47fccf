* roamod anode replica

.subckt anode_replica VDD VSS PG VB TAIL

* six anode units held at the high-state anode level
xhigh1 high PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; anode unit, so its output conductance is the array's
xhigh2 high PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhigh3 high PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhigh4 high PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhigh5 high PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhigh6 high PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhighcascode cascodegate VB high high sg13_hv_pmos w=48u l=0.4u ng=4 ad=9.12p as=12.72p pd=49.82u ps=74.54u   ; the bias replica's density, so high sits one V_SG over VB like the reference

* six anode units held at the low-state anode level
xlow1 low PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlow2 low PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlow3 low PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlow4 low PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlow5 low PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlow6 low PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlowcascode difference lowgate low low sg13_hv_pmos w=48u l=0.4u ng=4 ad=9.12p as=12.72p pd=49.82u ps=74.54u

* gate of the low cascode, 0.43 V under VB like the VCSEL's two levels
* Feed it from its own anode unit, not from a divider on VB. A divider on VB made nearly every
* DC continuation step of the driver fail and fall back to gmin stepping.
xlowgatesource lowgate PG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; anode unit, 140 uA
xlowgateload lowgate VSS VSS rppd w=1u l=11.7u     ; 3.1 kohm, 0.44 V at 140 uA
xlowgatedecouple lowgate VSS cap_cmim w=10u l=10u

* subtract the high group's current from the low group's
* Both mirror drains sit under matched cascodes at one V_DS. The output drain would otherwise follow the
* sense diode 0.2 to 0.4 V below the input and sink up to 22 uA less, which the adders multiply by nine.
xcascodebias cascodegate mirror VSS rppd w=2u l=3.9u   ; 540 ohm, holds both mirror drains near 0.35 V at 840 uA
xcascodein mirror cascodegate inputdrain VSS sg13_hv_nmos w=480u l=1u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u   ; the mirror's size, so both cascodes drop the same V_GS
xmirrorin inputdrain mirror VSS VSS sg13_hv_nmos w=480u l=1u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u   ; long for matching, V_DSsat near 0.2 V so the stack fits under the sense diode at fast_hot
xcascodeout difference cascodegate outputdrain VSS sg13_hv_nmos w=480u l=1u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u
xmirrorout outputdrain mirror VSS VSS sg13_hv_nmos w=480u l=1u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u

* add nine times the difference to the tail, 54 units over 6
xsense difference difference senseemitter VSS npn13G2 Nx=1   ; about 20 uA, the 3 uA per unit that the anode array loses between its two levels
xsenser senseemitter VSS VSS rppd w=1u l=6.74u                ; 1.8 kohm, at most 0.07 V at 35 uA, so the adders keep the tail units' V_CE
xadd1 TAIL difference addemitter1 VSS npn13G2 Nx=1
xadd1r addemitter1 VSS VSS rppd w=1u l=6.74u
xadd2 TAIL difference addemitter2 VSS npn13G2 Nx=1
xadd2r addemitter2 VSS VSS rppd w=1u l=6.74u
xadd3 TAIL difference addemitter3 VSS npn13G2 Nx=1
xadd3r addemitter3 VSS VSS rppd w=1u l=6.74u
xadd4 TAIL difference addemitter4 VSS npn13G2 Nx=1
xadd4r addemitter4 VSS VSS rppd w=1u l=6.74u
xadd5 TAIL difference addemitter5 VSS npn13G2 Nx=1
xadd5r addemitter5 VSS VSS rppd w=1u l=6.74u
xadd6 TAIL difference addemitter6 VSS npn13G2 Nx=1
xadd6r addemitter6 VSS VSS rppd w=1u l=6.74u
xadd7 TAIL difference addemitter7 VSS npn13G2 Nx=1
xadd7r addemitter7 VSS VSS rppd w=1u l=6.74u
xadd8 TAIL difference addemitter8 VSS npn13G2 Nx=1
xadd8r addemitter8 VSS VSS rppd w=1u l=6.74u
xadd9 TAIL difference addemitter9 VSS npn13G2 Nx=1
xadd9r addemitter9 VSS VSS rppd w=1u l=6.74u

* estimated wire load
cwirehigh high VSS 10f
cwirecascodegate cascodegate VSS 10f
cwirelow low VSS 10f
cwiredifference difference VSS 15f

.ends anode_replica
