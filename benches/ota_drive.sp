rxfe ota_drive: output current that each OTA output sources and sinks in its TIA before the gain compresses

.param rf_length=23.4u
VDD vdd 0 {vdd}
IIB vdd ib 10u

* TIA NETWORK
* Rf of 3 kohm from each output to the opposite input, Cf and Cin as in the ota_tia bench, the switch pair's
* source resistance across the inputs, and a DC differential input current standing for a zero-IF tone.
XRF1 bbp inn 0 rppd w=2u l={rf_length} b=0
XRF2 bbn inp 0 rppd w=2u l={rf_length} b=0
XCF1 bbp inn cap_cmim w=66u l=66u m=1
XCF2 bbn inp cap_cmim w=66u l=66u m=1
XCI1 inp 0 cap_cmim w=63u l=63u m=1
XCI2 inn 0 cap_cmim w=63u l=63u m=1
RSRC inp inn 1.15k
IIN inn input dc 0
VIN input inp dc 0

* OUTPUT CURRENT PROBES
VOP outp bbp dc 0
VON outn bbn dc 0

Xdut inp inn outp outn bbp bbn ib vdd 0 ota
CLP bbp 0 2p
CLN bbn 0 2p

.control
set noaskquit

* TRANSFER
* A positive input current drives OUTP up, so OUTP sources and OUTN sinks; a negative one does the reverse.
* The sweep steps around zero, where the large-signal transimpedance is undefined.
dc IIN -300.5u 300.5u 1u
let baseband = v(bbp) - v(bbn)
let slope = deriv(baseband)
meas dc small_signal_ohm find slope at=0.5u
let relative = baseband / (i(VIN) * small_signal_ohm)

* COMPRESSION
* The drive ends where the transimpedance, baseband voltage over input current, has fallen 1 dB below its
* small-signal value, as for the receiver's input compression point.
meas dc positive_edge when relative=0.891 fall=last
meas dc negative_edge when relative=0.891 rise=1
meas dc relative_at_drive find relative when i(VOP)=150u
let compression_150ua_db = -db(relative_at_drive)
echo "compression_150ua_db = $&compression_150ua_db"
meas dc outp_source find i(VOP) at=positive_edge
meas dc outn_sink_signed find i(VON) at=positive_edge
meas dc outn_source find i(VON) at=negative_edge
meas dc outp_sink_signed find i(VOP) at=negative_edge
let outp_source_ua = outp_source * 1e6
let outp_sink_ua = -outp_sink_signed * 1e6
let outn_source_ua = outn_source * 1e6
let outn_sink_ua = -outn_sink_signed * 1e6
echo "outp_source_ua = $&outp_source_ua"
echo "outp_sink_ua = $&outp_sink_ua"
echo "outn_source_ua = $&outn_source_ua"
echo "outn_sink_ua = $&outn_sink_ua"
compose drives values outp_source_ua outp_sink_ua outn_source_ua outn_sink_ua
let drive = vecmin(drives)
echo "drive_ua = $&drive"
.endc
.end
