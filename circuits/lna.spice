.subckt lna IN SRC OUT VB1 VB2 VDD VSS

* INPUT
XCin IN GATE cap_cmim w=50u l=50u m=1                   ; 3.75 pF, 17 ohm at 2.44 GHz, retuned into Lg
XRg1 VB1 GATE VSS rppd w=0.5u l=20u b=0                 ; 10 kohm, well above the gate node impedance to keep its noise low

* MAIN DEVICE AND CASCODE
* The cascode takes M1's Cgd off the drain. Without it, Cgd into the capacitive drain adds an input real
* part that grows with gm1, and the trim could not move the gain 3.5 dB either way.
XM1 MID GATE SRC VSS sg13_lv_nmos w=400u l=0.13u ng=100   ; weak to moderate inversion at 1.4 mA, 4 um fingers as in the VB1 replica
XM3 DRAIN CASC MID VSS sg13_lv_nmos w=160u l=0.13u ng=40   ; narrow, so little capacitance at its source and drain turns the fed-back phase
XRc1 VDD CASC VSS rppd w=0.5u l=14.71u b=0                ; 7.7 kohm, cascode gate at 0.84 VDD
XRc2 CASC VSS VSS rppd w=0.5u l=77.62u b=0                ; 40.3 kohm, 25 uA in the divider
XCcas CASC VSS cap_cmim w=36.5u l=36.5u m=1               ; 2 pF, AC ground for the cascode gate
XRd VDD DRAIN VSS rppd w=16u l=7.1u b=0                  ; 120 ohm, at most 0.55 V drop at the top code

* NOISE FEEDBACK
XCf DRAIN SENSE cap_cmim w=37u l=37u m=1                ; 2 pF, about 7x the gate capacitance of M2
XRg2 VB2 SENSE VSS rppd w=0.5u l=20u b=0                ; 10 kohm, no load on the drain node
XM2 SRC SENSE VDD VDD sg13_lv_pmos w=280u l=0.13u ng=70   ; 1.8 mA for gm2 near 23 mS, fT2 near 11 GHz

* OUTPUT COUPLING
XCc DRAIN OUT cap_cmim w=60u l=60u m=1                  ; 5.4 pF, keeps the switch branch resistive so that Zd is near real

.ends lna
