roamod MOD DAC linearity over every code

.include benches/dac_pins.inc

.control
echo "roamod dac sweep, currents in uA" > dac.dat

* hand the code pins to the swept sources
foreach pin vmod4 vmod3 vmod2 vmod1 vmod0 vbias3 vbias2 vbias1 vbias0
  alter $pin dc = 0
end
let forcedp = @i.xdata.iforcep[dc]
let forcedn = @i.xdata.iforcen[dc]

* sweep MOD in the high state at the top BIAS code, which keeps the low state above threshold at MOD 31
echo "dac: MOD sweep, high state"
dc vmodsweep 0 31 1
let code = 16*(v(mod4) gt v(vdd)/2) + 8*(v(mod3) gt v(vdd)/2) + 4*(v(mod2) gt v(vdd)/2) + 2*(v(mod1) gt v(vdd)/2) + (v(mod0) gt v(vdd)/2)
let point = 0
while point < length(code)
  let pin = code[point]
  let current = i(vlaser)[point]*1e6
  echo "mod $&pin high $&current" >> dac.dat
  let point = point + 1
end

* reverse the forced data currents and sweep again
echo "dac: MOD sweep, low state"
alter i.xdata.iforcep dc = -forcedp
alter i.xdata.iforcen dc = -forcedn
dc vmodsweep 0 31 1
let code = 16*(v(mod4) gt v(vdd)/2) + 8*(v(mod3) gt v(vdd)/2) + 4*(v(mod2) gt v(vdd)/2) + 2*(v(mod1) gt v(vdd)/2) + (v(mod0) gt v(vdd)/2)
let point = 0
while point < length(code)
  let pin = code[point]
  let current = i(vlaser)[point]*1e6
  echo "mod $&pin low $&current" >> dac.dat
  let point = point + 1
end

echo "dac: done"
.endc

.end
