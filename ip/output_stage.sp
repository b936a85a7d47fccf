* roamod output stage

.subckt output_stage VSS BA BD TAIL VCAS ANODE DUMMY

* switch pair, BA low sends the tail to the dummy side
xswitcha mida BA emita VSS npn13G2 Nx=8       ; 0.95 mA per Nx at MOD 31, small r_cx and r_ci against the 0.4 V V_CE floor
xswitchd midd BD emitd VSS npn13G2 Nx=8

* R_e/2 parallel 2C_e per emitter, zero set for the eye
xdegrab emita TAIL VSS rppd w=20u l=2.3u      ; 33 ohm, 0.27 V at 8 mA, which leaves the tail units 0.25 V at wcs; rppd for a flat zero over temperature
xdegcab emita TAIL cap_cmim w=25.8u l=25.8u   ; 1.0 pF, R_e C_e 33 ps, 1.6 times the anode's R_L C_L: 2 points more eye at every corner for about 2 dB of peaking
xdegrdb emitd TAIL VSS rppd w=20u l=2.3u
xdegcdb emitd TAIL cap_cmim w=25.8u l=25.8u

* common-base cascodes
xcascodea ANODE VCAS mida VSS npn13G2 Nx=8
xcascoded DUMMY VCAS midd VSS npn13G2 Nx=8

.ends output_stage
