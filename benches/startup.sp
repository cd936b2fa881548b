rxfe startup: bias cores, LNA currents and both OTAs' output common modes after supply ramps from every node at zero
.include circuits/rxfe.spice

.param ramp=1n

* The operating point takes the dc level; the transients start from zero and follow the ramp.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* LIVE-STATE HINTS
* The reference operating point is the live one. The solver failed to converge at ss_cold or at ss
* transistors with bcs passives and -40 C, and fell to all nodes near zero. These hints and a 1 Tohm shunt on
* every node (under a picoampere) each mended some of those cases, and together all of them. The squarer, the
* VB1 follower and the gate bias got hints of their own when the second channel failed the same way at ss
* transistors with bcs passives and -40 C.
.nodeset v(xdut.xcore.xbias.na1)=0.46 v(xdut.xcore.xbias.na2)={vdd-0.53}
.nodeset v(xdut.xcore.xbias.nc1)=0.46 v(xdut.xcore.xbias.nc2)={vdd-0.53}
.nodeset v(xdut.xcore.xbias.nb1)=0.3 v(xdut.xcore.xbias.nb2)={vdd-0.57} v(xdut.xcore.xbias.rx)=0.75
.nodeset v(xdut.xcore.xbias.nq1)={vdd-0.35} v(xdut.xcore.xbias.nq2)={vdd-0.7} v(xdut.xcore.xbias.nq3)={vdd-0.35}
.nodeset v(xdut.xcore.xbias.nsa)=0.33 v(xdut.xcore.xbias.nsb)=0.56 v(xdut.xcore.vb1)=0.5 v(xdut.vg)={0.75*vdd}
.nodeset v(xdut.xcore.xbias.ra0)=0.25 v(xdut.xcore.xbias.rc)=0.25 v(xdut.xcore.xbias.rb)=0.07 v(xdut.xcore.xbias.cas)={0.84*vdd}
.nodeset v(bbip)={vdd/2} v(bbin)={vdd/2} v(xdut.xcore.xotai.cmfb)={vdd-0.72}
.nodeset v(bbqp)={vdd/2} v(bbqn)={vdd/2} v(xdut.xcore.xotaq.cmfb)={vdd-0.72}

* The LO starts once the supply has settled, so its drivers sit low here.
RS rfin 0 50
RLO0 lo0 0 50
RLO90 lo90 0 50
RLO180 lo180 0 50
RLO270 lo270 0 50

* Code 8: D3 tied to the supply, the other pins to ground
Xdut rfin lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn 0 0 0 vdd vdd 0 rxfe
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

.control
set noaskquit
option method=gear reltol=1e-4 rshunt=1e12

* The squarer and the VB1 replica have no start-up of their own, so the LNA's currents are watched too:
* M1's by the drop across Rd, and M1's and M2's together by the current in Ls. Both are read from nets,
* because the extracted LNA has no device names of the schematic's.
save v(vdd) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.xbias.ra0) v(xdut.xcore.xbias.rb) v(xdut.xcore.xbias.rc) v(xdut.xcore.xlna.drain) l.xdut.xcore.xls.l1#branch

op
let core_a = v(xdut.xcore.xbias.ra0)
let core_b = v(xdut.xcore.xbias.rb)
let core_c = v(xdut.xcore.xbias.rc)
let output_cm_i = (v(bbip) + v(bbin)) / 2
let output_cm_q = (v(bbqp) + v(bbqn)) / 2
let m1 = v(vdd) - v(xdut.xcore.xlna.drain)
let lna_source = l.xdut.xcore.xls.l1#branch
echo "op_core_a = $&core_a"
echo "op_core_b = $&core_b"
echo "op_core_c = $&core_c"
echo "op_output_cm_i = $&output_cm_i"
echo "op_output_cm_q = $&output_cm_q"
echo "op_m1 = $&m1"
echo "op_lna_source = $&lna_source"

* FAST RAMP
tran 1n 5u uic
let output_cm_i = (v(bbip) + v(bbin)) / 2
let output_cm_q = (v(bbqp) + v(bbqn)) / 2
meas tran fast_core_a avg v(xdut.xcore.xbias.ra0) from=4.5u to=5u
meas tran fast_core_b avg v(xdut.xcore.xbias.rb) from=4.5u to=5u
meas tran fast_core_c avg v(xdut.xcore.xbias.rc) from=4.5u to=5u
meas tran fast_output_cm_i avg output_cm_i from=4.5u to=5u
meas tran fast_output_cm_q avg output_cm_q from=4.5u to=5u
let rd_drop = v(vdd) - v(xdut.xcore.xlna.drain)
meas tran fast_m1 avg rd_drop from=4.5u to=5u
meas tran fast_lna_source avg l.xdut.xcore.xls.l1#branch from=4.5u to=5u

* SLOW RAMP
* reset drops the options set above, so this ramp runs at ngspice's defaults (trapezoidal, reltol 1e-3)
* The supply rises 1.2 mV in a 100 ns step, and the truncation error shortens the steps wherever a node
* moves faster. Against a 10 ns ceiling, every slow_ figure of this bench and of the other startup bench
* agreed within 7e-7 (relative) at the four corners and seven crossings, in about a third of the time.
alterparam ramp=100u
reset
save v(vdd) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.xbias.ra0) v(xdut.xcore.xbias.rb) v(xdut.xcore.xbias.rc) v(xdut.xcore.xlna.drain) l.xdut.xcore.xls.l1#branch
tran 100n 120u uic
let output_cm_i = (v(bbip) + v(bbin)) / 2
let output_cm_q = (v(bbqp) + v(bbqn)) / 2
meas tran slow_core_a avg v(xdut.xcore.xbias.ra0) from=115u to=120u
meas tran slow_core_b avg v(xdut.xcore.xbias.rb) from=115u to=120u
meas tran slow_core_c avg v(xdut.xcore.xbias.rc) from=115u to=120u
meas tran slow_output_cm_i avg output_cm_i from=115u to=120u
meas tran slow_output_cm_q avg output_cm_q from=115u to=120u
let rd_drop = v(vdd) - v(xdut.xcore.xlna.drain)
meas tran slow_m1 avg rd_drop from=115u to=120u
meas tran slow_lna_source avg l.xdut.xcore.xls.l1#branch from=115u to=120u
.endc
.end
