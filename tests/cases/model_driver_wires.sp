* driver top level with wire loads, for the model's wire-load reader
.subckt vcsel_driver VDD VSS INP INN ANODE IREF MOD4 MOD3 MOD2 MOD1 MOD0 BIAS3 BIAS2 BIAS1 BIAS0
xanode VDD VSS ANODE PG BIAS3 BIAS2 BIAS1 BIAS0 anode_dac
cwireanode ANODE VSS 20f
cwireanodepad VSS anode 0.015p
cwiredummy DUMMY VSS 20f
cwiretail TAIL VSS 40f
.ends vcsel_driver
