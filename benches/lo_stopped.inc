* LO STOPPED
* Each switch gate rests at VG from the gate bias through its own resistor, as before the LO starts or
* while it is off, so no switch conducts and each TIA input sees only Cin and the off switches.
VG0 vg0 vg 0
VG90 vg90 vg 0
VG180 vg180 vg 0
VG270 vg270 vg 0
.include benches/lo_idle.inc
