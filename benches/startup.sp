roamod supply-ramp start-up

* ramp, and a hold whose second half is the settled window
.param tramp=1u thold=1u
.param tstop={tramp+thold} tstep={tstop/100}
.csparam supply_level={vdd}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam tstep={tstep}

.include ip/vcsel_driver.sp
.include benches/fixture.sp

* static data as a tester forces it
xdata inp inn tester

* The shunt ties down the floating rppd bodies of the extraction, as in the eye bench. Device
* bypass left every printed figure the same. KLU failed the fast_hot operating point on the
* wire-resistance netlists, as in the eye bench, so the sparse solver stays.
.options method=gear rshunt=1e12 bypass=1

.control
set wr_singlescale
set wr_vecnames
save time i(vlaser) i(vsupply) v(vdd)

foreach state 1 -1
  if $state = 1
    set name = high
  else
    set name = low
  end
  alterparam state = $state
  reset

  * ramp the supply and every code level together from 0 V
  * The code levels come from the same board rail, so each pin reaches its static level
  * when the supply reaches {vdd}.
  foreach source vsupply vmod4 vmod3 vmod2 vmod1 vmod0 vbias3 vbias2 vbias1 vbias0
    let level = @{$source}[dc]
    alter @{$source}[pwl] = [ 0 0 $&tramp $&level ]
  end
  echo "startup: supply ramp, $name state"
  tran $&tstep $&tstop

  * record the ramp
  let i_vcsel = i(vlaser)
  let i_supply = -i(vsupply)
  let v_supply = v(vdd)
  if $state = 1
    wrdata startup_high.dat i_vcsel i_supply v_supply
  else
    wrdata startup_low.dat i_vcsel i_supply v_supply
  end

  * solve the same state at DC from scratch, for the static values
  * The measurement reads this section of the log and fails if the point fell back to a transient one.
  reset
  echo "startup: operating point, $name state"
  op
  let static_vcsel = i(vlaser)
  let static_supply = -i(vsupply)
  set static_vcsel_$name = "$&static_vcsel"
  set static_supply_$name = "$&static_supply"
  echo "startup: done, $name state"
end

* record the bench parameters and the static values
echo "vdd $&supply_level" > startup.par
echo "tramp $&tramp" >> startup.par
echo "tstop $&tstop" >> startup.par
echo "static_vcsel_high $static_vcsel_high" >> startup.par
echo "static_supply_high $static_supply_high" >> startup.par
echo "static_vcsel_low $static_vcsel_low" >> startup.par
echo "static_supply_low $static_supply_low" >> startup.par
.endc

.end
