rxfe ota_open: open-loop differential gain and input noise of the OTA alone with 2 pF loads

VDD vdd 0 {vdd}

* INPUT DRIVE
* Both inputs sit at VDD/2, the common mode that the TIA gives them. The test signal goes into INP alone,
* so the noise referred to VSP is the differential input noise. The source resistors are noiseless.
VCM cm 0 {vdd/2}
VSP sigp cm dc 0 ac 1
RSP sigp inp 200 noisy=0
RSN cm inn 200 noisy=0

* BIAS
* An ideal 10 uA source from VDD stands in for the bias cell's output, because this bench tests the OTA
* alone. It is drawn from VDD, so the supply current includes it.
IIB vdd ib 10u

* OTA AND LOADS
* The sense inputs follow the outputs as in the receiver, so the common-mode loop is closed.
Xdut inp inn outp outn outp outn ib vdd 0 ota
CLP outp 0 2p
CLN outn 0 2p

.control
set noaskquit

* OPERATING POINT
op
let output_cm = (v(outp) + v(outn)) / 2
let first_stage = (v(xdut.x1) + v(xdut.x2)) / 2
let tail = v(xdut.tail)
let bias = v(ib)
let supply = -i(vdd) * 1e6
echo "output_cm_v = $&output_cm"
echo "first_stage_v = $&first_stage"
echo "tail_v = $&tail"
echo "ib_v = $&bias"
echo "supply_ua = $&supply"

* OPEN-LOOP GAIN
ac dec 40 10 10e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
let first_db = db((v(xdut.x1) - v(xdut.x2)) / (v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=100
meas ac first_stage_gain_db find first_db at=100
meas ac gain_1meg_db find gain_db at=1e6

* The nulling resistor's zero flattens the gain above a few tens of MHz, so the unity crossing lies well
* above the gain-bandwidth product read at 1 MHz.
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf_deg find phase_deg when gain_db=0 fall=1
let ugf_mhz = ugf_hz / 1e6
let gbw_mhz = 10^(gain_1meg_db / 20)
echo "ugf_mhz = $&ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"

* INPUT NOISE
noise v(outp, outn) VSP lin 1 1meg 1meg
setplot noise1
let input_noise = inoise_spectrum * 1e9
echo "input_noise_nv = $&input_noise"
.endc
.end
