* roamod dummy load

.subckt dummy_load VSS DUMMY

* replica VCSEL, two junctions and a series resistor
xdiode1 DUMMY DUMMY middle VSS npn13G2 Nx=8   ; two V_BE sit within 45 mV of the VCSEL junction at 1.5 and 7.5 mA at 27 C
xdiode2 middle middle series VSS npn13G2 Nx=8
xseriessil series split VSS rsil w=2u l=7.7u  ; 31 ohm, its +3100 ppm/K offsets part of the junction drift at the high state
xseriesppd split VSS VSS rppd w=10u l=0.5u     ; 20 ohm at the minimum length, the rest of the VCSEL slope
xpad DUMMY VSS cap_cmim w=10u l=10u            ; 150 fF, the anode pad

* estimated wire load
cwiremiddle middle VSS 3f
cwireseries series VSS 3f
cwiresplit split VSS 2f

.ends dummy_load
