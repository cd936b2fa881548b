.subckt tia_fb INP INN OUTP OUTN VSS

* FEEDBACK
XRF1 OUTP INN VSS rppd w=2u l=24.6u b=0                  ; 3.16 kohm sets 33 dB at the middle code with the 25% LO
XRF2 OUTN INP VSS rppd w=2u l=24.6u b=0
XCF1A OUTP INN cap_cmim w=52.3u l=52.3u m=1              ; 8.2 pF in two units, each under the kit's 8 pF:
XCF1B OUTP INN cap_cmim w=52.3u l=52.3u m=1              ; 5 MHz with the OTA's own pole at the noise gain
XCF2A OUTN INP cap_cmim w=52.3u l=52.3u m=1              ; of the 1.15 kohm source, not Rf alone (6.1 MHz)
XCF2B OUTN INP cap_cmim w=52.3u l=52.3u m=1

* RF RETURN
XCI1 INP VSS cap_cmim w=63u l=63u m=1                    ; 6 pF, 11 ohm at 2.44 GHz
XCI2 INN VSS cap_cmim w=63u l=63u m=1

* WIRE LOADS
XCW1 INP VSS cparasitic c=10f
XCW2 INN VSS cparasitic c=10f
XCW3 OUTP VSS cparasitic c=10f
XCW4 OUTN VSS cparasitic c=10f
.ends tia_fb
