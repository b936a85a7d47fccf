roamod MOD DAC linearity over every code

.include benches/dac_pins.inc

* MOD codes in reflected Gray order up from 0 in the high state, the data stepped to the low state at
* the last code, and the same codes back down in the low state, all at the top BIAS code, which keeps
* the low state above threshold at MOD 31
* One bit moves at a time. The Gray count's busiest positions drive MOD2 and MOD1, then MOD0, MOD3 and
* MOD4, because a bit turning on did not converge from the last solution for MOD0 at slow_hot and for
* MOD3 and MOD4 at fast_hot.
.func modindex(place) {min(place, 31) - max(place - 39, 0)}
.func modpin(place, weight) {gray(modindex(place), (weight > 6)*weight + (weight < 6)*4/weight)}
.func biaspin(place, weight) {1}

* data in half steps of the forced current, each level held for two places
.func data(place) {1 - 0.5*min(max(floor((place - 30)/2), 0), 4)}

.control
echo "roamod dac sweep, currents in uA" > dac.dat

echo "dac: MOD sweep, high state then low state"
dc vstep 0 70 1

* read the high state at places 0 to 31 and the low state at places 39 to 70, each code from its pins
let threshold = v(vdd)[0]/2
let visits = vector(64)*0
let currents = vector(64)*0
let place = 0
while place < 71
  if place lt 32 | place gt 38
    let code = 16*(v(mod4)[place] gt threshold) + 8*(v(mod3)[place] gt threshold) + 4*(v(mod2)[place] gt threshold) + 2*(v(mod1)[place] gt threshold) + (v(mod0)[place] gt threshold)
    let entry = code + 32*(place gt 38)
    let visits[entry] = visits[entry] + 1
    let currents[entry] = i(vlaser)[place]*1e6
  end
  let place = place + 1
end

* write the high state, then the low state, codes in order and a line for every visit
let entry = 0
while entry < 64
  let code = entry - 32*(entry gt 31)
  let current = currents[entry]
  let visit = 0
  while visit < visits[entry]
    if entry lt 32
      echo "mod $&code high $&current" >> dac.dat
    else
      echo "mod $&code low $&current" >> dac.dat
    end
    let visit = visit + 1
  end
  let entry = entry + 1
end

echo "dac: done"
.endc

.end
