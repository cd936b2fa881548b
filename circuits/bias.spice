.subckt bias D0 D1 D2 D3 VB1 VB2 IBI IBQ VDD VSS

* CASCODE GATE
* Behind its cascode M1 sees only 0.25 V of drain voltage at ss_cold, and at L = 0.13 um its current
* depends on it. Every short diode below gets a cascode at the LNA's 0.78 VDD, so it sees M1's drain.
XRC1 VDD cas VSS rppd w=0.5u l=58.84u b=0                     $ 30 kohm, same ratio as the LNA divider
XRC2 cas VSS VSS rppd w=0.5u l=310.5u b=0                     $ 162 kohm, 6 uA: with the gate bias inside 0.2 mA
XCC cas VSS cap_cmim w=10u l=10u m=1                          $ 150 fF

* CORE A
* The resistor holds Vgs of a short device minus Vgs of a long one in weak inversion. That difference
* grows at ss and with temperature about as much as M1 needs to hold its gain, which neither a
* strong-inversion nor a weak-inversion constant-gm core does.
XMPA1 na1 na2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4            $ long, the copies sit at other drain voltages; 4 um leaves MNA2 its Vds at code 15
XMPA2 na2 na2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4
XMNA1 da1 na1 VSS VSS sg13_lv_nmos w=4u l=0.13u               $ one M1 finger at M1's current density
XMCA1 na1 cas da1 VSS sg13_lv_nmos w=4u l=0.13u
XMNA2 na2 na1 ra0 VSS sg13_lv_nmos w=160u l=4u ng=16          $ long and wide, weak inversion

* TRIM RESISTOR
XRA0 ra0 ra1 VSS rppd w=1u l=45.46u b=0                       $ 11.8 kohm, sets code 15
XRA1 ra1 ra2 VSS rppd w=1u l=4.356u b=0                       $ 1.13 kohm, segment 0
XRA2 ra2 ra3 VSS rppd w=1u l=8.712u b=0                       $ 2.27 kohm
XRA3 ra3 ra4 VSS rppd w=1u l=17.415u b=0                      $ 4.53 kohm
XRA4 ra4 VSS VSS rppd w=1u l=34.85u b=0                       $ 8 units
XMSW0 ra1 D0 ra2 VSS sg13_lv_nmos w=20u l=0.13u ng=4          $ on resistance a few percent of segment 0
XMSW1 ra2 D1 ra3 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMSW2 ra3 D2 ra4 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMSW3 ra4 D3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* START-UP A
XMSA1 sta VSS VDD VDD sg13_lv_pmos w=0.15u l=20u              $ weak pull-up, well under the core current
XMSA2 sta na1 VSS VSS sg13_lv_nmos w=2u l=2u                  $ holds sta near 0 V once the core runs
XMSA3 na2 sta na1 VSS sg13_lv_nmos w=1u l=0.5u                $ kick from PMOS diode into NMOS diode

* CORE C
* Core A with its code 8 resistance, the divisor of the squarer.
XMPC1 nc1 nc2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4
XMPC2 nc2 nc2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4
XMNC1 dc1 nc1 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMCC1 nc1 cas dc1 VSS sg13_lv_nmos w=4u l=0.13u
XMNC2 nc2 nc1 rc VSS sg13_lv_nmos w=160u l=4u ng=16
XRC rc VSS VSS rppd w=1u l=76.1u b=0                          $ 19.8 kohm, core A at code 8 with one switch

* START-UP C
XMSC1 stc VSS VDD VDD sg13_lv_pmos w=0.15u l=20u
XMSC2 stc nc1 VSS VSS sg13_lv_nmos w=2u l=2u
XMSC3 nc2 stc nc1 VSS sg13_lv_nmos w=1u l=0.5u

