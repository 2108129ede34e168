comparator noise: preamplifier input-referred noise from .noise at its comparing operating point

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref bias_ref 0 10u
xfeed_diode bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfeed_mirror ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* preamplifier on, latch held in reset with the clock high
vclk clk 0 {vdd}
ven en 0 {vdd}
vpre pre_en 0 {vdd}

* inputs at the top plates' level while comparing; the p side carries the noise input
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}

xdut inp inn clk en pre_en out vdd vss ibias comparator
xload_n load_y out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load_y out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* two 15 kOhm poly resistors as a divider, and an ideal divider of the same value beside it,
* to show that the kit's rppd makes thermal noise
vres res_top 0 dc 10m ac 1
xres_a res_top res_mid vss rppd w=1u l=58u
xres_b res_mid vss vss rppd w=1u l=58u
vref_res ideal_top 0 dc 0 ac 1
rideal_a ideal_top ideal_mid 15k
rideal_b ideal_mid 0 15k

.control
set num_threads=1
* ngspice runs no .noise under KLU, so the sparse solver is set here.
option sparse
op
let res_total = 10m / abs(i(vres))

* preamplifier output noise over 1 kHz to 10 GHz, flicker included; the preamplifier's own
* poles end the band long before 10 GHz
noise v(xdut.pre2_a, xdut.pre2_b) vinp dec 20 1k 10g
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let preamp_gain = gain[0]
let bandwidth = 0
let k = length(gain) - 1
while k > 0
  if gain[k] > preamp_gain / sqrt(2)
    let bandwidth = frequency[k]
    break
  end
  let k = k - 1
end
setplot noise2
let noise_uv = 1e6 * onoise_total / noise1.preamp_gain

* thermal part alone, above 1 MHz
noise v(xdut.pre2_a, xdut.pre2_b) vinp dec 20 1meg 10g
setplot noise4
let noise_thermal_uv = 1e6 * onoise_total / noise1.preamp_gain

* divider check at 10 MHz: the ideal divider gets the poly divider's measured value
let res_half = op1.res_total / 2
alter rideal_a = $&res_half
alter rideal_b = $&res_half
noise v(res_mid) vres dec 10 1meg 100meg
setplot noise5
let poly_density = onoise_spectrum[10]
noise v(ideal_mid) vref_res dec 10 1meg 100meg
setplot noise7
let ideal_density = onoise_spectrum[10]
let poly_noise_ratio = noise5.poly_density / ideal_density

let bandwidth_mhz = noise1.bandwidth / 1e6
echo "preamp_gain = $&noise1.preamp_gain"
echo "preamp_bandwidth_mhz = $&bandwidth_mhz"
echo "noise_estimate_uv = $&noise2.noise_uv"
echo "noise_thermal_estimate_uv = $&noise4.noise_thermal_uv"
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
