* roamod tail DAC

.subckt tail_dac VDD VSS TAIL VB MOD4 MOD3 MOD2 MOD1 MOD0

* invert each code bit for its base-line clamp
xinvertp4 mod4bar MOD4 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; static level only, so minimum size
xinvertn4 mod4bar MOD4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static level only
xinvertp3 mod3bar MOD3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertn3 mod3bar MOD3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertp2 mod2bar MOD2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertn2 mod2bar MOD2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertp1 mod1bar MOD1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertn1 mod1bar MOD1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertp0 mod0bar MOD0 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvertn0 mod0bar MOD0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* switch each base line to VB when its bit is set and to VSS when it is clear
xpass4 VB MOD4 base4 VSS sg13_hv_nmos w=16u l=0.45u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u   ; 1 um per unit, so every switched unit sees the same base-current drop
xclamp4 base4 mod4bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; carries no current
xpass3 VB MOD3 base3 VSS sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xclamp3 base3 mod3bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass2 VB MOD2 base2 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xclamp2 base2 mod2bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass1 VB MOD1 base1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclamp1 base1 mod1bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass0 VB MOD0 base0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamp0 base0 mod0bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* place the 45 always-on units
xunit1 TAIL VB emitter1 VSS npn13G2 Nx=1         ; 100 uA, the density of the preamp and buffer tails
xunit1r emitter1 VSS VSS rppd w=2u l=4.36u         ; 600 ohm, 0.06 V at 100 uA, 2 um wide for matching
xunit2 TAIL VB emitter2 VSS npn13G2 Nx=1
xunit2r emitter2 VSS VSS rppd w=2u l=4.36u
xunit3 TAIL VB emitter3 VSS npn13G2 Nx=1
xunit3r emitter3 VSS VSS rppd w=2u l=4.36u
xunit4 TAIL VB emitter4 VSS npn13G2 Nx=1
xunit4r emitter4 VSS VSS rppd w=2u l=4.36u
xunit5 TAIL VB emitter5 VSS npn13G2 Nx=1
xunit5r emitter5 VSS VSS rppd w=2u l=4.36u
xunit6 TAIL VB emitter6 VSS npn13G2 Nx=1
xunit6r emitter6 VSS VSS rppd w=2u l=4.36u
xunit7 TAIL VB emitter7 VSS npn13G2 Nx=1
xunit7r emitter7 VSS VSS rppd w=2u l=4.36u
xunit8 TAIL VB emitter8 VSS npn13G2 Nx=1
xunit8r emitter8 VSS VSS rppd w=2u l=4.36u
xunit9 TAIL VB emitter9 VSS npn13G2 Nx=1
xunit9r emitter9 VSS VSS rppd w=2u l=4.36u
xunit10 TAIL VB emitter10 VSS npn13G2 Nx=1
xunit10r emitter10 VSS VSS rppd w=2u l=4.36u
xunit11 TAIL VB emitter11 VSS npn13G2 Nx=1
xunit11r emitter11 VSS VSS rppd w=2u l=4.36u
xunit12 TAIL VB emitter12 VSS npn13G2 Nx=1
xunit12r emitter12 VSS VSS rppd w=2u l=4.36u
xunit13 TAIL VB emitter13 VSS npn13G2 Nx=1
xunit13r emitter13 VSS VSS rppd w=2u l=4.36u
xunit14 TAIL VB emitter14 VSS npn13G2 Nx=1
xunit14r emitter14 VSS VSS rppd w=2u l=4.36u
xunit15 TAIL VB emitter15 VSS npn13G2 Nx=1
xunit15r emitter15 VSS VSS rppd w=2u l=4.36u
xunit16 TAIL VB emitter16 VSS npn13G2 Nx=1
xunit16r emitter16 VSS VSS rppd w=2u l=4.36u
xunit17 TAIL VB emitter17 VSS npn13G2 Nx=1
xunit17r emitter17 VSS VSS rppd w=2u l=4.36u
xunit18 TAIL VB emitter18 VSS npn13G2 Nx=1
xunit18r emitter18 VSS VSS rppd w=2u l=4.36u
xunit19 TAIL VB emitter19 VSS npn13G2 Nx=1
xunit19r emitter19 VSS VSS rppd w=2u l=4.36u
xunit20 TAIL VB emitter20 VSS npn13G2 Nx=1
xunit20r emitter20 VSS VSS rppd w=2u l=4.36u
xunit21 TAIL VB emitter21 VSS npn13G2 Nx=1
xunit21r emitter21 VSS VSS rppd w=2u l=4.36u
xunit22 TAIL VB emitter22 VSS npn13G2 Nx=1
xunit22r emitter22 VSS VSS rppd w=2u l=4.36u
xunit23 TAIL VB emitter23 VSS npn13G2 Nx=1
xunit23r emitter23 VSS VSS rppd w=2u l=4.36u
xunit24 TAIL VB emitter24 VSS npn13G2 Nx=1
xunit24r emitter24 VSS VSS rppd w=2u l=4.36u
xunit25 TAIL VB emitter25 VSS npn13G2 Nx=1
xunit25r emitter25 VSS VSS rppd w=2u l=4.36u
xunit26 TAIL VB emitter26 VSS npn13G2 Nx=1
xunit26r emitter26 VSS VSS rppd w=2u l=4.36u
xunit27 TAIL VB emitter27 VSS npn13G2 Nx=1
xunit27r emitter27 VSS VSS rppd w=2u l=4.36u
xunit28 TAIL VB emitter28 VSS npn13G2 Nx=1
xunit28r emitter28 VSS VSS rppd w=2u l=4.36u
xunit29 TAIL VB emitter29 VSS npn13G2 Nx=1
xunit29r emitter29 VSS VSS rppd w=2u l=4.36u
xunit30 TAIL VB emitter30 VSS npn13G2 Nx=1
xunit30r emitter30 VSS VSS rppd w=2u l=4.36u
xunit31 TAIL VB emitter31 VSS npn13G2 Nx=1
xunit31r emitter31 VSS VSS rppd w=2u l=4.36u
xunit32 TAIL VB emitter32 VSS npn13G2 Nx=1
xunit32r emitter32 VSS VSS rppd w=2u l=4.36u
xunit33 TAIL VB emitter33 VSS npn13G2 Nx=1
xunit33r emitter33 VSS VSS rppd w=2u l=4.36u
xunit34 TAIL VB emitter34 VSS npn13G2 Nx=1
xunit34r emitter34 VSS VSS rppd w=2u l=4.36u
xunit35 TAIL VB emitter35 VSS npn13G2 Nx=1
xunit35r emitter35 VSS VSS rppd w=2u l=4.36u
xunit36 TAIL VB emitter36 VSS npn13G2 Nx=1
xunit36r emitter36 VSS VSS rppd w=2u l=4.36u
xunit37 TAIL VB emitter37 VSS npn13G2 Nx=1
xunit37r emitter37 VSS VSS rppd w=2u l=4.36u
xunit38 TAIL VB emitter38 VSS npn13G2 Nx=1
xunit38r emitter38 VSS VSS rppd w=2u l=4.36u
xunit39 TAIL VB emitter39 VSS npn13G2 Nx=1
xunit39r emitter39 VSS VSS rppd w=2u l=4.36u
xunit40 TAIL VB emitter40 VSS npn13G2 Nx=1
xunit40r emitter40 VSS VSS rppd w=2u l=4.36u
xunit41 TAIL VB emitter41 VSS npn13G2 Nx=1
xunit41r emitter41 VSS VSS rppd w=2u l=4.36u
xunit42 TAIL VB emitter42 VSS npn13G2 Nx=1
xunit42r emitter42 VSS VSS rppd w=2u l=4.36u
xunit43 TAIL VB emitter43 VSS npn13G2 Nx=1
xunit43r emitter43 VSS VSS rppd w=2u l=4.36u
xunit44 TAIL VB emitter44 VSS npn13G2 Nx=1
xunit44r emitter44 VSS VSS rppd w=2u l=4.36u
xunit45 TAIL VB emitter45 VSS npn13G2 Nx=1
xunit45r emitter45 VSS VSS rppd w=2u l=4.36u

