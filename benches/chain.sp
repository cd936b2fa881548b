rxfe chain: zero-IF conversion gain of both channels in three phases, supply currents and switch stress
.include circuits/rxfe.spice

.param code=8
.param phase=0
.param prf_dbm=-50
.include benches/supply.inc
.include benches/tone_lo.inc

* RECEIVER, TIED AS RXFE TIES IT
* Each block's supply, each switch output and each OTA output comes through its own meter.
Xdut rfin lo0 lo90 lo180 lo270
+ outip outin bbip bbin bbip bbin swip swin ifip ifin
+ outqp outqn bbqp bbqn bbqp bbqn swqp swqn ifqp ifqn
+ vg vg vg vg vg d0 d1 d2 d3 vddl vddi vddq vddb vddg 0 rxfe_core
VML vdd vddl 0
VMI vdd vddi 0
VMQ vdd vddq 0
VMB vdd vddb 0
VMG vdd vddg 0
VMIP swip ifip 0
VMIN swin ifin 0
VMQP swqp ifqp 0
VMQN swqn ifqn 0
VOIP outip bbip 0
VOIN outin bbin 0
VOQP outqp bbqp 0
VOQN outqn bbqn 0
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

* SOLVER
* Options stand on a .options line because reset drops those set in the control block. The integration is
* ngspice's default, trapezoidal with reltol 1e-3. KLU takes about 0.85 of Sparse's time on this matrix
* with the same iterations and results; this deck has no .noise, which KLU breaks.
.options klu

.control
set noaskquit
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.rf) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vg)
+ v(xdut.xquad.g0) v(xdut.xquad.g180) v(xdut.xquad.g90) v(xdut.xquad.g270)
+ i(VDD) i(VML) i(VMI) i(VMQ) i(VMB) i(VMG) i(VMIP) i(VMIN) i(VMQP) i(VMQN) i(VOIP) i(VOIN) i(VOQP) i(VOQN)
let stop = 300e-9
let start = stop - 20/2.44e9
let early_stop = stop - 50e-9
let early_start = early_stop - 20/2.44e9

* STEP CEILING
* The LO sources' eight breakpoints a period set most time points, and each restarts the step small, so the
* ceiling only thins the points between edges. Against 4 ps, 10 ps moved the I gain by +0.0075, +0.0197 and
* +0.0182 dB at tt, ss_cold and ss_hot (Q by at most 0.0087 dB), kept chain_settling at 0.0156 dB or less,
* and takes 49,800 points a phase against 93,700. At 8 and 12 ps the gain moved by 0.022 and 0.021 dB.

