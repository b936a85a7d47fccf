roamod operating points and headroom

.include ip/vcsel_driver.sp
.include benches/fixture.sp

* static data as a tester forces it
xdata inp inn tester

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

* nominal codes, then the highest codes
foreach codes 15 31
  if $codes = 15
    alterparam modcode = 15
    alterparam biascode = 8
  else
    alterparam modcode = 31
    alterparam biascode = 15
  end

  * high state
  alterparam state = 1
  reset
  op
  let anode_high = v(anode)
  let dummy_high = v(xdut.dummy)
  let current_high = i(vlaser)
  let cascode_vce = v(xdut.dummy) - v(xdut.xoutput.midd)
  let switch_vce = v(xdut.xoutput.midd) - v(xdut.xoutput.emitd)
  let tail_vce = v(xdut.tail) - v(xdut.xtail.emitter1)
  * the replica's adders share the tail node
  foreach adder 1 2 3 4 5 6 7 8 9
    let adder_vce = v(xdut.tail) - v(xdut.xanodereplica.addemitter$adder)
    if adder_vce lt tail_vce
      let tail_vce = adder_vce
    end
  end
  let drop = v(xdut.xoutput.emitd) - v(xdut.tail)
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
  alterparam state = -1
  reset
  op
  let anode_low = v(anode)
  let dummy_low = v(xdut.dummy)
  let current_low = i(vlaser)
  let cascode_vce = v(anode) - v(xdut.xoutput.mida)
  let switch_vce = v(xdut.xoutput.mida) - v(xdut.xoutput.emita)
  let tail_vce = v(xdut.tail) - v(xdut.xtail.emitter1)
  * the replica's adders share the tail node
  foreach adder 1 2 3 4 5 6 7 8 9
    let adder_vce = v(xdut.tail) - v(xdut.xanodereplica.addemitter$adder)
    if adder_vce lt tail_vce
      let tail_vce = adder_vce
    end
  end
  let drop = v(xdut.xoutput.emita) - v(xdut.tail)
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
