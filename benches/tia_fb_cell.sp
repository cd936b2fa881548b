rxfe tia_fb cell: each side's feedback resistance, capacitance and corner, and their difference

* Side P is OUTP to INN (Rf1, Cf1), side N is OUTN to INP (Rf2, Cf2). Both inputs are held at VDD/2, as
* the OTA's virtual grounds hold them, by 0 V sources whose currents are read; both outputs sit at VDD/2
* and one at a time carries the AC test voltage. Rf is 1/Re(Y) at 1 kHz, Cf is Im(Y)/w at 1 MHz, and the
* input's own capacitance (Cin with its wiring) is read with the outputs held and the input driven.
VCM cm 0 {vdd/2}
VINP cm inp 0
VINN cm inn 0
VOUTP outp 0 dc {vdd/2} ac 1
VOUTN outn 0 dc {vdd/2} ac 0

Xdut inp inn outp outn 0 tia_fb

* REFERENCE
* One rppd of w = 2 um and l = 24.6 um, the receiver's Rf before it was split into units, at the same
* corner and the same bias. It prints the end-contact check of the split: four 5.945 um units have three
* more pairs of contacts, so each is shorter than a quarter of 24.6 um.
VREF ref 0 dc {vdd/2} ac 1
VREFI cm refi 0
XREF ref refi 0 rppd w=2u l=24.6u b=0

.control
set noaskquit
op

* SIDE P
ac lin 1 1e3 1e3
let rf_ref = 1 / real(-i(vrefi))
set rf_ref = $&rf_ref
let rf_p = 1 / real(-i(vinn))
set rf_p = $&rf_p
ac lin 1 1e6 1e6
let cf_p = imag(-i(vinn)) / (2*pi*1e6)
set cf_p = $&cf_p
* cross: from the driven output to the other side's input, through the wiring
let cx_p = imag(-i(vinp)) / (2*pi*1e6)
set cx_p = $&cx_p

* SIDE N
alter @voutp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 1e3 1e3
let rf_n = 1 / real(-i(vinp))
set rf_n = $&rf_n
ac lin 1 1e6 1e6
let cf_n = imag(-i(vinp)) / (2*pi*1e6)
set cf_n = $&cf_n
let cx_n = imag(-i(vinn)) / (2*pi*1e6)
set cx_n = $&cx_n

* INPUTS
* An AC magnitude of -1 on VINN (cm to inn) puts +1 V on inn, so i(vinn) is the input's admittance; less
* Cf, the rest is Cin and the input's wiring to VSS and the other nets.
alter @voutn[acmag] = 0
alter @vinn[acmag] = -1
ac lin 1 1e6 1e6
let cin_inn = imag(i(vinn)) / (2*pi*1e6) - $cf_p
set cin_inn = $&cin_inn
alter @vinn[acmag] = 0
alter @vinp[acmag] = -1
ac lin 1 1e6 1e6
let cin_inp = imag(i(vinp)) / (2*pi*1e6) - $cf_n
set cin_inp = $&cin_inp

* FIGURES
* Each value was kept in a variable, because every analysis starts a plot of its own.
let rf_ref = $rf_ref
let rf_p = $rf_p
let rf_n = $rf_n
let cf_p = $cf_p
let cf_n = $cf_n
let cx_p = $cx_p
let cx_n = $cx_n
let cin_inn = $cin_inn
let cin_inp = $cin_inp
let corner_p = 1 / (2*pi*rf_p*cf_p)
let corner_n = 1 / (2*pi*rf_n*cf_n)
let rf_error = 100 * max(abs(rf_p - rf_ref), abs(rf_n - rf_ref)) / rf_ref
let rf_mismatch = 200 * abs(rf_p - rf_n) / (rf_p + rf_n)
let cf_mismatch = 200 * abs(cf_p - cf_n) / (cf_p + cf_n)
let corner_mismatch = 200 * abs(corner_p - corner_n) / (corner_p + corner_n)
let cf_p_pf = 1e12 * cf_p
let cf_n_pf = 1e12 * cf_n
let cross_p_ff = 1e15 * cx_p
let cross_n_ff = 1e15 * cx_n
let cin_inn_pf = 1e12 * cin_inn
let cin_inp_pf = 1e12 * cin_inp
let corner_p_mhz = 1e-6 * corner_p
let corner_n_mhz = 1e-6 * corner_n
echo "rf_ref_ohm = $&rf_ref"
echo "rf_p_ohm = $&rf_p"
echo "rf_n_ohm = $&rf_n"
echo "rf_error_pct = $&rf_error"
echo "rf_mismatch_pct = $&rf_mismatch"
echo "cf_p_pf = $&cf_p_pf"
echo "cf_n_pf = $&cf_n_pf"
echo "cf_mismatch_pct = $&cf_mismatch"
echo "cross_p_ff = $&cross_p_ff"
echo "cross_n_ff = $&cross_n_ff"
echo "corner_p_mhz = $&corner_p_mhz"
echo "corner_n_mhz = $&corner_n_mhz"
echo "corner_mismatch_pct = $&corner_mismatch"
echo "cin_inn_pf = $&cin_inn_pf"
echo "cin_inp_pf = $&cin_inp_pf"
.endc
.end
