.subckt mixer_quad RF LO0 LO90 LO180 LO270 IFIP IFIN IFQP IFQN VG0 VG90 VG180 VG270 VSS

* SWITCHES
* Drawn in one row, dummy I+ Q+ I- Q- Q- I- Q+ I+ dummy, so each switch is two equal units at the same nodes.
XMIPA IFIP G0 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2       ; two units give 66 ohm at tt, so the branch is resistive and Zd near real
XMQPA IFQP G90 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMINA IFIN G180 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMQNA IFQN G270 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMQNB IFQN G270 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMINB IFIN G180 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMQPB IFQP G90 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMIPB IFIP G0 RF VSS sg13_lv_nmos w=5u l=0.13u ng=2

* LO COUPLING
XC0 LO0 G0 cap_cmim w=26u l=26u m=1                      ; 1 pF, several times the gate capacitance
XC90 LO90 G90 cap_cmim w=26u l=26u m=1
XC180 LO180 G180 cap_cmim w=26u l=26u m=1
XC270 LO270 G270 cap_cmim w=26u l=26u m=1

* GATE BIAS
XR0 G0 VG0 VSS rppd w=0.5u l=19u b=0                     ; 10 kohm, 10 ns with the coupling capacitor
XR90 G90 VG90 VSS rppd w=0.5u l=19u b=0
XR180 G180 VG180 VSS rppd w=0.5u l=19u b=0
XR270 G270 VG270 VSS rppd w=0.5u l=19u b=0
.ends mixer_quad
