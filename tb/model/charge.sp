Model parameters: sampled charge and effective top-plate totals, from plate steps after each sampling
.include @header@
.include @netlist@

* front end first, so that a mismatch sample draws as in the converter benches
.include @front_end_blocks@
vground vss 0 0
.include @supplies@

* Every @period@ the input and split switches close for 25 ns, as in the converter's
* sampling phase. After the input opens, the coarse plates move to the coarse code of the
* sampled input, so the top plate comes back near VCM as after the coarse search. In every
* other opening CF3 then steps with the split on (top-plate total), the split opens and CF2
* steps (fine-node total). The plates return to VCM as the next sampling starts. The split
* stays open 28 ns, longer than the converter's shortest off phase, so both boost
* capacitors recharge.
vsamp samp_src 0 pwl(@samp@)
rsamp samp_src samp 50
vsplit split_src 0 pwl(@split@)
rsplit split_src split 50
vclock clk_src 0 pwl(0 0 20n {vdd})
rclock clk_src clk 50
vamp amp 0 0
vcmp_en cmp_en 0 0

* bottom plates through 100 ohm, as the drivers hold them
vbp9 bp9_src 0 pwl(@bp9@)
vbp8 bp8_src 0 pwl(@bp8@)
vbp7 bp7_src 0 pwl(@bp7@)
vbp6 bp6_src 0 pwl(@bp6@)
vbp5 bp5_src 0 pwl(@bp5@)
vbp4 bp4_src 0 pwl(@bp4@)
vbp3 bp3_src 0 pwl(@bp3@)
vbp2 bp2_src 0 pwl(@bp2@)
vbn9 bn9_src 0 pwl(@bn9@)
vbn8 bn8_src 0 pwl(@bn8@)
vbn7 bn7_src 0 pwl(@bn7@)
vbn6 bn6_src 0 pwl(@bn6@)
vbn5 bn5_src 0 pwl(@bn5@)
vbn4 bn4_src 0 pwl(@bn4@)
vbn3 bn3_src 0 pwl(@bn3@)
vbn2 bn2_src 0 pwl(@bn2@)
vbot bot 0 {vcm}
rbp9 bp9_src bp9 100
rbp8 bp8_src bp8 100
rbp7 bp7_src bp7 100
rbp6 bp6_src bp6 100
rbp5 bp5_src bp5 100
rbp4 bp4_src bp4 100
rbp3 bp3_src bp3 100
rbp2 bp2_src bp2 100
rbp1 bot bp1 100
rbp0 bot bp0 100
rbn9 bn9_src bn9 100
rbn8 bn8_src bn8 100
rbn7 bn7_src bn7 100
rbn6 bn6_src bn6 100
rbn5 bn5_src bn5 100
rbn4 bn4_src bn4 100
rbn3 bn3_src bn3 100
rbn2 bn2_src bn2 100
rbn1 bot bn1 100
rbn0 bot bn0 100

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

* 1 TOhm on every node for the initial operating point, where the top plates float
* Integration and reltol come from INTEGRATION in measure/model_params.py, which says why a
* run stopped on a too-small step is repeated; no KLU (it stalled on the wells' junctions)
.option rshunt=1e12 @integration@
.save v(samp) v(vcm) v(left_p) v(left_n) v(fine_p) v(fine_n)

.control
set num_threads=1
set numdgt=10
tran 0.2n @stop@ 0 2n
echo "charge_sine $&amplitude $&fin"

* Per opening: the sampling instant, the top plate at the coarse code, its step from CF3,
* and the fine node's step from CF2, each read 4 ns after its move, and the raw top plate
* 1 ns before the coarse plates move.
let k = 0
while k < @openings@
  let edge = k + 1
  let start = @first@ + k * @period@
  meas tran t_open when v(samp)=0.6 fall=$&edge
  let t_raw = start + @raw@
  let t_held = start + @held@
  let t_top = start + @top@
  let t_fine_before = start + @fine_before@
  let t_fine = start + @fine@
  meas tran raw_p find v(left_p) at=$&t_raw
  meas tran raw_n find v(left_n) at=$&t_raw
  meas tran held_p find v(left_p) at=$&t_held
  meas tran held_n find v(left_n) at=$&t_held
  meas tran ref_cm find v(vcm) at=$&t_held
  meas tran top_p find v(left_p) at=$&t_top
  meas tran top_n find v(left_n) at=$&t_top
  meas tran before_p find v(fine_p) at=$&t_fine_before
  meas tran before_n find v(fine_n) at=$&t_fine_before
  meas tran after_p find v(fine_p) at=$&t_fine
  meas tran after_n find v(fine_n) at=$&t_fine
  let top_step_p = top_p - held_p
  let top_step_n = top_n - held_n
  let fine_step_p = after_p - before_p
  let fine_step_n = after_n - before_n
  echo "charge_sample $&k $&t_open $&held_p $&held_n $&ref_cm $&raw_p $&raw_n"
  echo "charge_step $&k $&top_step_p $&top_step_n $&fine_step_p $&fine_step_n"
  let k = k + 1
end

let draw_amplifier = @n.xamp.xm1.nsg13_lv_pmos[delvto]
let draw_comparator = @n.xcmp.xin1_p.nsg13_lv_pmos[delvto]
echo "draw $&draw_amplifier $&draw_comparator"
.endc
.end
