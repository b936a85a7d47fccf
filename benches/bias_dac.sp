roamod BIAS DAC linearity over every code

.include benches/dac_pins.inc

.control
echo "roamod dac sweep, currents in uA" > dac.dat

* hand the code pins to the swept sources
foreach pin vmod4 vmod3 vmod2 vmod1 vmod0 vbias3 vbias2 vbias1 vbias0
  alter $pin dc = 0
end

* sweep BIAS in the high state at MOD 15
echo "dac: BIAS sweep, high state"
alter vmodsweep dc = 15
dc vbiassweep 0 15 1
let code = 8*(v(bias3) gt v(vdd)/2) + 4*(v(bias2) gt v(vdd)/2) + 2*(v(bias1) gt v(vdd)/2) + (v(bias0) gt v(vdd)/2)
let point = 0
while point < length(code)
  let pin = code[point]
  let current = i(vlaser)[point]*1e6
  echo "bias $&pin $&current" >> dac.dat
  let point = point + 1
end
echo "dac: done"
.endc

.end
