* roamod output stage

.subckt output_stage VSS BA BD TAIL VCAS ANODE DUMMY

* switch pair, BA low sends the tail to the dummy side
xswitcha mida BA emita VSS npn13G2 Nx=8       ; 0.95 mA per Nx at MOD 31, small r_cx and r_ci against the 0.4 V V_CE floor
xswitchd midd BD emitd VSS npn13G2 Nx=8

* R_e/2 parallel 2C_e per emitter, zero set for the eye
xdegrab emita TAIL VSS rppd w=20u l=1.76u      ; 26 ohm, 28 ohm with the stage's emitter and tail wiring, 0.23 V at 8 mA; rppd for a flat zero over temperature
xdegcab emita TAIL cap_cmim w=34u l=34u       ; 1.74 pF, R_e C_e near 49 ps, for the bandwidth at slow_hot past the wiring's undecoupled 2 ohm
xdegrdb emitd TAIL VSS rppd w=20u l=1.76u
xdegcdb emitd TAIL cap_cmim w=34u l=34u

* common-base cascodes
xcascodea ANODE VCAS mida VSS npn13G2 Nx=8
xcascoded DUMMY VCAS midd VSS npn13G2 Nx=8

.ends output_stage
