rxfe quad: commutation factors of the switch quad alone, with the real four-phase LO
* The model's two commutation factors at the corner: the RF current into the four switches with the LO
* running over that with I+ held on and the other three off (k_rf), and the I channel's baseband current per
* RF current amplitude with the LO running (k_bb, in place of sqrt(2)/pi). rxfe/quad.py reads them.

.param code=8
.param phase=0
.param prf_dbm=-50
.param held=0
.include benches/supply.inc
.include benches/tone_lo.inc

* LNA SIDE, NORTON EQUIVALENT
* source_c in series with source_r || source_p, fitted by rxfe/quad.py to the impedance that the held-on
* switch sees back into the common node in the lna bench at 1, 3 and 5 times the LO frequency: the LNA with
* its Cc, and the three off switches, which the quad here has too (counted twice, they move k_rf * k_bb by
* 0.13% at tt). The RF current drives the inner node, as the LNA's drain current drives Rd and Cc. Its
* phase follows the tone of tone_lo.inc, whose own source (VRF into rfin) is idle.
.param source_c=9.9p
.param source_r=94
.param source_p=0.51p
.param norton_a=50u
IRF 0 drain dc 0 ac 1 sin(0 {norton_a} {freq} 0 0 {phase})
RSRC drain 0 {source_r}
CSRCP drain 0 {source_p}
CSRC drain rf {source_c}

* GATE BIAS
* Running: every gate at VG = 0.75 VDD through its port. Held (held=1): I+ at the LO-high gate level and the
* other three at the LO-low level, as in held_switch.inc; the LO sources sit at their mean (0.3 V) at the
* operating point.
VG0 vg0 0 {0.75*vdd + held*0.875}
VG90 vg90 0 {0.75*vdd - held*0.3}
VG180 vg180 0 {0.75*vdd - held*0.3}
VG270 vg270 0 {0.75*vdd - held*0.3}

* QUAD, SWITCH CURRENT METERS AND ITS NEXT STAGE
Xquad rf lo0 lo90 lo180 lo270 swip swin swqp swqn vg0 vg90 vg180 vg270 0 mixer_quad
VMIP swip ifip 0
VMIN swin ifin 0
VMQP swqp ifqp 0
VMQN swqn ifqn 0
XCwip ifip 0 cparasitic c=10f
XCwin ifin 0 cparasitic c=10f
XCwqp ifqp 0 cparasitic c=10f
XCwqn ifqn 0 cparasitic c=10f
Xotai ifip ifin bbip bbin bbip bbin ibi vdd 0 ota
Xfbi ifip ifin bbip bbin 0 tia_fb
Xotaq ifqp ifqn bbqp bbqn bbqp bbqn ibq vdd 0 ota
Xfbq ifqp ifqn bbqp bbqn 0 tia_fb
Xbias d0 d1 d2 d3 vb1 vb2 ibi ibq vdd 0 bias
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

* BASEBAND SHORT
* The TIAs settle with Rf Cf and the OTA's bandwidth (tau near 30 ns): until their outputs have charged, the
* IF nodes carry a baseband voltage that the switches translate back to RF. 100 nH across each channel's IF
* nodes takes the DC baseband current instead, within a few ns, and is 1.5 kohm at the LO frequency against
* Cin's 8.4 ohm. The switch currents are then the quad's Norton currents into a baseband short; the baseband
* bench's transimpedance, driven from the translated source resistance, takes it from there.
LBBI ifip ifin 100n
LBBQ ifqp ifqn 100n

