.subckt mixer RF LOP LON IFP IFN VGP VGN VSS

* SWITCHES
* Units are drawn A B B A, so each switch is two equal devices at the same node pair.
XMA1 IFP GP RF VSS sg13_lv_nmos w=5u l=0.13u ng=2       ; two units give 66 ohm at tt, so the branch is resistive and Zd near real
XMB1 IFN GN RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMB2 IFN GN RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMA2 IFP GP RF VSS sg13_lv_nmos w=5u l=0.13u ng=2

* LO COUPLING
XCLP LOP GP cap_cmim w=26u l=26u m=1                     ; 1 pF, several times the gate capacitance
XCLN LON GN cap_cmim w=26u l=26u m=1

* GATE BIAS
XRGP GP VGP VSS rppd w=0.5u l=19u b=0                    ; 10 kohm, 10 ns with the coupling capacitor
XRGN GN VGN VSS rppd w=0.5u l=19u b=0
.ends mixer
