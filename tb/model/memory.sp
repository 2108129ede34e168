Model parameters: memory of the held top plate, one level after a far predecessor and after itself
.include @header@
.include @netlist@

* front end first, so that a mismatch sample draws as in the converter benches
.include @front_end_blocks@
vground vss 0 0
.include @supplies@

* Whole conversions at the controller's timing, 0.5 ns after their clock edges, in 200 ns
* frames from 50 ns. The clock runs, the comparator decides in cycles 2 to 7 and 11 to 15,
* and the bottom plates follow the ideal code of each level, so the preamplifier and the
* nodes behind it end every frame as a conversion leaves them. Frame 0 warms up, frame 1
* converts the far level, and frames 2 and 3 convert the same level twice.
vsamp samp_src 0 pwl(@samp@)
rsamp samp_src samp 50
vsplit split_src 0 pwl(@split@)
rsplit split_src split 50
vamp amp_src 0 pwl(@amp@)
ramp amp_src amp 50
vcmp_en cmp_en_src 0 pwl(@cmp_en@)
rcmp_en cmp_en_src cmp_en 50
vclock clk_src 0 pulse(0 {vdd} @clock_start@ 100p 100p 6.15n 12.5n)
rclock clk_src clk 50

* one differential level a frame, changed while the sampling switch is off
vinp inp_src 0 pwl(@input_p@)
rinp inp_src vinp 50
vinn inn_src 0 pwl(@input_n@)
rinn inn_src vinn 50

* bottom plates through 100 ohm, as the drivers hold them
vbp9 bp9_src 0 pwl(@bp9@)
vbp8 bp8_src 0 pwl(@bp8@)
vbp7 bp7_src 0 pwl(@bp7@)
vbp6 bp6_src 0 pwl(@bp6@)
vbp5 bp5_src 0 pwl(@bp5@)
vbp4 bp4_src 0 pwl(@bp4@)
vbp3 bp3_src 0 pwl(@bp3@)
vbp2 bp2_src 0 pwl(@bp2@)
vbp1 bp1_src 0 pwl(@bp1@)
vbp0 bp0_src 0 pwl(@bp0@)
vbn9 bn9_src 0 pwl(@bn9@)
vbn8 bn8_src 0 pwl(@bn8@)
vbn7 bn7_src 0 pwl(@bn7@)
vbn6 bn6_src 0 pwl(@bn6@)
vbn5 bn5_src 0 pwl(@bn5@)
vbn4 bn4_src 0 pwl(@bn4@)
vbn3 bn3_src 0 pwl(@bn3@)
vbn2 bn2_src 0 pwl(@bn2@)
vbn1 bn1_src 0 pwl(@bn1@)
vbn0 bn0_src 0 pwl(@bn0@)
rbp9 bp9_src bp9 100
rbp8 bp8_src bp8 100
rbp7 bp7_src bp7 100
rbp6 bp6_src bp6 100
rbp5 bp5_src bp5 100
rbp4 bp4_src bp4 100
rbp3 bp3_src bp3 100
rbp2 bp2_src bp2 100
rbp1 bp1_src bp1 100
rbp0 bp0_src bp0 100
rbn9 bn9_src bn9 100
rbn8 bn8_src bn8 100
rbn7 bn7_src bn7 100
rbn6 bn6_src bn6 100
rbn5 bn5_src bn5 100
rbn4 bn4_src bn4 100
rbn3 bn3_src bn3 100
rbn2 bn2_src bn2 100
rbn1 bn1_src bn1 100
rbn0 bn0_src bn0 100

* comparator output: one digital input
xload_n load_y cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load_y cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reltol 1e-3 as in the ramp; both reads of the repeated level follow the same trajectory
* 1 TOhm on every node for the initial operating point, where the top plates float
* Integration and reltol come from INTEGRATION in measure/model_params.py, which says why a
* run stopped on a too-small step is repeated; no KLU (it stalled on the wells' junctions)
.option rshunt=1e12 @integration@
.save v(samp) v(left_p) v(left_n) v(fine_p) v(fine_n) v(vinp) v(vinn)

.control
set num_threads=1
set numdgt=10
tran 0.2n @stop@ 0 2n

* per frame: the input, the top plate against it as the sampling switch opens and 1 ns
* before rising edge 3 (before CC5 moves), and the fine node at the end of the frame. The
* last frame stops after its top-plate read.
let k = 0
while k < @frames@
  let edge = k + 1
  let start = @first@ + k * @frame@
  meas tran t_open when v(samp)=0.6 fall=$&edge
  let t_track = t_open - 0.3n
  let t_held = start + @held@
  meas tran in_p find v(vinp) at=$&t_track
  meas tran in_n find v(vinn) at=$&t_track
  meas tran track_p find v(left_p) at=$&t_track
  meas tran track_n find v(left_n) at=$&t_track
  meas tran held_p find v(left_p) at=$&t_held
  meas tran held_n find v(left_n) at=$&t_held
  let input = in_p - in_n
  let tracked = track_p - track_n - input
  let held = held_p - held_n - input
  echo "memory_frame $&k $&input $&tracked $&held"
  if k < @frames@ - 1
    let t_end = start + @end@
    meas tran end_p find v(fine_p) at=$&t_end
    meas tran end_n find v(fine_n) at=$&t_end
    let final = end_p - end_n
    echo "memory_end $&k $&final"
  end
  let k = k + 1
end

let draw_amplifier = @n.xamp.xm1.nsg13_lv_pmos[delvto]
let draw_comparator = @n.xcmp.xin1_p.nsg13_lv_pmos[delvto]
echo "draw $&draw_amplifier $&draw_comparator"
.endc
.end
