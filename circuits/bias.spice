.subckt bias D0 D1 D2 D3 VB1 VB2 IBOTA VDD VSS

* CORE A
XMPA1 na1 na2 VDD VDD sg13_lv_pmos w=16u l=2u ng=4            $ wide for low Vsg at 1.08 V, long for low gds
XMPA2 na2 na2 VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMNA1 na1 na1 VSS VSS sg13_lv_nmos w=2u l=2u                  $ narrow, strong inversion so current goes as 1/R^1.5
XMNA2 na2 na1 ra0 VSS sg13_lv_nmos w=8u l=2u ng=4             $ K = 4

* TRIM RESISTOR
XRA0 ra0 ra1 VSS rppd w=2u l=75.7u b=0                        $ fixed part, sets code 15
XRA1 ra1 ra2 VSS rppd w=2u l=10.84u b=0                       $ segment 0
XRA2 ra2 ra3 VSS rppd w=2u l=21.95u b=0                       $ segment 1
XRA3 ra3 ra4 VSS rppd w=2u l=44.2u b=0                        $ segment 2
XRA4 ra4 VSS VSS rppd w=2u l=86.24u b=0                       $ segment 3
XMSW0 ra1 D0 ra2 VSS sg13_lv_nmos w=10u l=0.13u ng=2          $ on resistance under a tenth of segment 0
XMSW1 ra2 D1 ra3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMSW2 ra3 D2 ra4 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMSW3 ra4 D3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* START-UP A
XMSA1 sta VSS VDD VDD sg13_lv_pmos w=0.15u l=20u              $ weak pull-up, well under the core current at code 0
XMSA2 sta na1 VSS VSS sg13_lv_nmos w=2u l=2u                  $ same density as MNA1, holds sta near 0 V
XMSA3 na2 sta na1 VSS sg13_lv_nmos w=1u l=0.5u                $ kick from PMOS diode into NMOS diode

* SQUARER
* The gm of M1 grows only as its current to about 0.65, so a plain mirror makes
* the top trim steps too coarse. The replica takes roughly core A squared over
* core B, which makes gm1 go as about 1/R^1.3 over the trim range.
XMPA4 nq2 na2 VDD VDD sg13_lv_pmos w=8u l=2u ng=2             $ half of core A current
XMQ1 nq1 nq1 VSS VSS sg13_lv_nmos w=80u l=1u ng=8             $ wide, weak inversion keeps the loop near exponential
XMQ2 nq2 nq2 nq1 VSS sg13_lv_nmos w=80u l=1u ng=8
XMQ3 VDD nq2 nq3 VSS sg13_lv_nmos w=80u l=1u ng=8
XMNB4 nq3 nb1 VSS VSS sg13_lv_nmos w=4u l=1u                  $ half of core B current as divisor
XMQ4 nq4 nq3 VSS VSS sg13_lv_nmos w=240u l=1u ng=24           $ three loop units, sets M1 near 1.25 mA at code 8
XMPQ1 nq4 nq4 VDD VDD sg13_lv_pmos w=16u l=1u ng=4
XMPQ2 VB1 nq4 VDD VDD sg13_lv_pmos w=16u l=1u ng=4            $ 1:1 to the replica

* VB1 REPLICA
XMNR1 VB1 VB1 VSS VSS sg13_lv_nmos w=5.88u l=0.13u ng=2       $ M1 at 1.25 mA behind its cascode
XCB1 VB1 VSS cap_cmim w=30u l=30u m=1                         $ 1.35 pF, shunts RF from M1's gate

* CORE B
XMPB1 nb1 nb2 VDD VDD sg13_lv_pmos w=8u l=2u ng=2             $ long for low gds
XMPB2 nb2 nb2 VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMNB1 nb1 nb1 VSS VSS sg13_lv_nmos w=8u l=1u ng=2             $ 4 um units shared by the mirrors below
XMNB2 nb2 nb1 rb VSS sg13_lv_nmos w=32u l=1u ng=8             $ K = 4
XRB rb VSS VSS rppd w=2u l=60u b=0                            $ about 9 uA per branch at tt

* START-UP B
XMSB1 stb VSS VDD VDD sg13_lv_pmos w=0.15u l=20u
XMSB2 stb nb1 VSS VSS sg13_lv_nmos w=4u l=1u
XMSB3 nb2 stb nb1 VSS sg13_lv_nmos w=1u l=0.5u

* VB2 AND IBOTA
XMNB3 VB2 nb1 VSS VSS sg13_lv_nmos w=11.7u l=1u ng=3          $ sets M2 near 0.7 mA at tt
XMPR2 VB2 VB2 VDD VDD sg13_lv_pmos w=5u l=0.13u               $ one 5 um finger of M2
XCB2 VB2 VDD cap_cmim w=30u l=30u m=1                         $ 1.35 pF to VDD, the reference of M2's gate
XMPB3 IBOTA nb2 VDD VDD sg13_lv_pmos w=46u l=2u ng=10         $ 50 uA into the OTA

* WIRE LOADS
XCw1 na2 VSS cparasitic c=10f
XCw2 ra0 VSS cparasitic c=10f
XCw3 nb2 VSS cparasitic c=10f
XCw4 nq2 VSS cparasitic c=10f
XCw5 nq3 VSS cparasitic c=10f
XCw6 nq4 VSS cparasitic c=10f
XCw7 VB1 VSS cparasitic c=20f
XCw8 VB2 VSS cparasitic c=20f
XCw9 IBOTA VSS cparasitic c=20f
.ends
