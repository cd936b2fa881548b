rxfe commutation: switch currents in the commutating receiver, against the model's held-switch figures
.include circuits/rxfe.spice

.param code=8
.param phase=0
.param prf_dbm=-50
.param inject=0
.include benches/supply.inc
.include benches/tone_lo.inc

* SWITCH CURRENT METERS AND A DC DRIVE INTO THE IF NODES
VMP swp ifp 0
VMN swn ifn 0
IDC ifn ifp dc {inject}

Xdut rfin lop lon bbp bbn bbp bbn bbp bbn swp swn ifp ifn vdd vdd d0 d1 d2 d3 vdd 0 rxfe_core
CLP bbp 0 2p
CLN bbn 0 2p

.control
set noaskquit
option method=gear reltol=1e-4
save v(bbp) v(bbn) i(VMP) i(VMN)
let stop = 300e-9
let start = stop - 20/2.44e9

* TONE IN THREE PHASES
* The RF current is the fundamental of the two switches' currents together, projected on the LO's phase.
foreach ph 0 120 240
  alterparam phase = $ph
  reset
  tran 2p $&stop 0 4p
  let baseband = v(bbp) - v(bbn)
  let difference = i(VMP) - i(VMN)
  let rf_cos = (i(VMP) + i(VMN)) * cos(2 * pi * 2.44e9 * time) * 2
  let rf_sin = (i(VMP) + i(VMN)) * sin(2 * pi * 2.44e9 * time) * 2
  meas tran bb_$ph avg baseband from=$&start to=$&stop
  meas tran idc_$ph avg difference from=$&start to=$&stop
  meas tran rf_cos_$ph avg rf_cos from=$&start to=$&stop
  meas tran rf_sin_$ph avg rf_sin from=$&start to=$&stop
end

let tone = @VRF[sin]
let input_amplitude = tone[1] / 2
echo "input_amplitude_v = $&input_amplitude"

* NO TONE, DC CURRENT INTO THE IF NODES
* 10 uA into IFP and out of IFN, then the other way; half the difference drops the offset.
alterparam prf_dbm = -200
alterparam inject = 10e-6
reset
tran 2p $&stop 0 4p
let baseband = v(bbp) - v(bbn)
meas tran injected_bb_plus avg baseband from=$&start to=$&stop
alterparam inject = -10e-6
reset
tran 2p $&stop 0 4p
let baseband = v(bbp) - v(bbn)
meas tran injected_bb_minus avg baseband from=$&start to=$&stop
.endc
.end
