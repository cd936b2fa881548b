rxfe lna loop: loop gain of the noise feedback at M2's gate, one switch held on
.include lna_probed.spice
.include rxfe_probed.spice

.param code=8
.param loop_vac=1 loop_iac=0
.include benches/supply.inc
.include benches/held_switch.inc
RS rfin 0 50

Xdut rfin lo0 lo90 lo180 lo270
+ bbip bbin bbip bbin bbip bbin ifip ifin ifip ifin
+ bbqp bbqn bbqp bbqn bbqp bbqn ifqp ifqn ifqp ifqn
+ vg0 vg90 vg180 vg270 vg d0 d1 d2 d3 vdd vdd vdd vdd vdd 0 rxfe_core
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

.control
set noaskquit
ac dec 20 1e6 100e9
wrdata voltage.txt v(xdut.xlna.GATE_NET) v(xdut.xlna.probe_gate)
alterparam loop_vac=0
alterparam loop_iac=1
reset
ac dec 20 1e6 100e9
wrdata current.txt i(v.xdut.xlna.vloop)
.endc
.end