* place the 16 units of MOD4
xbit4unit1 TAIL base4 bit4emitter1 VSS npn13G2 Nx=1
xbit4unit1r bit4emitter1 VSS VSS rppd w=2u l=4.36u
xbit4unit2 TAIL base4 bit4emitter2 VSS npn13G2 Nx=1
xbit4unit2r bit4emitter2 VSS VSS rppd w=2u l=4.36u
xbit4unit3 TAIL base4 bit4emitter3 VSS npn13G2 Nx=1
xbit4unit3r bit4emitter3 VSS VSS rppd w=2u l=4.36u
xbit4unit4 TAIL base4 bit4emitter4 VSS npn13G2 Nx=1
xbit4unit4r bit4emitter4 VSS VSS rppd w=2u l=4.36u
xbit4unit5 TAIL base4 bit4emitter5 VSS npn13G2 Nx=1
xbit4unit5r bit4emitter5 VSS VSS rppd w=2u l=4.36u
xbit4unit6 TAIL base4 bit4emitter6 VSS npn13G2 Nx=1
xbit4unit6r bit4emitter6 VSS VSS rppd w=2u l=4.36u
xbit4unit7 TAIL base4 bit4emitter7 VSS npn13G2 Nx=1
xbit4unit7r bit4emitter7 VSS VSS rppd w=2u l=4.36u
xbit4unit8 TAIL base4 bit4emitter8 VSS npn13G2 Nx=1
xbit4unit8r bit4emitter8 VSS VSS rppd w=2u l=4.36u
xbit4unit9 TAIL base4 bit4emitter9 VSS npn13G2 Nx=1
xbit4unit9r bit4emitter9 VSS VSS rppd w=2u l=4.36u
xbit4unit10 TAIL base4 bit4emitter10 VSS npn13G2 Nx=1
xbit4unit10r bit4emitter10 VSS VSS rppd w=2u l=4.36u
xbit4unit11 TAIL base4 bit4emitter11 VSS npn13G2 Nx=1
xbit4unit11r bit4emitter11 VSS VSS rppd w=2u l=4.36u
xbit4unit12 TAIL base4 bit4emitter12 VSS npn13G2 Nx=1
xbit4unit12r bit4emitter12 VSS VSS rppd w=2u l=4.36u
xbit4unit13 TAIL base4 bit4emitter13 VSS npn13G2 Nx=1
xbit4unit13r bit4emitter13 VSS VSS rppd w=2u l=4.36u
xbit4unit14 TAIL base4 bit4emitter14 VSS npn13G2 Nx=1
xbit4unit14r bit4emitter14 VSS VSS rppd w=2u l=4.36u
xbit4unit15 TAIL base4 bit4emitter15 VSS npn13G2 Nx=1
xbit4unit15r bit4emitter15 VSS VSS rppd w=2u l=4.36u
xbit4unit16 TAIL base4 bit4emitter16 VSS npn13G2 Nx=1
xbit4unit16r bit4emitter16 VSS VSS rppd w=2u l=4.36u