foreach ph 0 120 240
  alterparam phase = $ph
  reset
  tran 2p $&stop 0 10p

  * BASEBAND
  let baseband_i = v(bbip) - v(bbin)
  let baseband_q = v(bbqp) - v(bbqn)
  meas tran bbi_$ph avg baseband_i from=$&start to=$&stop
  meas tran bbq_$ph avg baseband_q from=$&start to=$&stop
  meas tran bbi_early_$ph avg baseband_i from=$&early_start to=$&early_stop
  meas tran bbq_early_$ph avg baseband_q from=$&early_start to=$&early_stop
  let output_cm_i = (v(bbip) + v(bbin)) / 2
  let output_cm_q = (v(bbqp) + v(bbqn)) / 2
  meas tran output_cm_i_$ph avg output_cm_i from=$&start to=$&stop
  meas tran output_cm_q_$ph avg output_cm_q from=$&start to=$&stop

  * STAGES
  * The RF current into the switches is the fundamental of the four switch currents, projected on the
  * LO's cosine and sine. The OTA output currents and the outputs' extremes show the TIA's headroom.
  let rf = i(VMIP) + i(VMIN) + i(VMQP) + i(VMQN)
  let rf_cos = rf * cos(2 * pi * 2.44e9 * time) * 2
  let rf_sin = rf * sin(2 * pi * 2.44e9 * time) * 2
  meas tran rf_cos_$ph avg rf_cos from=$&start to=$&stop
  meas tran rf_sin_$ph avg rf_sin from=$&start to=$&stop
  meas tran ota_out_ip_$ph avg i(VOIP) from=$&start to=$&stop
  meas tran ota_out_in_$ph avg i(VOIN) from=$&start to=$&stop
  meas tran ota_out_qp_$ph avg i(VOQP) from=$&start to=$&stop
  meas tran ota_out_qn_$ph avg i(VOQN) from=$&start to=$&stop
  meas tran out_max_ip_$ph max v(bbip) from=$&start to=$&stop
  meas tran out_max_in_$ph max v(bbin) from=$&start to=$&stop
  meas tran out_max_qp_$ph max v(bbqp) from=$&start to=$&stop
  meas tran out_max_qn_$ph max v(bbqn) from=$&start to=$&stop
  meas tran out_min_ip_$ph min v(bbip) from=$&start to=$&stop
  meas tran out_min_in_$ph min v(bbin) from=$&start to=$&stop
  meas tran out_min_qp_$ph min v(bbqp) from=$&start to=$&stop
  meas tran out_min_qn_$ph min v(bbqn) from=$&start to=$&stop

  * SUPPLY
  meas tran supply avg i(VDD) from=100n to=$&stop
  meas tran lna avg i(VML) from=100n to=$&stop
  meas tran ota_i avg i(VMI) from=100n to=$&stop
  meas tran ota_q avg i(VMQ) from=100n to=$&stop
  meas tran bias avg i(VMB) from=100n to=$&stop
  meas tran gatebias avg i(VMG) from=100n to=$&stop
  let power = -supply * @VDD[dc] * 1e3
  let lna_ma = lna * 1e3
  let ota_i_ma = ota_i * 1e3
  let ota_q_ma = ota_q * 1e3
  let bias_ma = bias * 1e3
  let gatebias_ma = gatebias * 1e3
  echo "power_mw_$ph = $&power"
  echo "lna_ma_$ph = $&lna_ma"
  echo "ota_i_ma_$ph = $&ota_i_ma"
  echo "ota_q_ma_$ph = $&ota_q_ma"
  echo "bias_ma_$ph = $&bias_ma"
  echo "gatebias_ma_$ph = $&gatebias_ma"

  * SWITCH STRESS AND GATE LEVELS
  * Source at the common RF node, drain at the switch's own IF node.
  let gs_ip = v(xdut.xquad.g0) - v(xdut.rf)
  let gs_in = v(xdut.xquad.g180) - v(xdut.rf)
  let gs_qp = v(xdut.xquad.g90) - v(xdut.rf)
  let gs_qn = v(xdut.xquad.g270) - v(xdut.rf)
  let gd_ip = v(xdut.xquad.g0) - v(ifip)
  let gd_in = v(xdut.xquad.g180) - v(ifin)
  let gd_qp = v(xdut.xquad.g90) - v(ifqp)
  let gd_qn = v(xdut.xquad.g270) - v(ifqn)
  meas tran vgs_ip_$ph max gs_ip
  meas tran vgs_in_$ph max gs_in
  meas tran vgs_qp_$ph max gs_qp
  meas tran vgs_qn_$ph max gs_qn
  meas tran vgd_ip_$ph max gd_ip
  meas tran vgd_in_$ph max gd_in
  meas tran vgd_qp_$ph max gd_qp
  meas tran vgd_qn_$ph max gd_qn
  meas tran gate_high_$ph max v(xdut.xquad.g0) from=$&start to=$&stop
  meas tran gate_low_$ph min v(xdut.xquad.g0) from=$&start to=$&stop
  meas tran gate_bias_$ph avg v(vg) from=$&start to=$&stop
end

let tone = @VRF[sin]
let input_amplitude = tone[1] / 2
let supply_v = @VDD[dc]
echo "input_amplitude_v = $&input_amplitude"
echo "supply_v = $&supply_v"
.endc
.end
