* current source generator case: 1 kohm stand-ins for the kit's devices, so V_CE is half the collector
.subckt npn13G2 c b e s Nx=1
rce c e 1k
.ends npn13G2
.subckt rppd a b bulk w=1u l=1u
rbody a b 1k
.ends rppd
