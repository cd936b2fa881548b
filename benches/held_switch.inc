* ONE SWITCH HELD ON
* The on switch's gate is held at its level in the LO's high half, so it has the resistance it has while
* commutating. Both on would join the TIA inputs.
.param gate_on={vdd+0.55}
VGP vgp 0 {gate_on}
VGN vgn 0 0

* LO DRIVERS IDLE AT THEIR MEAN
VLOP lop_emf 0 0.6
VLON lon_emf 0 0.6
RLOP lop_emf lop 50
RLON lon_emf lon 50
