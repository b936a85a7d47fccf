* current source generator case: the same pair with one emitter net renamed, as an extraction that lost its label
.subckt pair VSS A B
xdiode base base VSS VSS npn13G2 Nx=1
xone A base oneemitter VSS npn13G2 Nx=1
xoner oneemitter VSS VSS rppd w=1u l=1u
xtwo B base n7 VSS npn13G2 Nx=1
xtwor n7 VSS VSS rppd w=1u l=1u
.ends pair
