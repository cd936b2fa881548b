rxfe lna loop: loop gain of the noise feedback at M2's gate, one switch held on
.include lna_probed.spice
.include rxfe_probed.spice

.param code=8
.param loop_vac=1 loop_iac=0
.include benches/supply.inc
.include benches/held_switch.inc
RS rfin 0 50

Xdut rfin lop lon bbp bbn bbp bbn bbp bbn ifp ifn ifp ifn vgp vgn d0 d1 d2 d3 vdd 0 rxfe_core
CLP bbp 0 2p
CLN bbn 0 2p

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
