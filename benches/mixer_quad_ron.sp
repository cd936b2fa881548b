rxfe mixer_quad: on-resistance of each of the four switches at the LO-high gate level

* LO DRIVERS IDLE AT THEIR MEAN
VLO0 lo0_emf 0 0.6
VLO90 lo90_emf 0 0.6
VLO180 lo180_emf 0 0.6
VLO270 lo270_emf 0 0.6
RLO0 lo0_emf lo0 50
RLO90 lo90_emf lo90 50
RLO180 lo180_emf lo180 50
RLO270 lo270_emf lo270 50

* GATE BIAS
* One switch on, the other three off. The deck starts with I+ on and moves the on level from switch to switch.
VG0 vg0 0 {vdd+0.55}
VG90 vg90 0 0
VG180 vg180 0 0
VG270 vg270 0 0

* TIA VIRTUAL GROUNDS AT THE COMMON MODE
VCM cm 0 {vdd/2}
VIFIP cm ifip 0
VIFIN cm ifin 0
VIFQP cm ifqp 0
VIFQN cm ifqn 0

* TEST CURRENT INTO THE RF NODE
* The on switch carries it to its IF source, so v(rf) per ampere is its resistance, wiring included.
IRF 0 rf dc 0 ac 1

Xdut rf lo0 lo90 lo180 lo270 ifip ifin ifqp ifqn vg0 vg90 vg180 vg270 0 mixer_quad

.control
set noaskquit

* I+ ON (G0)
op
let gate_on = v(vg0)
set gate_on = $&gate_on
echo "gate_on_v = $&gate_on"
echo "gate_ip_on_v = $&v(xdut.g0)"
ac lin 1 1e6 1e6
let ron = real(v(rf))
set ron_ip = $&ron

* Q+ ON (G90)
alter VG0 dc = 0
alter VG90 dc = $gate_on
op
echo "gate_qp_on_v = $&v(xdut.g90)"
ac lin 1 1e6 1e6
let ron = real(v(rf))
set ron_qp = $&ron

* I- ON (G180)
alter VG90 dc = 0
alter VG180 dc = $gate_on
op
echo "gate_in_on_v = $&v(xdut.g180)"
ac lin 1 1e6 1e6
let ron = real(v(rf))
set ron_in = $&ron

* Q- ON (G270)
alter VG180 dc = 0
alter VG270 dc = $gate_on
op
echo "gate_qn_on_v = $&v(xdut.g270)"
ac lin 1 1e6 1e6
let ron = real(v(rf))
set ron_qn = $&ron

* FIGURES
let ron = vector(4)
let ron[0] = $ron_ip
let ron[1] = $ron_qp
let ron[2] = $ron_in
let ron[3] = $ron_qn
let ron_mean = mean(ron)
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_spread = 100 * (ron_max - ron_min) / ron_mean
echo "ron_ip_ohm = $ron_ip"
echo "ron_qp_ohm = $ron_qp"
echo "ron_in_ohm = $ron_in"
echo "ron_qn_ohm = $ron_qn"
echo "ron_mean_ohm = $&ron_mean"
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_pct = $&ron_spread"
.endc
.end
