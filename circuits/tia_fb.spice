.subckt tia_fb INP INN OUTP OUTN VSS

* FEEDBACK
XRF1 OUTP INN VSS rppd w=2u l=15.82u b=0                 ; 2.07 kohm sets 33 dB at the middle code
XRF2 OUTN INP VSS rppd w=2u l=15.82u b=0
XCF1A OUTP INN cap_cmim w=71.6u l=71.6u m=1              ; 7.7 pF, two a side for a 5 MHz corner with Rf
XCF1B OUTP INN cap_cmim w=71.6u l=71.6u m=1              ; the kit's MIM holds at most 8 pF a device
XCF2A OUTN INP cap_cmim w=71.6u l=71.6u m=1
XCF2B OUTN INP cap_cmim w=71.6u l=71.6u m=1

* RF RETURN
XCI1 INP VSS cap_cmim w=63u l=63u m=1                    ; 6 pF, 11 ohm at 2.44 GHz
XCI2 INN VSS cap_cmim w=63u l=63u m=1

* WIRE LOADS
XCW1 INP VSS cparasitic c=10f
XCW2 INN VSS cparasitic c=10f
XCW3 OUTP VSS cparasitic c=10f
XCW4 OUTN VSS cparasitic c=10f
.ends tia_fb
