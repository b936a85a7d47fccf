* probe generator case: two levels, a continuation line and mixed case

.subckt leaf VSS A B
xq1 A B e1 VSS NPN13G2 Nx=1
rq1 e1 VSS 100
xq2 B
+ A VSS VSS npn13G2 Nx=2 ; emitter on ground
.ends leaf

.subckt top VDD VSS IN OUT
xleft VSS IN mid leaf
xright VSS mid OUT leaf
xload OUT IN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
.ends top
