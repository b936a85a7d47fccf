* current source generator case: two sources and a diode for an ngspice run
.subckt pair VSS A B
xdiode base base VSS VSS npn13G2 Nx=1
xone A base oneemitter VSS npn13G2 Nx=1
xoner oneemitter VSS VSS rppd w=1u l=1u
xtwo B base twoemitter VSS npn13G2 Nx=1
xtwor twoemitter VSS VSS rppd w=1u l=1u
.ends pair
