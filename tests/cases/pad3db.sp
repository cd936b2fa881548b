matched 3 dB resistive pad between 50 ohm ends
* Source and load resistors are noiseless; the measurement adds the source's 4kT0R.
.param temp_c=85
.temp {temp_c}
V1 emf 0 dc 0 ac 1
RS emf in 50 noisy=0
R1 in mid 8.5786
R2 mid 0 141.42
R3 mid out 8.5786
RL out 0 50 noisy=0
.control
noise v(out) V1 lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum
echo "input_noise_density = $&density"
.endc
.end
