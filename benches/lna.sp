rxfe lna: noise figure, input match and trim reach with one switch held on
.include circuits/rxfe.spice

.param code=8
.include benches/supply.inc
.include benches/held_switch.inc

* SOURCE, NOISELESS; THE MEASUREMENT ADDS ITS 4KT0R
VRF emf 0 dc 0 ac 1
RS emf rfin 50 noisy=0

Xdut rfin lop lon bbp bbn bbp bbn bbp bbn vgp vgn d0 d1 d2 d3 vdd 0 rxfe_core
CLP bbp 0 2p
CLN bbn 0 2p

.control
set noaskquit

* NOISE AND MATCH AT THE CODE
op
let vgs_on = v(xdut.xmix.gp) - v(xdut.rf)
let vgs_off = v(xdut.xmix.gn) - v(xdut.rf)
echo "switch_on_vgs_v = $&vgs_on"
echo "switch_off_vgs_v = $&vgs_off"
noise v(xdut.ifp) VRF lin 1 2.44e9 2.44e9 1
setplot noise1
let density = inoise_spectrum
echo "input_noise_density = $&density"
print all > noise_summary.txt
ac lin 17 2.40e9 2.48e9
let zin = v(rfin) / (-i(VRF))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_max_db max s11

* GAIN INTO THE IF NODE AT EVERY CODE
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac lin 1 2.44e9 2.44e9
  let gain = db(v(xdut.ifp))
  echo "gain_code_$c = $&gain"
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
