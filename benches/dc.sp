roamod operating points and headroom

.include benches/dac_pins.inc

* four code settings in both states in one sweep
* The sweep starts at MOD 31 and BIAS 15 and turns bits off, because a BIAS bit turning on does not
* converge from the last solution. The one step that turns bits on takes MOD from 0 to 15 at once,
* which converged at every corner where MOD0 or MOD3 turning on alone did not. The data moves in half
* steps of the forced current, each level held for two places.
* MOD 31 with BIAS 0 is left out, because it asks for about 8 mA of modulation with the replica
* against a 6.44 mA high state. The shunt saturates there and no VCSEL current flows in the low state.
*
*   place   0    8    12   20   28   36   40   48
*   MOD     31   31   0    0    15   15   0    0
*   BIAS    15   15   15   15   8    8    0    0
*   state   low  high high low  low  high high low
.func on(place, first, last) {(place > first - 0.5)*(place < last + 0.5)}
.func rise(place, first) {0.5*((place > first - 0.5) + (place > first + 1.5) + (place > first + 3.5) + (place > first + 5.5))}
.func modpin(place, weight) {(weight > 8.5)*on(place, 0, 8) + (weight < 8.5)*(on(place, 0, 10) + on(place, 27, 36))}
.func biaspin(place, weight) {(weight > 4.5)*on(place, 0, 38) + (weight < 4.5)*on(place, 0, 20 + 2*log(weight)/log(2))}
.func data(place) {-1 + rise(place, 1) - rise(place, 13) + rise(place, 29) - rise(place, 41)}

* save the current sources' nodes
.include benches/current_sources_save.inc

.control
save v(vdd) v(anode) i(vlaser) v(inp) v(inn) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0) v(bias3) v(bias2) v(bias1) v(bias0)
save v(xdut.dummy) v(xdut.tail) v(xdut.xoutput.mida) v(xdut.xoutput.midd) v(xdut.xoutput.emita) v(xdut.xoutput.emitd)

let cascode_vce_min_v = 10
let switch_vce_min_v = 10
let tail_vce_min_v = 10
let degeneration_drop_max_v = 0
let dummy_tracking_v = 0
let anode_high = 0
let dummy_high = 0
let current_high = 0
let anode_low = 0
let dummy_low = 0
let current_low = 0
let tracking = 0

* solve the four code settings in both states
dc vstep 0 48 1

* read the output stack at the nominal and highest codes
foreach codes 15 31
  if $codes = 15
    let high = 36
    let low = 28
  else
    let high = 8
    let low = 0
  end

  * high state
  let anode_high = v(anode)[high]
  let dummy_high = v(xdut.dummy)[high]
  let current_high = i(vlaser)[high]
  let cascode_vce = v(xdut.dummy)[high] - v(xdut.xoutput.midd)[high]
  let switch_vce = v(xdut.xoutput.midd)[high] - v(xdut.xoutput.emitd)[high]
  let drop = v(xdut.xoutput.emitd)[high] - v(xdut.tail)[high]
  if cascode_vce lt cascode_vce_min_v
    let cascode_vce_min_v = cascode_vce
  end
  if switch_vce lt switch_vce_min_v
    let switch_vce_min_v = switch_vce
  end
  if drop gt degeneration_drop_max_v
    let degeneration_drop_max_v = drop
  end

  * low state
  let anode_low = v(anode)[low]
  let dummy_low = v(xdut.dummy)[low]
  let current_low = i(vlaser)[low]
  let cascode_vce = v(anode)[low] - v(xdut.xoutput.mida)[low]
  let switch_vce = v(xdut.xoutput.mida)[low] - v(xdut.xoutput.emita)[low]
  let drop = v(xdut.xoutput.emita)[low] - v(xdut.tail)[low]
  if cascode_vce lt cascode_vce_min_v
    let cascode_vce_min_v = cascode_vce
  end
  if switch_vce lt switch_vce_min_v
    let switch_vce_min_v = switch_vce
  end
  if drop gt degeneration_drop_max_v
    let degeneration_drop_max_v = drop
  end

  * dummy against the anode at the same current
  let tracking = abs(dummy_low - anode_high)
  if abs(dummy_high - anode_low) gt tracking
    let tracking = abs(dummy_high - anode_low)
  end
  if tracking gt dummy_tracking_v
    let dummy_tracking_v = tracking
  end
  echo "codes $codes: high $&current_high A at $&anode_high V, low $&current_low A at $&anode_low V, dummy $&dummy_high V and $&dummy_low V"
end

* mark the places that the current sources are read at
let unread = 10 + 0*v(anode)
foreach place 0 8 12 20 28 36 40 48
  let unread[$place] = 0
end
.endc

* read every current-setting npn13G2
.include benches/current_sources_vce.inc

.control
* name the device, codes and state that set the least V_CE
let half = v(vdd)[0]/2
foreach place 0 8 12 20 28 36 40 48
  let mod_code = 16*(v(mod4)[$place] gt half) + 8*(v(mod3)[$place] gt half) + 4*(v(mod2)[$place] gt half) + 2*(v(mod1)[$place] gt half) + (v(mod0)[$place] gt half)
  let bias_code = 8*(v(bias3)[$place] gt half) + 4*(v(bias2)[$place] gt half) + 2*(v(bias1)[$place] gt half) + (v(bias0)[$place] gt half)
  let current = i(vlaser)[$place]
  set data_state = low
  if v(inp)[$place] gt v(inn)[$place]
    set data_state = high
  end
  echo "MOD $&mod_code BIAS $&bias_code, $data_state state: VCSEL $&current A"
  if worst_vce[$place] le tail_vce_min_v
    echo "least current-source V_CE $&tail_vce_min_v V: $worst_device at MOD $&mod_code BIAS $&bias_code, $data_state state"
  end
end

print cascode_vce_min_v switch_vce_min_v degeneration_drop_max_v dummy_tracking_v

* print the figure only when every current source was read
if sources_read = sources_expected
  print tail_vce_min_v
else
  echo "tail_vce_min_v not printed: $&sources_read of $&sources_expected current-setting npn13G2 were read"
end
.endc

.end
