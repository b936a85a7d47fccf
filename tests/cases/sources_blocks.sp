* current source generator case: sources among diodes, followers and degenerated switches

.subckt cell VSS VDD IN OUT BIAS
xsink OUT BIAS sinkemitter VSS npn13G2 Nx=1
xsinkr sinkemitter VSS VSS rppd w=1u l=2u
xdiode BIAS BIAS diodeemitter VSS npn13G2 Nx=1 ; diode-connected
xdioder diodeemitter VSS VSS rppd w=1u l=2u
xfollow VDD IN OUT VSS npn13G2 Nx=1            ; follower
xswitch VDD IN switchemitter VSS npn13G2 Nx=1  ; degenerated into OUT, not ground
xswitchr switchemitter OUT VSS rppd w=1u l=2u
xsil OUT BIAS silemitter VSS npn13G2 Nx=1      ; rsil, not rppd
xsilr silemitter VSS VSS rsil w=1u l=2u
xbare OUT BIAS VSS VSS npn13G2 Nx=1            ; emitter on ground
.ends cell

.subckt top VDD VSS IN OUT
xleft VSS VDD IN mid bias cell
xright VSS VDD mid OUT bias cell
XTOP OUT
+ bias topemitter VSS NPN13G2 Nx=2
xtopr VSS topemitter VSS RPPD w=1u l=2u       ; ground written first
.ends top