* place the 8 units of MOD3
xbit3unit1 TAIL base3 bit3emitter1 VSS npn13G2 Nx=1
xbit3unit1r bit3emitter1 VSS VSS rppd w=2u l=4.36u
xbit3unit2 TAIL base3 bit3emitter2 VSS npn13G2 Nx=1
xbit3unit2r bit3emitter2 VSS VSS rppd w=2u l=4.36u
xbit3unit3 TAIL base3 bit3emitter3 VSS npn13G2 Nx=1
xbit3unit3r bit3emitter3 VSS VSS rppd w=2u l=4.36u
xbit3unit4 TAIL base3 bit3emitter4 VSS npn13G2 Nx=1
xbit3unit4r bit3emitter4 VSS VSS rppd w=2u l=4.36u
xbit3unit5 TAIL base3 bit3emitter5 VSS npn13G2 Nx=1
xbit3unit5r bit3emitter5 VSS VSS rppd w=2u l=4.36u
xbit3unit6 TAIL base3 bit3emitter6 VSS npn13G2 Nx=1
xbit3unit6r bit3emitter6 VSS VSS rppd w=2u l=4.36u
xbit3unit7 TAIL base3 bit3emitter7 VSS npn13G2 Nx=1
xbit3unit7r bit3emitter7 VSS VSS rppd w=2u l=4.36u
xbit3unit8 TAIL base3 bit3emitter8 VSS npn13G2 Nx=1
xbit3unit8r bit3emitter8 VSS VSS rppd w=2u l=4.36u

* place the 4 units of MOD2
xbit2unit1 TAIL base2 bit2emitter1 VSS npn13G2 Nx=1
xbit2unit1r bit2emitter1 VSS VSS rppd w=2u l=4.36u
xbit2unit2 TAIL base2 bit2emitter2 VSS npn13G2 Nx=1
xbit2unit2r bit2emitter2 VSS VSS rppd w=2u l=4.36u
xbit2unit3 TAIL base2 bit2emitter3 VSS npn13G2 Nx=1
xbit2unit3r bit2emitter3 VSS VSS rppd w=2u l=4.36u
xbit2unit4 TAIL base2 bit2emitter4 VSS npn13G2 Nx=1
xbit2unit4r bit2emitter4 VSS VSS rppd w=2u l=4.36u

* place the 2 units of MOD1
xbit1unit1 TAIL base1 bit1emitter1 VSS npn13G2 Nx=1
xbit1unit1r bit1emitter1 VSS VSS rppd w=2u l=4.36u
xbit1unit2 TAIL base1 bit1emitter2 VSS npn13G2 Nx=1
xbit1unit2r bit1emitter2 VSS VSS rppd w=2u l=4.36u

* place the 1 units of MOD0
xbit0unit1 TAIL base0 bit0emitter1 VSS npn13G2 Nx=1
xbit0unit1r bit0emitter1 VSS VSS rppd w=2u l=4.36u

.ends tail_dac
