rxfe baseband: TIA transimpedance, corner and output noise from the translated source resistance
.include circuits/rxfe.spice

.param code=8
.param rsource=1150
.include benches/supply.inc

* SOURCE
* The held-on switch and the LNA seen from baseband: a noiseless resistor across the TIA inputs, whose value
* the model bench takes from the lna bench's look-back admittance. Their noise is in the LNA figure.
RSRC ifp ifn {rsource} noisy=0
IBB ifn ifp dc 0 ac 1

* NOISE-GAIN DRIVE IN SERIES WITH THE OTA INPUTS
VNP ifp otap dc 0 ac 0
VNN ifn otan dc 0 ac 0

XCwp ifp 0 cparasitic c=10f
XCwn ifn 0 cparasitic c=10f
Xota otap otan bbp bbn bbp bbn ibota vdd 0 ota
Xfb ifp ifn bbp bbn 0 tia_fb
Xbias d0 d1 d2 d3 vb1 vb2 ibota ibq vdd 0 bias
CLP bbp 0 2p
CLN bbn 0 2p

* The Q channel's OTA is represented by its 10 uA reference diode.
XMBQ ibq ibq 0 0 sg13_lv_nmos w=8u l=4u ng=1

.control
set noaskquit
op
let cm = (v(bbp) + v(bbn)) / 2
echo "output_cm_v = $&cm"

* TRANSIMPEDANCE
* IBB drives +1 A into IFP and -1 A into IFN, a differential current of 2 A.
ac dec 40 1e3 1e9
let zt = (v(bbp) - v(bbn)) / 2
let zt_mag = abs(zt)
let zt_db = db(zt)
wrdata transimpedance.txt zt_mag
meas ac transimpedance_ohm find zt_mag at=1e3
meas ac transimpedance_1mhz_ohm find zt_mag at=1e6
let corner_level = transimpedance_ohm / sqrt(2)
meas ac corner_hz when zt_mag=corner_level fall=1

* NOISE GAIN AT DC
* Rf is taken as the transimpedance at 1 kHz, which falls short of the resistor only by the error of the
* OTA's loop gain (about 60 dB).
let noise_gain = 1 + 2 * transimpedance_ohm / @RSRC[resistance]
echo "noise_gain = $&noise_gain"

* OUTPUT NOISE
noise v(bbp, bbn) IBB lin 1 1e6 1e6 1
setplot noise1
let density = onoise_spectrum
echo "output_noise_1mhz = $&density"
print all > baseband_noise_summary.txt
noise v(bbp, bbn) IBB dec 10 1e4 1e8 1
setplot noise2
wrdata output_noise.txt onoise_spectrum

* NOISE GAIN AT 1 MHZ
* A differential source in series with the OTA inputs.
alter IBB acmag = 0
alter VNP acmag = 0.5
alter VNN acmag = -0.5
ac lin 1 1e6 1e6
let gain_1mhz = abs(v(bbp) - v(bbn))
echo "noise_gain_1mhz = $&gain_1mhz"
.endc
.end
