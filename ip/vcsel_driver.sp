* roamod VCSEL driver, top level

.subckt vcsel_driver VDD VSS INP INN ANODE IREF MOD4 MOD3 MOD2 MOD1 MOD0 BIAS3 BIAS2 BIAS1 BIAS0

* references and rails
xbias VDD VSS IREF VB PG VRAIL VCAS VTERM bias

* signal path, INP high gives the high VCSEL current
xbuffer VDD VSS INP INN VTERM VB bufferp buffern input_buffer
xpreamp VSS bufferp buffern VRAIL VB preampp preampn preamp
xoutput VSS preampn preampp TAIL VCAS ANODE DUMMY output_stage

* modulation current
xtail VDD VSS TAIL VB MOD4 MOD3 MOD2 MOD1 MOD0 tail_dac

* the anode array's loss between its two levels, added to the tail
xanodereplica VDD VSS PG VB TAIL anode_replica

* high-state current, and its copy into the dummy load
xanode VDD VSS ANODE PG BIAS3 BIAS2 BIAS1 BIAS0 anode_dac
xdummysource VDD VSS DUMMY PG BIAS3 BIAS2 BIAS1 BIAS0 anode_dac
xdummy VSS DUMMY dummy_load

* estimated wire load between blocks
cwirebufferp bufferp VSS 10f
cwirebuffern buffern VSS 10f
cwirepreampp preampp VSS 15f
cwirepreampn preampn VSS 15f
cwiretail TAIL VSS 40f
cwireanode ANODE VSS 20f
cwiredummy DUMMY VSS 20f
cwirevb VB VSS 100f
cwirepg PG VSS 100f

.ends vcsel_driver
