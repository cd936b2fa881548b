rxfe commutation: switch currents in the commutating receiver, against the model's held-switch figures
.include circuits/rxfe.spice

.param code=8
.param phase=0
.param prf_dbm=-50
.param inject=0
.include benches/supply.inc
.include benches/tone_lo.inc

* SWITCH CURRENT METERS AND A DC DRIVE INTO THE I CHANNEL'S IF NODES
VMIP swip ifip 0
VMIN swin ifin 0
VMQP swqp ifqp 0
VMQN swqn ifqn 0
IDC ifin ifip dc {inject}

Xdut rfin lo0 lo90 lo180 lo270
+ bbip bbin bbip bbin bbip bbin swip swin ifip ifin
+ bbqp bbqn bbqp bbqn bbqp bbqn swqp swqn ifqp ifqn
+ vg vg vg vg vg d0 d1 d2 d3 vdd vdd vdd vdd vdd 0 rxfe_core
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

.control
set noaskquit
option method=gear reltol=1e-4
save v(bbip) v(bbin) i(VMIP) i(VMIN) i(VMQP) i(VMQN)
let stop = 300e-9
let start = stop - 20/2.44e9

* TONE IN THREE PHASES
* The RF current is the fundamental of the four switches' currents together, projected on the LO's
* cosine and sine; the baseband current is the I pair's difference.
foreach ph 0 120 240
  alterparam phase = $ph
  reset
  tran 2p $&stop 0 4p
  let baseband = v(bbip) - v(bbin)
  let difference = i(VMIP) - i(VMIN)
  let rf = i(VMIP) + i(VMIN) + i(VMQP) + i(VMQN)
  let rf_cos = rf * cos(2 * pi * 2.44e9 * time) * 2
  let rf_sin = rf * sin(2 * pi * 2.44e9 * time) * 2
  meas tran bb_$ph avg baseband from=$&start to=$&stop
  meas tran idc_$ph avg difference from=$&start to=$&stop
  meas tran rf_cos_$ph avg rf_cos from=$&start to=$&stop
  meas tran rf_sin_$ph avg rf_sin from=$&start to=$&stop
end

let tone = @VRF[sin]
let input_amplitude = tone[1] / 2
echo "input_amplitude_v = $&input_amplitude"

* NO TONE, DC CURRENT INTO THE IF NODES
* 10 uA into IFIP and out of IFIN, then the other way; half the difference drops the offset.
alterparam prf_dbm = -200
alterparam inject = 10e-6
reset
tran 2p $&stop 0 4p
let baseband = v(bbip) - v(bbin)
meas tran injected_bb_plus avg baseband from=$&start to=$&stop
alterparam inject = -10e-6
reset
tran 2p $&stop 0 4p
let baseband = v(bbip) - v(bbin)
meas tran injected_bb_minus avg baseband from=$&start to=$&stop
.endc
.end
