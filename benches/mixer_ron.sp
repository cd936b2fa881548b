rxfe mixer: on-resistance of each switch at the LO-high gate level

* LO DRIVERS IDLE AT THEIR MEAN
VLOP lop_emf 0 0.6
VLON lon_emf 0 0.6
RLOP lop_emf lop 50
RLON lon_emf lon 50

* GATE BIAS
* The deck starts with switch P on and swaps the levels for switch N.
VGP vgp 0 {vdd+0.55}
VGN vgn 0 0

* TIA VIRTUAL GROUNDS AT THE COMMON MODE
VCM cm 0 {vdd/2}
VIFP cm ifp 0
VIFN cm ifn 0

* TEST CURRENT INTO THE RF NODE
* The on switch carries it to its IF source, so v(rf) per ampere is its resistance.
IRF 0 rf dc 0 ac 1

Xdut rf lop lon ifp ifn vgp vgn 0 mixer

.control
set noaskquit

* SWITCH P ON
op
let gate_on = v(vgp)
set gate_on = $&gate_on
echo "gate_p_on_v = $&v(xdut.gp)"
echo "rf_dc_p_on_v = $&v(rf)"
ac lin 1 1e6 1e6
let ron = real(v(rf))
set ron_p = $&ron
ac lin 1 2.44e9 2.44e9
let cap = 1e15 * imag(1/v(rf)) / (2*pi*2.44e9)
echo "rf_cap_p_on_ff = $&cap"

* SWITCH N ON
alter VGP dc = 0
alter VGN dc = $gate_on
op
echo "gate_n_on_v = $&v(xdut.gn)"
echo "rf_dc_n_on_v = $&v(rf)"
ac lin 1 1e6 1e6
let ron = real(v(rf))
set ron_n = $&ron
ac lin 1 2.44e9 2.44e9
let cap = 1e15 * imag(1/v(rf)) / (2*pi*2.44e9)
echo "rf_cap_n_on_ff = $&cap"

* FIGURES
let ron_p = $ron_p
let ron_n = $ron_n
let ron_max = (ron_p + ron_n + abs(ron_p - ron_n)) / 2
let ron_mismatch = 200 * abs(ron_p - ron_n) / (ron_p + ron_n)
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ron_max_ohm = $&ron_max"
echo "ron_mismatch_pct = $&ron_mismatch"
.endc
.end
