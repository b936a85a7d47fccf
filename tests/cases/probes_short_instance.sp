* probe generator case: an instance short of one node
.subckt leaf VSS A B
xq1 A B e1 VSS npn13G2 Nx=1
.ends leaf
.subckt top VDD VSS IN OUT
xleft VSS IN leaf
.ends top
