.subckt gatebias VG VDD VSS

* DIVIDER
* A 25% LO idles a quarter of the way up, so the AC-coupled switch gates sit at 0.75 VDD. With the TIA
* inputs at VDD/2 an off switch then has VGS near 0 V and an on switch near 1.2 V.
XR1 VDD VG VSS rppd w=0.5u l=143.75u b=0                     $ 75 kohm, 4 uA: with the bias cell inside 0.2 mA
XR2 VG VSS VSS rppd w=0.5u l=431.25u b=0                     $ 225 kohm
XC VG VSS cap_cmim w=36.5u l=36.5u m=1                       $ 2 pF, holds VG against the gates' LO current

* WIRE LOADS
XCw1 VG VSS cparasitic c=20f
.ends gatebias
