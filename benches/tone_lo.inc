* RF TONE AT THE LO FREQUENCY
* The deck sets .param phase and prf_dbm, the tone's available power.
.param freq=2.44e9
.param period={1/freq}
.param vemf={sqrt(8*50*1e-3*pwr(10,prf_dbm/10))}
VRF emf 0 dc 0 sin(0 {vemf} {freq} 0 0 {phase})
RS emf rfin 50

* LO, 40 PS EDGES, STARTING AT ITS MEAN
VLOP lop_emf 0 pwl(0 0.6 20p 1.2 {period/2-20p} 1.2 {period/2+20p} 0 {period-20p} 0 {period} 0.6) r=0
VLON lon_emf 0 pwl(0 0.6 20p 0 {period/2-20p} 0 {period/2+20p} 1.2 {period-20p} 1.2 {period} 0.6) r=0
RLOP lop_emf lop 50
RLON lon_emf lon 50
