* roamod input buffer

.subckt input_buffer VDD VSS INP INN VTERM VB OUTP OUTN

* terminations, 50 ohm per side to VTERM
xtermp INP VTERM VSS rsil w=2u l=13.1u       ; 7 ohm/sq plus heads, wide enough for ESD-free pad current
xtermn INN VTERM VSS rsil w=2u l=13.1u
xdecouple VTERM VSS cap_cmim w=30u l=30u     ; 1.35 pF, common-mode ground of the terminations

* collector drop, keeps follower V_CE under 1.5 V at 3.465 V
xdrop VDD collector VSS rppd w=8u l=4.8u      ; 165 ohm at 6.4 mA, 1.06 V
xbypass collector VSS cap_cmim w=30u l=30u

* emitter followers, one V_BE of level shift
xfollowp collector INP OUTP VSS npn13G2 Nx=4 ; 3.2 mA, so the follower loses under 1 dB at 15 GHz into the preamp
xfollown collector INN OUTN VSS npn13G2 Nx=4

* follower tails on VB, at the tail unit's 100 uA per Nx
xsinkp1 OUTP VB sinkp1 VSS npn13G2 Nx=8
xsinkp1r sinkp1 VSS VSS rppd w=4u l=1.27u     ; 100 ohm, 0.08 V at 0.8 mA like the tail unit
xsinkp2 OUTP VB sinkp2 VSS npn13G2 Nx=8
xsinkp2r sinkp2 VSS VSS rppd w=4u l=1.27u
xsinkp3 OUTP VB sinkp3 VSS npn13G2 Nx=8
xsinkp3r sinkp3 VSS VSS rppd w=4u l=1.27u
xsinkp4 OUTP VB sinkp4 VSS npn13G2 Nx=8
xsinkp4r sinkp4 VSS VSS rppd w=4u l=1.27u
xsinkn1 OUTN VB sinkn1 VSS npn13G2 Nx=8
xsinkn1r sinkn1 VSS VSS rppd w=4u l=1.27u
xsinkn2 OUTN VB sinkn2 VSS npn13G2 Nx=8
xsinkn2r sinkn2 VSS VSS rppd w=4u l=1.27u
xsinkn3 OUTN VB sinkn3 VSS npn13G2 Nx=8
xsinkn3r sinkn3 VSS VSS rppd w=4u l=1.27u
xsinkn4 OUTN VB sinkn4 VSS npn13G2 Nx=8
xsinkn4r sinkn4 VSS VSS rppd w=4u l=1.27u

* estimated wire load
cwirep OUTP VSS 8f
cwiren OUTN VSS 8f
cwireinp INP VSS 10f
cwireinn INN VSS 10f

.ends input_buffer
