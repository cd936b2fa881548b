rxfe lna: noise figure, input match and trim reach with one switch held on
.include circuits/rxfe.spice

.param code=8
.include benches/supply.inc
.include benches/held_switch.inc

* SOURCE, NOISELESS; THE MEASUREMENT ADDS ITS 4KT0R
VRF emf 0 dc 0 ac 1
RS emf rfin 50 noisy=0

* The Q channel's loops are closed as in the receiver.
Xdut rfin lo0 lo90 lo180 lo270
+ bbip bbin bbip bbin bbip bbin swip swin ifip ifin
+ bbqp bbqn bbqp bbqn bbqp bbqn ifqp ifqn ifqp ifqn
+ vg0 vg90 vg180 vg270 vg d0 d1 d2 d3 vdd vdd vdd vdd vdd 0 rxfe_core

* SWITCH CURRENT METERS AND LOOK-BACK DRIVE
VMP swip ifip 0
VMN swin ifin 0
ILOOK 0 swip dc 0 ac 0
CLIP bbip 0 2p
CLIN bbin 0 2p
CLQP bbqp 0 2p
CLQN bbqn 0 2p

* LIVE-STATE HINTS
* Every operating point of this bench, one a code, needed source stepping, and in two of 30 mismatch
* samples at tt it failed at one code and fell back to a transient operating point, which stopped with
* "timestep too small". With these hints near the live state, as in the startup bench, Newton converges
* directly at every corner and crossing, and the figures move only within the operating point's tolerance.
* The hints follow vdd but not the temperature, which ngspice cannot use in a .nodeset value. The cold
* corners need the hints on nb2 and on the OTAs' first-stage outputs (x1, x2). Without them every
* operating point there took gmin stepping.
.nodeset v(xdut.xbias.na1)=0.46 v(xdut.xbias.na2)={vdd-0.53}
.nodeset v(xdut.xbias.nc1)=0.46 v(xdut.xbias.nc2)={vdd-0.53}
.nodeset v(xdut.xbias.nb1)=0.3 v(xdut.xbias.nb2)={1.2*vdd-0.8} v(xdut.xbias.rx)=0.75
.nodeset v(xdut.xbias.nq1)={vdd-0.35} v(xdut.xbias.nq2)={vdd-0.7} v(xdut.xbias.nq3)={vdd-0.35}
.nodeset v(xdut.xbias.nsa)=0.33 v(xdut.xbias.nsb)=0.56 v(xdut.vb1)=0.5
.nodeset v(xdut.xbias.ra0)=0.25 v(xdut.xbias.rc)=0.25 v(xdut.xbias.rb)=0.07 v(xdut.xbias.cas)={0.84*vdd}
.nodeset v(bbip)={vdd/2} v(bbin)={vdd/2} v(xdut.xotai.cmfb)={vdd-0.72}
.nodeset v(bbqp)={vdd/2} v(bbqn)={vdd/2} v(xdut.xotaq.cmfb)={vdd-0.72}
.nodeset v(xdut.xotai.x1)={vdd-0.45} v(xdut.xotai.x2)={vdd-0.45}
.nodeset v(xdut.xotaq.x1)={vdd-0.45} v(xdut.xotaq.x2)={vdd-0.45}

.control
set noaskquit

* NOISE AND MATCH AT THE CODE
op
let vgs_on = v(xdut.xquad.g0) - v(xdut.rf)
let vgs_off = vector(3)
let vgs_off[0] = v(xdut.xquad.g180) - v(xdut.rf)
let vgs_off[1] = v(xdut.xquad.g90) - v(xdut.rf)
let vgs_off[2] = v(xdut.xquad.g270) - v(xdut.rf)
let vgs_off_max = vecmax(vgs_off)
echo "switch_on_vgs_v = $&vgs_on"
echo "switch_off_vgs_v = $&vgs_off_max"
noise v(ifip) VRF lin 1 2.44e9 2.44e9 1
setplot noise1
let density = inoise_spectrum
echo "input_noise_density = $&density"
print all > noise_summary.txt
ac lin 17 2.40e9 2.48e9
let zin = v(rfin) / (-i(VRF))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_max_db max s11
ac lin 81 2.0e9 2.8e9
let zin = v(rfin) / (-i(VRF))
let s11 = db((zin - 50) / (zin + 50))
wrdata s11.txt s11

