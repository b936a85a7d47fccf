* roamod dummy load

.subckt dummy_load VSS DUMMY

* replica VCSEL, two junctions and a series resistor
xdiode1 DUMMY DUMMY middle VSS npn13G2 Nx=4   ; two V_BE at Nx 4 keep the dummy over the low-state anode at 85 C, so the dummy cascode keeps 0.45 V
xdiode2 middle middle series VSS npn13G2 Nx=4
xseriessil series split VSS rsil w=2u l=7.7u  ; 31 ohm, its +3100 ppm/K offsets part of the junction drift at the high state
xseriesppd split VSS VSS rppd w=10u l=0.5u     ; 20 ohm at the minimum length, the rest of the VCSEL slope
xpad DUMMY VSS cap_cmim w=10u l=10u            ; 150 fF, the anode pad

* estimated wire load
cwiremiddle middle VSS 3f
cwireseries series VSS 3f
cwiresplit split VSS 2f

.ends dummy_load
