roamod bias loop stability

.include ip/vcsel_driver.sp
.include benches/fixture.sp

* static data from the tester
xdata inp inn tester

* current injection at each loop probe, idle until a run turns it on
iinjecttail 0 xdut.xbias.refbase dc 0 ac 0
iinjectgate 0 xdut.xbias.refgate dc 0 ac 0

* Go straight to gmin stepping and shunt nodes and junctions lightly. KLU solved every operating
* point here and took about a quarter off the CPU time, with the same margins to the printed digit.
.options noopiter rshunt=1e12 gmin=1e-10 klu

* start the operating point near the references' own levels
.nodeset v(xdut.vb)=0.87 v(iref)=1.69 v(xdut.xbias.refcollector)=0.57
.nodeset v(xdut.pg)=1.66 v(xdut.xbias.gatesink)=1.09 v(xdut.xbias.replica)=2.15

.control

* name each case, its loop, its code and the probe's two sides
set cases = ( pm_tail_mod0_deg pm_tail_mod31_deg pm_gate_bias0_deg pm_gate_bias15_deg )
set loops = ( tail tail gate gate )
set parameters = ( modcode modcode biascode biascode )
set codes = ( 0 31 0 15 )
set returns = ( xdut.vb xdut.vb xdut.pg xdut.pg )
set forwards = ( xdut.xbias.refbase xdut.xbias.refbase xdut.xbias.refgate xdut.xbias.refgate )

foreach index 1 2 3 4
  set case = $cases[$index]
  set loop = $loops[$index]
  set forward = $forwards[$index]
  set return = $returns[$index]
  alterparam modcode=15
  alterparam biascode=8
  alterparam $parameters[$index]=$codes[$index]
  reset

  * inject a voltage in series with the loop
  alter v.xdut.xbias.vprobe$loop acmag=1
  ac dec 20 1k 10g
  let voltagegain = -v($return)/v($forward)
  set voltageplot = $curplot
  alter v.xdut.xbias.vprobe$loop acmag=0

  * inject a current into the same node
  alter iinject$loop acmag=1
  ac dec 20 1k 10g
  alter iinject$loop acmag=0
  let returned = i(v.xdut.xbias.vprobe$loop)
  let currentgain = -returned/(returned + 1)

  * combine the two injections into the loop gain, Tian's method
  let loopgain = ({$voltageplot}.voltagegain*currentgain - 1)/({$voltageplot}.voltagegain + currentgain + 2)

  * record the loop gain for the margin measurement
  let loopgain_real = real(loopgain)
  let loopgain_imag = imag(loopgain)
  set wr_singlescale
  set wr_vecnames
  wrdata {$case}.dat loopgain_real loopgain_imag
  echo "$case recorded"
end

.endc

.end
