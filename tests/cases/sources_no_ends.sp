* current source generator case: a subcircuit cut off before its end
.subckt top VDD VSS IN OUT
xsink OUT IN sinkemitter VSS npn13G2 Nx=1
xsinkr sinkemitter VSS VSS rppd w=1u l=2u