* LIVE-STATE HINTS
* As in the lna bench, with them the operating points converge directly at every corner, without gmin
* stepping. The cold corners need the hints on nb2 and on the OTAs' first-stage outputs.
.nodeset v(xbias.na1)=0.46 v(xbias.na2)={vdd-0.53}
.nodeset v(xbias.nc1)=0.46 v(xbias.nc2)={vdd-0.53}
.nodeset v(xbias.nb1)=0.3 v(xbias.nb2)={1.2*vdd-0.8} v(xbias.rx)=0.75
.nodeset v(xbias.nq1)={vdd-0.35} v(xbias.nq2)={vdd-0.7} v(xbias.nq3)={vdd-0.35}
.nodeset v(xbias.nsa)=0.33 v(xbias.nsb)=0.56 v(vb1)=0.5
.nodeset v(xbias.ra0)=0.25 v(xbias.rc)=0.25 v(xbias.rb)=0.07 v(xbias.cas)={0.84*vdd}
.nodeset v(bbip)={vdd/2} v(bbin)={vdd/2} v(xotai.cmfb)={vdd-0.72}
.nodeset v(bbqp)={vdd/2} v(bbqn)={vdd/2} v(xotaq.cmfb)={vdd-0.72}
.nodeset v(xotai.x1)={vdd-0.45} v(xotai.x2)={vdd-0.45}
.nodeset v(xotaq.x1)={vdd-0.45} v(xotaq.x2)={vdd-0.45}

* SOLVER
* Options stand on a .options line because reset drops those set in the control block. The integration is
* ngspice's default, trapezoidal with reltol 1e-3. KLU gives the same figures as Sparse here at about 0.85
* of its time; this deck has no .noise, which KLU breaks.
.options klu

.control
set noaskquit
save i(VMIP) i(VMIN) i(VMQP) i(VMQN)
let stop = 20e-9
let start = stop - 10/2.44e9
let early_stop = start
let early_start = early_stop - 10/2.44e9

* HELD: I+ ON, THE OTHER THREE OFF, SMALL SIGNAL
* The RF current into the four switches per ampere of the Norton source, and the IF nodes' common mode,
* which shows that the OTAs and their bias started.
alterparam held = 1
reset
op
let if_cm = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn)) / 4
let supply_v = @VDD[dc]
echo "if_cm_v = $&if_cm"
echo "supply_v = $&supply_v"
ac lin 1 2.44e9 2.44e9
let held = abs(i(VMIP) + i(VMIN) + i(VMQP) + i(VMQN))
echo "held_rf_per_norton = $&held"
alterparam held = 0

* LO RUNNING, TONE IN THREE PHASES
* The RF current is the fundamental of the four switch currents together, projected on the LO's cosine and
* sine; each channel's baseband current is its pair's difference, averaged. The last 10 LO periods are read,
* and the 10 before them show the settling. The gates' mean level settles through 10 kohm and 1 pF; 20 ns
* reads k_rf * k_bb within 0.04% of a 41 ns run at tt and at ff_cold. Against a 4 ps step ceiling,
* 6 ps moves k_rf * k_bb by 0.1% at tt in 0.7 of the time; 8 ps saves only another 0.05 of it.
foreach ph 0 120 240
  alterparam phase = $ph
  reset
  tran 2p $&stop 0 6p
  let rf = i(VMIP) + i(VMIN) + i(VMQP) + i(VMQN)
  let rf_cos = rf * cos(2 * pi * 2.44e9 * time) * 2
  let rf_sin = rf * sin(2 * pi * 2.44e9 * time) * 2
  let idc = i(VMIP) - i(VMIN)
  let qdc = i(VMQP) - i(VMQN)
  meas tran rf_cos_$ph avg rf_cos from=$&start to=$&stop
  meas tran rf_sin_$ph avg rf_sin from=$&start to=$&stop
  meas tran idc_$ph avg idc from=$&start to=$&stop
  meas tran qdc_$ph avg qdc from=$&start to=$&stop
  meas tran rf_cos_early_$ph avg rf_cos from=$&early_start to=$&early_stop
  meas tran rf_sin_early_$ph avg rf_sin from=$&early_start to=$&early_stop
  meas tran idc_early_$ph avg idc from=$&early_start to=$&early_stop
  meas tran qdc_early_$ph avg qdc from=$&early_start to=$&early_stop
end

let tone = @IRF[sin]
let norton = tone[1]
echo "norton_amplitude_a = $&norton"
.endc
.end
