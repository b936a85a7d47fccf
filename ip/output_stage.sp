* roamod output stage

.subckt output_stage VSS BA BD TAIL VCAS ANODE DUMMY

* switch pair, BA low sends the tail to the dummy side
xswitcha mida BA emita VSS npn13G2 Nx=8       ; 0.95 mA per Nx at MOD 31, small r_cx and r_ci against the 0.4 V V_CE floor
xswitchd midd BD emitd VSS npn13G2 Nx=8

* R_e/2 parallel 2C_e per emitter, zero set 15% above the anode pole
xdegrab emita TAIL VSS rppd w=20u l=2.6u      ; 37 ohm, 0.28 V at 7.6 mA; rppd for a flat zero over temperature
xdegcab emita TAIL cap_cmim w=20.8u l=20.8u   ; 0.65 pF, R_e C_e 24.2 ps, 15% over the 20.9 ps anode R_L C_L, so the zero stays at or below the pole at bcs
xdegrdb emitd TAIL VSS rppd w=20u l=2.6u
xdegcdb emitd TAIL cap_cmim w=20.8u l=20.8u

* common-base cascodes
xcascodea ANODE VCAS mida VSS npn13G2 Nx=8
xcascoded DUMMY VCAS midd VSS npn13G2 Nx=8

.ends output_stage
