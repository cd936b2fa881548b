rxfe ota_tia: differential and common-mode loop gain of the OTA in its TIA by double injection

.param rf_length=23.4u cf_side=66u
VDD vdd 0 {vdd}
IIB vdd ib 10u

* TIA NETWORK
* Rf of 3 kohm from each output to the opposite input, Cf near 6.5 pF across it, 6 pF from each input
* to ground, and the switch pair's source resistance of 1.15 kohm across the inputs.
XRF1 bbp inn 0 rppd w=2u l={rf_length} b=0
XRF2 bbn inp 0 rppd w=2u l={rf_length} b=0
XCF1 bbp inn cap_cmim w={cf_side} l={cf_side} m=1
XCF2 bbn inp cap_cmim w={cf_side} l={cf_side} m=1
XCI1 inp 0 cap_cmim w=63u l=63u m=1
XCI2 inn 0 cap_cmim w=63u l=63u m=1
RSRC inp inn 1.15k

* LOOP BREAK AT THE OTA OUTPUTS
* Every loop passes here, the common-mode one through Rf as well as through CMP/CMN.
VTP bbp outp dc 0 ac 0
VTN bbn outn dc 0 ac 0
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0

Xdut inp inn outp outn bbp bbn ib vdd 0 ota
CLP bbp 0 2p
CLN bbn 0 2p

.control
set noaskquit
op
let cm = (v(bbp) + v(bbn)) / 2
let input_cm = (v(inp) + v(inn)) / 2
let supply = -i(vdd) * 1e6
echo "output_cm_v = $&cm"
echo "input_cm_v = $&input_cm"
echo "supply_ua = $&supply"

* DIFFERENTIAL LOOP
alter VTP acmag = 0.5
alter VTN acmag = -0.5
ac dec 40 1e3 20e9
let vx = v(outp) - v(outn)
let vy = v(bbp) - v(bbn)
wrdata dm_voltage.txt vx vy
alter VTP acmag = 0
alter VTN acmag = 0
alter ITP acmag = 0.5
alter ITN acmag = -0.5
ac dec 40 1e3 20e9
let ivt = i(VTP) - i(VTN)
wrdata dm_current.txt ivt
alter ITP acmag = 0
alter ITN acmag = 0

* COMMON-MODE LOOP
alter VTP acmag = 0.5
alter VTN acmag = 0.5
ac dec 40 1e3 20e9
let vx = v(outp) + v(outn)
let vy = v(bbp) + v(bbn)
wrdata cm_voltage.txt vx vy
alter VTP acmag = 0
alter VTN acmag = 0
alter ITP acmag = 0.5
alter ITN acmag = 0.5
ac dec 40 1e3 20e9
let ivt = i(VTP) + i(VTN)
wrdata cm_current.txt ivt
.endc
.end