* SQUARER
* A resistor string shorted segment by segment moves core A only as 1/R, with steps far apart in dB.
* The replica takes core A squared over core C, so the string spans 2.4x for a 6x current range with
* steps near even in dB, and the code 8 current follows core C over the corners. The PMOS loop keeps
* each well on its own source to stay free of body effect.
XMPA4 nsa na2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4            $ core A
XMPA5 nsb na2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4
XMNS5 nsb nsb VSS VSS sg13_lv_nmos w=8u l=10u                 $ a fifth of the mirror, cascode gate
XMNS3 nsa nsb ns1 VSS sg13_lv_nmos w=40u l=10u ng=4           $ cascode, equal drains on both mirror sides
XMNS1 ns1 nsa VSS VSS sg13_lv_nmos w=40u l=10u ng=4           $ long, low drain voltage
XMNS4 nq2 nsb ns2 VSS sg13_lv_nmos w=40u l=10u ng=4
XMNS2 ns2 nsa VSS VSS sg13_lv_nmos w=40u l=10u ng=4           $ core A through the stack
XMPC4 nq3 nc2 VDD VDD sg13_lv_pmos w=32u l=4u ng=4            $ core C through the follower
XMQ1 nq1 nq1 VDD VDD sg13_lv_pmos w=320u l=1u ng=32           $ wide, weak inversion keeps the loop exponential
XMQ2 nq2 nq2 nq1 nq1 sg13_lv_pmos w=320u l=1u ng=32
XMQ3 VSS nq2 nq3 nq3 sg13_lv_pmos w=320u l=1u ng=32
XMQ4 rx nq3 VDD VDD sg13_lv_pmos w=320u l=1u ng=32            $ one unit, M1 near 1.35 mA at code 8

* VB1 REPLICA
* Tied as a diode, the replica's cascode sat in triode with its drain at VB1, so the replica ran at a Vds
* near VB1 while M1 runs at the cascode gate's 0.84 VDD less a Vgs. The M1 ratio then rose with VDD and fell
* with the code, and the trim's reach shrank at ff, 85 C and 1.32 V. A follower now drives VB1 from the
* cascode's drain, which lets the cascode saturate and hold the replica at M1's Vds.
XMNR1 dr VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u                $ one M1 finger, sets the M1 ratio
XMCR1 rx cas dr VSS sg13_lv_nmos w=1.6u l=0.13u               $ one cascode finger at M1's current
XMF VDD rx VB1 VSS sg13_lv_nmos w=20u l=2u ng=2               $ long, low Vt: rx sits a quarter volt above VB1, inside the squarer's room at 1.08 V
XMFB VB1 nb1 VSS VSS sg13_lv_nmos w=8u l=1u ng=2              $ 9 uA from core B, the follower's pull-down
XCX rx VSS cap_cmim w=73u l=73u m=1                           $ 8 pF, the loop's dominant pole; 1.2 or less of impedance peaking at code 15
XCB1 VB1 VSS cap_cmim w=14u l=14u m=1                         $ 0.3 pF, kept small so the follower's pole stays far out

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
XMNB3 VB2 nb1 VSS VSS sg13_lv_nmos w=14.2u l=1u ng=3          $ sets M2 near 1.8 mA at tt
XMPR2 VB2 VB2 VDD VDD sg13_lv_pmos w=5u l=0.13u               $ one 5 um finger of M2
XCB2 VB2 VDD cap_cmim w=30u l=30u m=1                         $ 1.35 pF to VDD, the reference of M2's gate
XMPB3 IBI nb2 VDD VDD sg13_lv_pmos w=9.2u l=2u ng=2            $ 10 uA into the I channel's OTA
XMPB4 IBQ nb2 VDD VDD sg13_lv_pmos w=9.2u l=2u ng=2            $ 10 uA into the Q channel's OTA

* WIRE LOADS
XCw1 na2 VSS cparasitic c=10f
XCw2 ra0 VSS cparasitic c=10f
XCw3 nb2 VSS cparasitic c=10f
XCw4 nq2 VSS cparasitic c=10f
XCw5 nq3 VSS cparasitic c=10f
XCw6 nq1 VSS cparasitic c=10f
XCw7 VB1 VSS cparasitic c=20f
XCw8 VB2 VSS cparasitic c=20f
XCw9 IBI VSS cparasitic c=20f
XCw13 IBQ VSS cparasitic c=20f
XCw10 nc2 VSS cparasitic c=10f
XCw11 cas VSS cparasitic c=10f
XCw14 rx VSS cparasitic c=10f
XCw12 nsa VSS cparasitic c=10f
.ends