* LOOK-BACK ADMITTANCE OF THE HELD-ON SWITCH
* The current driven into the switch output splits between the switch, back towards the LNA, and the
* meter into the TIA. The odd LO harmonics set the source resistance that the TIA sees at baseband.
* The same drive gives the LNA side's output impedance at the switches' common node: the LNA with its Cc
* (and the three off switches) as the held-on switch sees it, which the quad bench's Norton network is
* fitted to.
alter VRF acmag = 0
alter ILOOK acmag = 1
foreach k 1 3 5
  let f = $k * 2.44e9
  ac lin 1 $&f $&f
  let look = (1 - i(VMP)) / v(swip)
  let g = real(look)
  let b = imag(look)
  echo "lookback_g_h$k = $&g"
  echo "lookback_b_h$k = $&b"
  let lna_out = v(xdut.rf) / (1 - i(VMP))
  let r = real(lna_out)
  let x = imag(lna_out)
  echo "lna_out_r_h$k = $&r"
  echo "lna_out_x_h$k = $&x"
end
alter ILOOK acmag = 0
alter VRF acmag = 1

* LO HARMONICS AT THE CODE
* The held-on switch carries the RF current and the LNA's noise at 3 and 5 times the LO frequency too,
* which the LO's harmonics fold to baseband. The two are written out, because ngspice drops a loop
* variable that is followed by a dot in a file name.
ac lin 1 7.32e9 7.32e9
let transfer = 2 * abs(i(VMP))
let per_current = abs(v(ifip) / i(VMP))
echo "transfer_h3 = $&transfer"
echo "ifp_per_switch_current_h3 = $&per_current"
noise v(ifip) VRF lin 1 7.32e9 7.32e9 1
let density = inoise_spectrum
echo "input_noise_density_h3 = $&density"
print all > noise_summary_h3.txt
ac lin 1 12.2e9 12.2e9
let transfer = 2 * abs(i(VMP))
let per_current = abs(v(ifip) / i(VMP))
echo "transfer_h5 = $&transfer"
echo "ifp_per_switch_current_h5 = $&per_current"
noise v(ifip) VRF lin 1 12.2e9 12.2e9 1
let density = inoise_spectrum
echo "input_noise_density_h5 = $&density"
print all > noise_summary_h5.txt

* GAIN, SWITCH CURRENT AND NOISE AT EVERY CODE
* The matched input is half the source EMF, so the switch current per volt there is twice i(VMP).
* A one-point noise run leaves its spectrum as the current plot.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac lin 1 2.44e9 2.44e9
  let gain = db(v(ifip))
  let transfer = 2 * abs(i(VMP))
  echo "gain_code_$c = $&gain"
  echo "transfer_code_$c = $&transfer"
  noise v(ifip) VRF lin 1 2.44e9 2.44e9 1
  let density = inoise_spectrum
  echo "input_noise_density_code_$c = $&density"
  print all > noise_summary_code$c
end

* TOP CODE: SOURCE CURRENT, DRAIN AND MATCH
* Ls carries M1's and M2's currents. It is read at the top level because the extracted cell has no
* device names; M1's own current comes from the lna_feedback bench.
alterparam code = 15
reset
op
let source_current = i(l.xdut.xls.l1) * 1e3
let drain = v(xdut.xlna.drain)
echo "source_current_code15_ma = $&source_current"
echo "drain_code15_v = $&drain"
ac lin 17 2.40e9 2.48e9
let zin = v(rfin) / (-i(VRF))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_code15_db max s11
.endc
.end
