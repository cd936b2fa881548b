RS rfin 0 50

* LOOP BREAK AT THE OTA OUTPUTS
* Every loop passes here: the feedback network, the loads and CMP/CMN sit on the far side. The common-mode
* loop is probed here too, because output CM also returns through Rf to the input pair, and a break at
* CMP/CMN alone would leave that path closed.
VTP bbp outp dc 0 ac 0
VTN bbn outn dc 0 ac 0
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0

* The I channel's loops are probed, and the Q channel's are closed as in the receiver.
Xdut rfin lo0 lo90 lo180 lo270
+ outp outn bbp bbn bbp bbn ifip ifin ifip ifin
+ bbqp bbqn bbqp bbqn bbqp bbqn ifqp ifqn ifqp ifqn
+ vg0 vg90 vg180 vg270 vg d0 d1 d2 d3 vdd vdd vdd vdd vdd 0 rxfe_core
CLP bbp 0 2p
CLN bbn 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

.control
set noaskquit
op
let cm = (v(bbp) + v(bbn)) / 2
echo "output_cm_v = $&cm"

* DIFFERENTIAL LOOP
alter VTP acmag = 0.5
alter VTN acmag = -0.5
ac dec 40 1e3 20e9
let vx = v(outp) - v(outn)
let vy = v(bbp) - v(bbn)
wrdata dm_voltage.txt vx vy
alter VTP acmag = 0
alter VTN acmag = 0
alter ITP acmag = 0.5
alter ITN acmag = -0.5
ac dec 40 1e3 20e9
let ivt = i(VTP) - i(VTN)
wrdata dm_current.txt ivt
alter ITP acmag = 0
alter ITN acmag = 0

* COMMON-MODE LOOP
alter VTP acmag = 0.5
alter VTN acmag = 0.5
ac dec 40 1e3 20e9
let vx = v(outp) + v(outn)
let vy = v(bbp) + v(bbn)
wrdata cm_voltage.txt vx vy
alter VTP acmag = 0
alter VTN acmag = 0
alter ITP acmag = 0.5
alter ITN acmag = 0.5
ac dec 40 1e3 20e9
let ivt = i(VTP) + i(VTN)
wrdata cm_current.txt ivt
.endc
