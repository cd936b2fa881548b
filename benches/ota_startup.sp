rxfe ota_startup: output common mode of the OTA in its TIA after supply ramps from every node at zero

.param ramp=1n rf_length=23.4u
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IIB vdd ib 10u
VHALF half 0 {vdd/2}

* TIA NETWORK
XRF1 bbp inn 0 rppd w=2u l={rf_length} b=0
XRF2 bbn inp 0 rppd w=2u l={rf_length} b=0
XCF1 bbp inn cap_cmim w=66u l=66u m=1
XCF2 bbn inp cap_cmim w=66u l=66u m=1
XCI1 inp 0 cap_cmim w=63u l=63u m=1
XCI2 inn 0 cap_cmim w=63u l=63u m=1
RSRC inp inn 1.15k

Xdut inp inn bbp bbn bbp bbn ib vdd 0 ota
CLP bbp 0 2p
CLN bbn 0 2p

.control
set noaskquit
option method=gear reltol=1e-4
save v(vdd) v(bbp) v(bbn) v(half)

* OPERATING POINT
op
let op_cm_v = (v(bbp) + v(bbn)) / 2
echo "op_cm_v = $&op_cm_v"
set operating = $&op_cm_v
let half_supply = v(half)
set reference = $&half_supply

* FAST RAMP
tran 1n 5u uic
let cm = (v(bbp) + v(bbn)) / 2
meas tran fast_cm_v avg cm from=4.5u to=5u
set fast = $&fast_cm_v

* SLOW RAMP
* reset drops the options set above, so this ramp runs at ngspice's defaults (trapezoidal, reltol 1e-3)
* The supply rises 1.2 mV in a 100 ns step, and the truncation error shortens the steps wherever a node
* moves faster. Against a 10 ns ceiling, every slow_ figure of this bench and of the other startup bench
* agreed within 7e-7 (relative) at the four corners and seven crossings, in about a third of the time.
alterparam ramp=100u
reset
save v(vdd) v(bbp) v(bbn) v(half)
tran 100n 120u uic
let cm = (v(bbp) + v(bbn)) / 2
meas tran slow_cm_v avg cm from=115u to=120u

* RATIO
* Each output common mode is taken over VDD/2, the reference of the CMFB, so that a dead operating point
* fails as well as a dead ramp. The ratio farthest from 1 is printed.
compose levels values $operating $fast slow_cm_v
let ratios = levels / $reference
let distance = abs(ratios - 1)
let ratio = ratios[0]
let worst = 0
if distance[1] > distance[0]
  let ratio = ratios[1]
  let worst = 1
end
if distance[2] > distance[worst]
  let ratio = ratios[2]
end
echo "ratio = $&ratio"
.endc
.end
