Model parameters: residue amplifier in the converter's phases, array and comparator as load
.include @header@
.include @netlist@

* front end first, so that a mismatch sample draws as in the converter benches
.include @front_end_blocks@
vground vss 0 0
.include @supplies@
.include @bottom_plates@

* Phase controls at the controller's timing, 0.55 ns after their clock edges, in 200 ns
* frames from 50 ns. The comparator stays idle with its clock high and the bottom plates
* stay on VCM, so each frame amplifies the sampled input itself. The first @warm_up@ frames
* sample zero while the SC CMFB settles after the supply ramp. At fast the output common
* mode of the first measured frame is then within 0.3 mV of its final value, and the gain
* is within 0.003 % of a run with three such frames. The last frame amplifies
* @window_ratio@ times as long.
vsamp samp_src 0 pwl(@samp@)
rsamp samp_src samp 50
vsplit split_src 0 pwl(@split@)
rsplit split_src split 50
vamp amp_src 0 pwl(@amp@)
ramp amp_src amp 50
vclock clk_src 0 pwl(0 0 20n {vdd})
rclock clk_src clk 50
vcmp_en cmp_en 0 0

* one differential level a frame, changed while the sampling switch is off
vinp inp_src 0 pwl(@input_p@)
rinp inp_src vinp 50
vinn inn_src 0 pwl(@input_n@)
rinn inn_src vinn 50

* reltol 1e-3 as in the ramp: three times faster than 1e-4, and the gain moved by 0.015 %
* 1 TOhm on every node for the initial operating point, where the top plates float
* Integration and reltol come from INTEGRATION in measure/model_params.py, which says why a
* run stopped on a too-small step is repeated; no KLU (it stalled on the wells' junctions)
.option rshunt=1e12 @integration@
.save v(split) v(amp) v(vcm) v(left_p) v(left_n) v(fine_p) v(fine_n)
+ v(fbout_p) v(fbout_n)

.control
set num_threads=1
set numdgt=10
tran 0.2n @stop@ 0 2n

* fine node for the datasheet's settling plot, cut to one window afterwards
let fine_diff = v(fine_p) - v(fine_n)
wrdata @waveform@ fine_diff

* per frame: the left node just before the split opens, the fine node 5 ns after SW2 opens,
* and the output common mode against VCM just before it opens
let k = 0
while k < @frames@
  let edge = k + 1
  meas tran t_split when v(split)=0.6 fall=$&edge
  meas tran t_open when v(amp)=0.6 fall=$&edge
  let t_left = t_split - 0.3n
  let t_fine = t_open + 5n
  let t_end = t_open - 0.2n
  meas tran left_p_v find v(left_p) at=$&t_left
  meas tran left_n_v find v(left_n) at=$&t_left
  meas tran fine_p_v find v(fine_p) at=$&t_fine
  meas tran fine_n_v find v(fine_n) at=$&t_fine
  meas tran out_p_v find v(fbout_p) at=$&t_end
  meas tran out_n_v find v(fbout_n) at=$&t_end
  meas tran ref_cm find v(vcm) at=$&t_end
  let left = left_p_v - left_n_v
  let fine = fine_p_v - fine_n_v
  let out_cm = (out_p_v + out_n_v)/2 - ref_cm
  echo "amp_frame $&k $&left $&fine $&out_cm"
  echo "amp_window $&k $&t_split $&t_open"
  let k = k + 1
end

* long frame: the fine node where a normal window ends and at the end of the long one,
* both before SW2 opens
meas tran t_long when v(amp)=0.6 rise=@frames_all@
meas tran t_long_open when v(amp)=0.6 fall=@frames_all@
let t_normal = t_long + @window@
let t_settled = t_long_open - 0.2n
meas tran normal_p find v(fine_p) at=$&t_normal
meas tran normal_n find v(fine_n) at=$&t_normal
meas tran settled_p find v(fine_p) at=$&t_settled
meas tran settled_n find v(fine_n) at=$&t_settled
let normal = normal_p - normal_n
let settled = settled_p - settled_n
echo "amp_settle $&normal $&settled"

let draw_amplifier = @n.xamp.xm1.nsg13_lv_pmos[delvto]
let draw_comparator = @n.xcmp.xin1_p.nsg13_lv_pmos[delvto]
echo "draw $&draw_amplifier $&draw_comparator"
.endc
.end
