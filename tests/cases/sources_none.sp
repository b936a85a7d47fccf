* current source generator case: a follower and a diode only
.subckt top VDD VSS IN OUT
xfollow VDD IN OUT VSS npn13G2 Nx=1
xdiode OUT OUT diodeemitter VSS npn13G2 Nx=1
xdioder diodeemitter VSS VSS rppd w=1u l=2u
.ends top
