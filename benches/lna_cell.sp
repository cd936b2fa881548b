rxfe lna cell: input impedance at 2.44 GHz with lumped Lg and Ls and a fixed load at OUT

* INDUCTORS, Q = 10 AT 2.44 GHZ
* Lg 8.2 nH and Ls 0.3 nH as an ideal L with its series loss. Magic's netlist, finger by finger, has about
* 1.6 fF more gate capacitance a finger than the receiver's joined fingers, so its Lg is smaller here.
.param lg=8.2n ls=0.3n w0={2*3.14159265*2.44e9}
LG rfin lg_mid {lg}
RLG lg_mid in {w0*lg/10}
VLS src ls_probe 0
LS ls_probe ls_mid {ls}
RLS ls_mid 0 {w0*ls/10}

* SOURCE
VRF emf 0 dc 0 ac 1
RS emf rfin 50

* SUPPLY
VDD vdd 0 {vdd}

* BENCH-ONLY BIAS
* One-finger diode replicas of M1 (a hundredth) and M2 (a seventieth), each fed by a resistor, stand
* for the bias cell. VDB1 lets the deck step M1's gate for its transconductance.
XMB1 vb1_diode vb1_diode 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
RB1 vdd vb1_diode 48k
VDB1 vb1_diode vb1 0
XMB2 vb2 vb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
RB2 vb2 0 42k

* LOAD AT OUT
* The held-on switch (80 ohm, its on-resistance at tt) into the TIA input, whose 7.8 pF input capacitor
* holds the RF; 100 kohm sets the TIA common mode at VDD/2.
RON out ifp 80
CIF ifp 0 7.8p
RCM ifp cm 100k
VCM cm 0 {vdd/2}

Xdut in src out vb1 vb2 vdd 0 lna

.control
set noaskquit

* OPERATING POINT
op
let supply = -i(VDD) * 1e3
let source = i(VLS) * 1e3
echo "supply_current_ma = $&supply"
echo "source_current_ma = $&source"
echo "vb1_v = $&v(vb1)"
echo "vb2_v = $&v(vb2)"
echo "src_v = $&v(src)"
echo "mid_v = $&v(xdut.mid)"
echo "drain_v = $&v(xdut.drain)"
echo "casc_v = $&v(xdut.casc)"

* M1'S TRANSCONDUCTANCE
* Steps of 1 mV either way at VB1, which carries no DC current into the gate; M2's current hardly
* moves, so the change in the source current is M1's.
alter VDB1 dc = 1m
op
let step = v(vb1) - v(src)
set source_up = $&i(VLS)
set gate_up = $&step
alter VDB1 dc = -1m
op
let step = v(vb1) - v(src)
let gm1 = 1e3 * ($source_up - i(VLS)) / ($gate_up - step)
echo "m1_gm_ms = $&gm1"
alter VDB1 dc = 0

* INPUT IMPEDANCE
ac lin 1 2.44e9 2.44e9
let zin = v(rfin) / (-i(VRF))
let zin_re = real(zin)
let zin_im = imag(zin)
let s11 = db((zin - 50) / (zin + 50))
let gate_swing = abs(v(xdut.gate) - v(src)) / abs(v(rfin))
let out_swing = abs(v(out)) / abs(v(rfin))
echo "re_zin_ohm = $&zin_re"
echo "im_zin_ohm = $&zin_im"
echo "s11_db = $&s11"
echo "gate_source_over_input = $&gate_swing"
echo "out_over_input = $&out_swing"
.endc
.end
