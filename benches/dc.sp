roamod operating points and headroom

.include benches/dac_pins.inc

* highest codes down to the nominal codes in one sweep, low state first
* The sweep starts at MOD 31 and BIAS 15 so that every code step turns bits off, because a BIAS bit
* turning on does not converge from the last solution. The data moves in half steps of the forced
* current, each level held for two places.
.func modpin(place, weight) {bit(15, weight) + (weight > 8.5)*(place < 8.5)}
.func biaspin(place, weight) {bit(8, weight) + (1 - bit(8, weight))*(place < 10.5 + 2*log(weight)/log(2))}
.func data(place) {-1 + 0.5*min(floor((place + 1)/2), 4) - 0.5*min(max(floor((place - 15)/2), 0), 4)}

.control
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

* solve both code settings in both states
dc vstep 0 24 1

* nominal codes, then the highest codes, read at their places of the sweep
foreach codes 15 31
  if $codes = 15
    let high = 16
    let low = 24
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
  let tail_vce = v(xdut.tail)[high] - v(xdut.xtail.emitter1)[high]
  * the replica's adders share the tail node
  foreach adder 1 2 3 4 5 6 7 8 9
    let adder_vce = v(xdut.tail)[high] - v(xdut.xanodereplica.addemitter$adder)[high]
    if adder_vce lt tail_vce
      let tail_vce = adder_vce
    end
  end
  let drop = v(xdut.xoutput.emitd)[high] - v(xdut.tail)[high]
  if cascode_vce lt cascode_vce_min_v
    let cascode_vce_min_v = cascode_vce
  end
  if switch_vce lt switch_vce_min_v
    let switch_vce_min_v = switch_vce
  end
  if tail_vce lt tail_vce_min_v
    let tail_vce_min_v = tail_vce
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
  let tail_vce = v(xdut.tail)[low] - v(xdut.xtail.emitter1)[low]
  * the replica's adders share the tail node
  foreach adder 1 2 3 4 5 6 7 8 9
    let adder_vce = v(xdut.tail)[low] - v(xdut.xanodereplica.addemitter$adder)[low]
    if adder_vce lt tail_vce
      let tail_vce = adder_vce
    end
  end
  let drop = v(xdut.xoutput.emita)[low] - v(xdut.tail)[low]
  if cascode_vce lt cascode_vce_min_v
    let cascode_vce_min_v = cascode_vce
  end
  if switch_vce lt switch_vce_min_v
    let switch_vce_min_v = switch_vce
  end
  if tail_vce lt tail_vce_min_v
    let tail_vce_min_v = tail_vce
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

print cascode_vce_min_v switch_vce_min_v tail_vce_min_v degeneration_drop_max_v dummy_tracking_v
.endc

.end
