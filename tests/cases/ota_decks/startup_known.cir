ota_startup known answer: an output common mode that takes one level at the operating point, one after the fast ramp and one after the slow ramp
.param vdd=1.2 ramp=1n level_op=0.6 level_fast=0.6 level_slow=0.6

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VHALF half 0 {vdd/2}

* LEVELS
* Time is zero at the operating point; the fast run is read from 4.5 to 5 us and the slow one from 115 to 120 us.
BBP bbp 0 v = time < 1e-12 ? level_op : (time < 10u ? level_fast : level_slow)
BBN bbn 0 v = time < 1e-12 ? level_op : (time < 10u ? level_fast : level_slow)
