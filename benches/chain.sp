rxfe chain: zero-IF conversion gain in three phases, supply power and switch stress
.include circuits/rxfe.spice

.param code=8
.param phase=0
.param prf_dbm=-50
.include benches/supply.inc
.include benches/tone_lo.inc

Xdut rfin lop lon bbp bbn d0 d1 d2 d3 vdd 0 rxfe
CLP bbp 0 2p
CLN bbn 0 2p

.control
set noaskquit
option method=gear reltol=1e-4
save v(bbp) v(bbn) i(VDD) v(xdut.xcore.rf) v(xdut.ifp) v(xdut.ifn) v(xdut.xcore.xmix.gp) v(xdut.xcore.xmix.gn)
let stop = 400e-9
let start = stop - 20/2.44e9
let early_stop = stop - 50e-9
let early_start = early_stop - 20/2.44e9

foreach ph 0 120 240
  alterparam phase = $ph
  reset
  tran 2p $&stop 0 4p
  let baseband = v(bbp) - v(bbn)
  let gs_p = v(xdut.xcore.xmix.gp) - v(xdut.xcore.rf)
  let gs_n = v(xdut.xcore.xmix.gn) - v(xdut.xcore.rf)
  let gd_p = v(xdut.xcore.xmix.gp) - v(xdut.ifp)
  let gd_n = v(xdut.xcore.xmix.gn) - v(xdut.ifn)
  meas tran bb_$ph avg baseband from=$&start to=$&stop
  meas tran bb_early_$ph avg baseband from=$&early_start to=$&early_stop
  meas tran supply avg i(VDD) from=100n to=$&stop
  let power = -supply * @VDD[dc] * 1e3
  echo "power_mw_$ph = $&power"
  meas tran vgs_p_$ph max gs_p
  meas tran vgs_n_$ph max gs_n
  meas tran vgd_p_$ph max gd_p
  meas tran vgd_n_$ph max gd_n
end

let tone = @VRF[sin]
let input_amplitude = tone[1] / 2
echo "input_amplitude_v = $&input_amplitude"
.endc
.end
