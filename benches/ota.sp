rxfe ota: differential and common-mode loop gain of the TIA by double injection, I+ held on
.include circuits/rxfe.spice

.param code=8
.include benches/supply.inc
.include benches/held_switch.inc
.include benches/ota_loops.inc
.end
