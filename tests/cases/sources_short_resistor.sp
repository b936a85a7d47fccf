* current source generator case: an emitter resistor short of its bulk node
.subckt top VDD VSS IN OUT
xsink OUT IN sinkemitter VSS npn13G2 Nx=1
xsinkr sinkemitter VSS rppd w=1u l=2u
.ends top
