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
* Each side is eight separate devices, because the kit draws its area mismatch per device whatever
* its Nx, and the followers' offset moves the eye crossing by about 0.2 points per millivolt.
xfollowp1 collector INP OUTP VSS npn13G2 Nx=1  ; 0.4 mA each, 3.2 mA a side, so the follower loses under 1 dB at 15 GHz into the preamp
xfollowp2 collector INP OUTP VSS npn13G2 Nx=1
xfollowp3 collector INP OUTP VSS npn13G2 Nx=1
xfollowp4 collector INP OUTP VSS npn13G2 Nx=1
xfollowp5 collector INP OUTP VSS npn13G2 Nx=1
xfollowp6 collector INP OUTP VSS npn13G2 Nx=1
xfollowp7 collector INP OUTP VSS npn13G2 Nx=1
xfollowp8 collector INP OUTP VSS npn13G2 Nx=1
xfollown1 collector INN OUTN VSS npn13G2 Nx=1
xfollown2 collector INN OUTN VSS npn13G2 Nx=1
xfollown3 collector INN OUTN VSS npn13G2 Nx=1
xfollown4 collector INN OUTN VSS npn13G2 Nx=1
xfollown5 collector INN OUTN VSS npn13G2 Nx=1
xfollown6 collector INN OUTN VSS npn13G2 Nx=1
xfollown7 collector INN OUTN VSS npn13G2 Nx=1
xfollown8 collector INN OUTN VSS npn13G2 Nx=1

* follower tails on VB, at the tail unit's 100 uA per Nx
* A drop over each side's sinks keeps their V_CE under 1.5 V at fast_cold with mismatch.
xsinkdropp OUTP sinktopp VSS rppd w=10u l=1.65u   ; 50 ohm, 0.16 V at 3.2 mA
xsinkdropn OUTN sinktopn VSS rppd w=10u l=1.65u
xsinkp1 sinktopp VB sinkp1 VSS npn13G2 Nx=8
xsinkp1r sinkp1 VSS VSS rppd w=4u l=0.89u     ; 75 ohm, 0.06 V at 0.8 mA like the tail unit
xsinkp2 sinktopp VB sinkp2 VSS npn13G2 Nx=8
xsinkp2r sinkp2 VSS VSS rppd w=4u l=0.89u
xsinkp3 sinktopp VB sinkp3 VSS npn13G2 Nx=8
xsinkp3r sinkp3 VSS VSS rppd w=4u l=0.89u
xsinkp4 sinktopp VB sinkp4 VSS npn13G2 Nx=8
xsinkp4r sinkp4 VSS VSS rppd w=4u l=0.89u
xsinkn1 sinktopn VB sinkn1 VSS npn13G2 Nx=8
xsinkn1r sinkn1 VSS VSS rppd w=4u l=0.89u
xsinkn2 sinktopn VB sinkn2 VSS npn13G2 Nx=8
xsinkn2r sinkn2 VSS VSS rppd w=4u l=0.89u
xsinkn3 sinktopn VB sinkn3 VSS npn13G2 Nx=8
xsinkn3r sinkn3 VSS VSS rppd w=4u l=0.89u
xsinkn4 sinktopn VB sinkn4 VSS npn13G2 Nx=8
xsinkn4r sinkn4 VSS VSS rppd w=4u l=0.89u

* estimated wire load
cwirep OUTP VSS 8f
cwiren OUTN VSS 8f
cwireinp INP VSS 10f
cwireinn INN VSS 10f

.ends input_buffer
