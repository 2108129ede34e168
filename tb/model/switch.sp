Model parameters: sampling switch distortion, a sine near Nyquist sampled onto the top plate
.include @header@
.include @netlist@

* front end first, so that a mismatch sample draws as in the converter benches
.include @front_end_blocks@
.include @supplies@
.include @bottom_plates@

* The sampling switch closes for 25 ns in every 50 ns, a quarter of the converter's frame,
* so that one short run holds enough openings. The off phase stays the converter's shortest
* (25 ns), which recharges the boost capacitor. The split switch stays on after its first
* off phase, so left and fine form the whole top plate as in the coarse search, and the
* bottom plates stay on VCM.
vsamp samp_src 0 pwl(@samp@)
rsamp samp_src samp 50
vsplit split_src 0 pwl(@split@)
rsplit split_src split 50
vclock clk_src 0 pwl(0 0 20n {vdd})
rclock clk_src clk 50
vamp amp 0 0
vcmp_en cmp_en 0 0

* -1 dBFS differential sine around VCM through 50 ohm. It starts at zero once the supply
* and VCM have ramped, so no junction is forward-biased at power-up.
.param amplitude = {full_scale/4*pow(10, -0.05)}
.param fin = @frequency@
vsine sine 0 sin(0 {amplitude} {fin} 20n)
einp inp_src vcm_src sine 0 1
rinp inp_src vinp 50
einn inn_src vcm_src sine 0 -1
rinn inn_src vinn 50
.csparam amplitude = {amplitude}
.csparam fin = {fin}

* reltol 1e-3 as in the ramp: twice as fast as 1e-4, and the held voltages moved by 0.05 mV or less
* 1 TOhm on every node for the initial operating point, where the top plates float
.option reltol=1e-3 klu rshunt=1e12
.save v(samp) v(vcm) v(left_p) v(left_n)

.control
set num_threads=1
set numdgt=10
tran 0.2n @stop@ 0 2n
echo "switch_sine $&amplitude $&fin"

* each opening: the instant samp crosses mid-supply, and the held top plate 20 ns later,
* with the preamplifier on as in the coarse search
let k = 0
while k < @openings@
  let edge = k + 1
  meas tran t_open when v(samp)=0.6 fall=$&edge
  let t_held = t_open + 20n
  meas tran held_p find v(left_p) at=$&t_held
  meas tran held_n find v(left_n) at=$&t_held
  meas tran ref_cm find v(vcm) at=$&t_held
  echo "switch_sample $&k $&t_open $&held_p $&held_n $&ref_cm"
  let k = k + 1
end

let draw_amplifier = @n.xamp.xm1.nsg13_lv_pmos[delvto]
let draw_comparator = @n.xcmp.xin1_p.nsg13_lv_pmos[delvto]
echo "draw $&draw_amplifier $&draw_comparator"
.endc
.end
