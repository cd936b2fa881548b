* ONE SWITCH HELD ON
* I+ is held at the gate level of the LO's high quarter and the other three at the low level, so each has
* the resistance it has while commutating. The 25% LO swings an AC-coupled gate from VG - 0.3 V to
* VG + 0.9 V, less about 2% lost in the coupling (the chain bench at tt reads 0.599 V and 1.774 V).
.param gate_on={0.75*vdd+0.875}
.param gate_off={0.75*vdd-0.3}
VG0 vg0 0 {gate_on}
VG90 vg90 0 {gate_off}
VG180 vg180 0 {gate_off}
VG270 vg270 0 {gate_off}

.include benches/lo_idle.inc
