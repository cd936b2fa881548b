rxfe lna loop: loop gain of the noise feedback at M2's gate, one switch held on
.include lna_probed.spice
.include rxfe_probed.spice

.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.param gate_on={vdd+0.55}
.param loop_vac=1 loop_iac=0

VDD vdd 0 {vdd}
VD0 d0 0 {vdd*b0}
VD1 d1 0 {vdd*b1}
VD2 d2 0 {vdd*b2}
VD3 d3 0 {vdd*b3}
VGP vgp 0 {gate_on}
VGN vgn 0 0
RS rfin 0 50
VLOP lop_emf 0 0.6
VLON lon_emf 0 0.6
RLOP lop_emf lop 50
RLON lon_emf lon 50

Xdut rfin lop lon bbp bbn bbp bbn bbp bbn vgp vgn d0 d1 d2 d3 vdd 0 rxfe_core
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
