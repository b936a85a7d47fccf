roamod BIAS DAC linearity over every code

.include benches/dac_pins.inc

* BIAS codes in reflected Gray order down from 15, a block of places a code, at MOD 15 in the high state
* Every block moves one bit, so 7 of the 15 code steps turn a bit on. A BIAS bit turning on does not
* converge from the last solution while its pin crosses the inverter threshold, so a rising pin climbs
* through that band in steps of 0.5% of the supply, one place a level. Holding each level for a second
* place left as many points cold and doubled the ramp, because the sweep starts that place from an
* extrapolation of the step just made. A falling pin drops at the first place of its block.
.param blockpoints=27
.csparam blocklength={blockpoints}
.func biasbit(n, weight) {1 - gray(n, weight)}
.func rise(k) {pwl(max(min(k, 25), -1), -1,0, 0,0.34, 1,0.36, 2,0.37, 3,0.38, 13,0.43, 14,0.44, 15,0.455, 16,0.475, 17,0.5, 18,0.53, 19,0.57, 20,0.62, 21,0.68, 22,0.75, 23,0.83, 24,0.91, 25,1)}
.func move(n, k, weight) {biasbit(n, weight)*(biasbit(max(n - 1, 0), weight) + (1 - biasbit(max(n - 1, 0), weight))*rise(k))}
.func biaspin(place, weight) {move(floor(place/blockpoints), place - blockpoints*floor(place/blockpoints), weight)}
.func modpin(place, weight) {bit(15, weight)}

* data from the low state to the high state in half steps over the end of code 15's block
* Started in the high state, the two points after the cold first point were solved cold as well at typ.
.func data(place) {-1 + 0.5*min(max(floor((place - blockpoints + 10)/2), 0), 4)}

.control
echo "roamod dac sweep, currents in uA" > dac.dat

* sweep from the last eleven places of code 15
echo "dac: BIAS sweep, high state"
let first = blocklength - 11
let last = 16*blocklength - 1
dc vstep $&first $&last 1

* read each code from its pins at the last place of its block
let threshold = v(vdd)[0]/2
let visits = vector(16)*0
let currents = vector(16)*0
let block = 0
while block < 16
  let point = (block + 1)*blocklength - 1 - first
  let code = 8*(v(bias3)[point] gt threshold) + 4*(v(bias2)[point] gt threshold) + 2*(v(bias1)[point] gt threshold) + (v(bias0)[point] gt threshold)
  let visits[code] = visits[code] + 1
  let currents[code] = i(vlaser)[point]*1e6
  let block = block + 1
end

* write the codes in order, a line for every visit
let code = 0
while code < 16
  let current = currents[code]
  let visit = 0
  while visit < visits[code]
    echo "bias $&code $&current" >> dac.dat
    let visit = visit + 1
  end
  let code = code + 1
end
echo "dac: done"
.endc

.end
