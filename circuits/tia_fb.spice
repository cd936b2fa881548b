.subckt tia_fb INP INN OUTP OUTN VSS

* FEEDBACK
XRF1 OUTP INN VSS rppd w=2u l=15.82u b=0                 ; 2.07 kohm sets 33 dB at the middle code
XRF2 OUTN INP VSS rppd w=2u l=15.82u b=0
XCF1 OUTP INN cap_cmim w=66u l=66u m=1                   ; 6.5 pF: 5 MHz with the OTA's own pole at the noise
XCF2 OUTN INP cap_cmim w=66u l=66u m=1                   ; gain of the translated source, not Rf alone (10 MHz)

* RF RETURN
XCI1 INP VSS cap_cmim w=63u l=63u m=1                    ; 6 pF, 11 ohm at 2.44 GHz
XCI2 INN VSS cap_cmim w=63u l=63u m=1

* WIRE LOADS
XCW1 INP VSS cparasitic c=10f
XCW2 INN VSS cparasitic c=10f
XCW3 OUTP VSS cparasitic c=10f
XCW4 OUTN VSS cparasitic c=10f
.ends tia_fb
