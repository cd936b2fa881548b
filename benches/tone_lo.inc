* RF TONE AT THE LO FREQUENCY
* The deck sets .param phase and prf_dbm, the tone's available power.
.param freq=2.44e9
.param period={1/freq}
.param vemf={sqrt(8*50*1e-3*pwr(10,prf_dbm/10))}
VRF emf 0 dc 0 sin(0 {vemf} {freq} 0 0 {phase})
RS emf rfin 50

* FOUR-PHASE LO
* 0 to 1.2 V EMF, 30 ps edges from 0 to 100%, high for a quarter period at half height. Each phase
* starts at its mean (0.3 V) so that the operating point charges the coupling capacitors right, and
* reaches its pattern within one edge. LO0's rising edge passes 0.3 V at t = 0.
.param edge=30p
.param lead=7.5p
VLO0 lo0_emf 0 pwl(0 0.3 {edge-lead} 1.2 {period/4-lead} 1.2 {period/4+edge-lead} 0 {period-lead} 0 {period} 0.3) r=0
VLO90 lo90_emf 0 pwl(0 0.3 {edge} 0 {period/4-lead} 0 {period/4+edge-lead} 1.2 {period/2-lead} 1.2
+ {period/2+edge-lead} 0 {period+period/4-lead} 0) r={period/4-lead}
VLO180 lo180_emf 0 pwl(0 0.3 {edge} 0 {period/2-lead} 0 {period/2+edge-lead} 1.2 {3*period/4-lead} 1.2
+ {3*period/4+edge-lead} 0 {period+period/2-lead} 0) r={period/2-lead}
VLO270 lo270_emf 0 pwl(0 0.3 {edge} 0 {3*period/4-lead} 0 {3*period/4+edge-lead} 1.2 {period-lead} 1.2
+ {period+edge-lead} 0 {period+3*period/4-lead} 0) r={3*period/4-lead}
RLO0 lo0_emf lo0 50
RLO90 lo90_emf lo90 50
RLO180 lo180_emf lo180 50
RLO270 lo270_emf lo270 50
