.subckt lna IN SRC OUT VB1 VB2 VDD VSS

* INPUT
XCin IN GATE cap_cmim w=50u l=50u m=1                   ; 3.75 pF, 17 ohm at 2.44 GHz, retuned into Lg
XRg1 VB1 GATE VSS rppd w=0.5u l=20u b=0                 ; 10 kohm, well above the gate node impedance to keep its noise low

* MAIN DEVICE
XM1 DRAIN GATE SRC VSS sg13_lv_nmos w=400u l=0.13u ng=100  ; weak to moderate inversion at 1.3 mA, 4 um fingers as in the VB1 replica
XRd VDD DRAIN VSS rppd w=16u l=7.1u b=0                  ; 120 ohm, at most 0.55 V drop at the top code

* NOISE FEEDBACK
XCf DRAIN SENSE cap_cmim w=37u l=37u m=1                ; 2 pF, about 10x the gate capacitance of M2
XRg2 VB2 SENSE VSS rppd w=0.5u l=20u b=0                ; 10 kohm, no load on the drain node
XM2 SRC SENSE VDD VDD sg13_lv_pmos w=140u l=0.13u ng=35   ; 0.7 mA gives gm2*|Zd| near 0.7

* OUTPUT COUPLING
XCc DRAIN OUT cap_cmim w=18u l=18u m=1                  ; 0.49 pF, sets |Zd| and alpha

* WIRE LOADS
XCw1 GATE VSS cparasitic c=20f
XCw2 DRAIN VSS cparasitic c=20f
XCw3 SRC VSS cparasitic c=20f
XCw4 SENSE VSS cparasitic c=10f
XCw5 OUT VSS cparasitic c=10f

.ends lna
