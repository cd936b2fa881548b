rxfe bias loop: impedance at the VB1 replica's follower node, codes 0 and 15
.include circuits/rxfe.spice

.param code=8
.include benches/supply.inc

* LO DRIVERS IDLE AT THEIR MEAN
VLO lo_emf 0 0.3
RLO0 lo_emf lo0 50
RLO90 lo_emf lo90 50
RLO180 lo_emf lo180 50
RLO270 lo_emf lo270 50
RS rfin 0 50

Xdut rfin lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn d0 d1 d2 d3 vdd 0 rxfe
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

* TEST CURRENT INTO THE FOLLOWER'S GATE
* The loop through the replica, its cascode and the follower holds this node; a peak in its impedance
* above the low-frequency value is the loop's resonance.
IINJ 0 xdut.xcore.xbias.rx dc 0 ac 1

.control
set noaskquit
foreach c 0 15
  alterparam code = $c
  reset
  op
  let vb1 = v(xdut.xcore.vb1)
  let follower_gate = v(xdut.xcore.xbias.rx)
  echo "vb1_code$c = $&vb1"
  echo "follower_gate_code$c = $&follower_gate"
  ac dec 20 1e3 1e10
  let z = abs(v(xdut.xcore.xbias.rx))
  let low = z[0]
  let ratio = vecmax(z) / low
  echo "low_frequency_ohm_code$c = $&low"
  echo "peaking_code$c = $&ratio"
  set peaking_code$c = $&ratio
  meas ac corner_hz_code$c when z=low/1.4142 fall=1
end
let low_code = $peaking_code0
let top_code = $peaking_code15
let peaking = (low_code + top_code + abs(low_code - top_code)) / 2
echo "peaking = $&peaking"
.endc
.end
