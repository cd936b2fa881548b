.subckt tia_fb INP INN OUTP OUTN VSS

* FEEDBACK
* Each Rf is four units in series, interdigitated with the other side's in the layout. The units are
* written out because LVS compares the joined length; 5.945 um a unit, with the three extra pairs of end
* contacts, gives the 3.21 kohm (tt) of one 24.6 um device within 0.03%.
XRF1A OUTP RF1A VSS rppd w=2u l=5.945u b=0             ; 3.16 kohm a side sets 33 dB at the middle code with the 25% LO
XRF1B RF1A RF1B VSS rppd w=2u l=5.945u b=0
XRF1C RF1B RF1C VSS rppd w=2u l=5.945u b=0
XRF1D RF1C INN VSS rppd w=2u l=5.945u b=0
XRF2A OUTN RF2A VSS rppd w=2u l=5.945u b=0
XRF2B RF2A RF2B VSS rppd w=2u l=5.945u b=0
XRF2C RF2B RF2C VSS rppd w=2u l=5.945u b=0
XRF2D RF2C INP VSS rppd w=2u l=5.945u b=0
XCF1A OUTP INN cap_cmim w=52.3u l=52.3u m=1              ; 8.2 pF in two units, each under the kit's 8 pF:
XCF1B OUTP INN cap_cmim w=52.3u l=52.3u m=1              ; 5 MHz with the OTA's own pole at the noise gain
XCF2A OUTN INP cap_cmim w=52.3u l=52.3u m=1              ; of the 1.15 kohm source, not Rf alone (6.1 MHz)
XCF2B OUTN INP cap_cmim w=52.3u l=52.3u m=1

* RF RETURN
* Large for the differential loop while the LO is stopped: with no switch on, Cin against Cf alone sets the
* feedback factor above 10 MHz.
XCI1 INP VSS cap_cmim w=72u l=72u m=1                    ; 7.8 pF, 8.4 ohm at 2.44 GHz
XCI2 INN VSS cap_cmim w=72u l=72u m=1
.ends tia_fb
