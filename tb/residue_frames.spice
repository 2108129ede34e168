* Eight conversions of the gain benches. The including deck sets level0 to level8, and the
* input moves to level k in the hold of conversion k - 1.

.param tconv = 200n
.param tstep = 2n
.csparam tconv = {tconv}
.csparam lsb = {lsb}

* the split control arrives 500 ps after the amplifier's
.param split_skew = 500p

* reset from the supply ramp
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})

vdiff vd 0 pwl(
+ 0 {(level0-512)*lsb}
+ {1*tconv-120n} {(level0-512)*lsb} {1*tconv-120n+tstep} {(level1-512)*lsb}
+ {2*tconv-120n} {(level1-512)*lsb} {2*tconv-120n+tstep} {(level2-512)*lsb}
+ {3*tconv-120n} {(level2-512)*lsb} {3*tconv-120n+tstep} {(level3-512)*lsb}
+ {4*tconv-120n} {(level3-512)*lsb} {4*tconv-120n+tstep} {(level4-512)*lsb}
+ {5*tconv-120n} {(level4-512)*lsb} {5*tconv-120n+tstep} {(level5-512)*lsb}
+ {6*tconv-120n} {(level5-512)*lsb} {6*tconv-120n+tstep} {(level6-512)*lsb}
+ {7*tconv-120n} {(level6-512)*lsb} {7*tconv-120n+tstep} {(level7-512)*lsb}
+ {8*tconv-120n} {(level7-512)*lsb} {8*tconv-120n+tstep} {(level8-512)*lsb} )

* reltol 3e-4: 1e-3 moved the gain by 0.003 at fast against 1e-4, and 3e-4 by 0.001
.option method=gear reltol=3e-4 klu
.save v(clk) v(samp) v(split) v(amp) v(vcm)
+ v(xadc.left_p) v(xadc.left_n) v(xadc.fine_p) v(xadc.fine_n) v(xadc.fbout_p) v(xadc.fbout_n)
+ v(xadc.xsplit_p.g) v(xadc.xamp.sw) v(xadc.xsamp_p.g) v(xadc.pre_en)
+ @n.xadc.xamp.xmt.nsg13_lv_pmos[vds] @n.xadc.xamp.xmt.nsg13_lv_pmos[vdss]

.control
set num_threads=1
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 1650n uic
* controls after their clock edges: samp falls on rising edge 2, amp rises on falling edge 8
meas tran t_clk_rise when v(clk)=0.6 rise=5
meas tran t_samp_fall when v(samp)=0.6 fall=1
meas tran t_clk_fall when v(clk)=0.6 fall=11
meas tran t_amp_rise when v(amp)=0.6 rise=1
let clk_to_samp_ps = 1e12 * (t_samp_fall - t_clk_rise)
let clk_to_amp_ps = 1e12 * (t_amp_rise - t_clk_fall)
echo "clk_to_samp_ps = $&clk_to_samp_ps"
echo "clk_to_amp_ps = $&clk_to_amp_ps"

* per conversion: left node just before the split opens, fine node as SW2 opens and 5 ns
* earlier, and the amplifier's output common mode against VCM
let k = 0
while k < 8
  let edge = k + 1
  meas tran t_split when v(split)=0.6 fall=$&edge
  meas tran t_open when v(amp)=0.6 fall=$&edge
  let t_left = t_split - 0.3n
  let t_early = t_open - 5n
  meas tran left_p find v(xadc.left_p) at=$&t_left
  meas tran left_n find v(xadc.left_n) at=$&t_left
  meas tran fine_p find v(xadc.fine_p) at=$&t_open
  meas tran fine_n find v(xadc.fine_n) at=$&t_open
  meas tran early_p find v(xadc.fine_p) at=$&t_early
  meas tran early_n find v(xadc.fine_n) at=$&t_early
  meas tran out_p find v(xadc.fbout_p) at=$&t_open
  meas tran out_n find v(xadc.fbout_n) at=$&t_open
  meas tran ref_cm find v(vcm) at=$&t_open
  let left = left_p - left_n
  let fine = fine_p - fine_n
  let early = early_p - early_n
  let out_cm = (out_p + out_n)/2 - ref_cm
  echo "residue_sample $&k $&left $&fine $&early $&out_cm"
  let k = k + 1
end

* switch order: SW1 closes after the split gate has fallen, the preamplifier turns on
* after the sampling gate has fallen
let gap_split = 1
let gap_sample = 1
let k = 1
while k < 8
  let t_start = 50n + k * 200n
  meas tran t_split_gate when v(xadc.xsplit_p.g)=0.3 fall=1 td=$&t_start
  meas tran t_sw1 when v(xadc.xamp.sw)=0.6 rise=1 td=$&t_start
  meas tran t_sample_gate when v(xadc.xsamp_p.g)=0.3 fall=1 td=$&t_start
  meas tran t_pre when v(xadc.pre_en)=0.6 rise=1 td=$&t_start
  let gap_split = min(gap_split, t_sw1 - t_split_gate)
  let gap_sample = min(gap_sample, t_pre - t_sample_gate)
  let k = k + 1
end
let split_to_sw1_ps = 1e12 * gap_split
let sample_to_preamp_ps = 1e12 * gap_sample
echo "split_to_sw1_ps = $&split_to_sw1_ps"
echo "sample_to_preamp_ps = $&sample_to_preamp_ps"

* tail saturation margin of the input pair over the four gain conversions
let tail_margin = abs(@n.xadc.xamp.xmt.nsg13_lv_pmos[vds]) - @n.xadc.xamp.xmt.nsg13_lv_pmos[vdss]
meas tran tail_margin_low min tail_margin from=850n to=1650n
let tail_margin_mv = 1000 * tail_margin_low
echo "tail_margin_mv = $&tail_margin_mv"
.endc
