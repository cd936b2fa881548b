rxfe ota_lo_stopped: differential and common-mode loop gain of the TIA by double injection, LO stopped
.include circuits/rxfe.spice

.param code=8
.include benches/supply.inc
.include benches/lo_stopped.inc
.include benches/ota_loops.inc
.end
