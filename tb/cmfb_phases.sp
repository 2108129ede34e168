CMFB in the converter's phases: amplifier with its array and comparator, no controller
.include netlist/sar_adc.spice

.include tb/converter_supplies.spice

* zero input through 50 ohm
rinp vcm_src vinp 50
rinn vcm_src vinn 50

* Phase controls timed as the controller's, 0.55 ns after their clock edges, with every
* bottom plate on VCM and the comparator idle. A frame of 200 ns starts at 50 ns, sampling
* ends on rising edge 2, the split opens and the amplifier starts on falling edge 8, and
* SW1 and SW2 open on rising edge 11.
vclock clk_src 0 pulse(0 {vdd} 25n 100p 100p 6.15n 12.5n)
rclock clk_src clk 50
vsamp samp_src 0 pulse({vdd} 0 75.45n 100p 100p 174.9n 200n)
rsamp samp_src samp 50
vsplit split_src 0 pulse({vdd} 0 156.7n 100p 100p 93.7n 200n)
rsplit split_src split 50
vamp amp_src 0 pulse(0 {vdd} 156.7n 100p 100p 31.15n 200n)
ramp amp_src amp 50
vlow low 0 0

xadc vinp vinn clk samp split amp low
+ low low low low low low low low low low low low low low low low low low low low
+ cmp vref vcm ibias vdd 0 sar_adc

.option method=gear reltol=1e-4 klu
.save v(vcm) v(amp) v(xadc.fbout_p) v(xadc.fbout_n) v(xadc.xamp.ctrl)
+ v(xadc.fine_p) v(xadc.fine_n) v(xadc.fbin_p) v(xadc.fbin_n) v(xadc.left_p) v(xadc.left_n)

.control
set num_threads=1
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 1650n uic
* per frame, at the end of reset (just before amp rises) and at the end of amplification
* (just before SW2 opens): output common mode and ctrl against VCM, and the fine node's
* common mode, all in mV
let k = 0
while k < 8
  let phase = 0
  while phase < 2
    let t_read = 156.5n + k * 200n
    if phase > 0
      let t_read = 187.8n + k * 200n
    end
    meas tran out_p find v(xadc.fbout_p) at=$&t_read
    meas tran out_n find v(xadc.fbout_n) at=$&t_read
    meas tran ctrl find v(xadc.xamp.ctrl) at=$&t_read
    meas tran fine_p find v(xadc.fine_p) at=$&t_read
    meas tran fine_n find v(xadc.fine_n) at=$&t_read
    meas tran in_p find v(xadc.fbin_p) at=$&t_read
    meas tran in_n find v(xadc.fbin_n) at=$&t_read
    meas tran ref_cm find v(vcm) at=$&t_read
    let out_cm = 1000 * ((out_p + out_n)/2 - ref_cm)
    let ctrl_cm = 1000 * (ctrl - ref_cm)
    let fine_cm = 1000 * ((fine_p + fine_n)/2 - ref_cm)
    let in_cm = 1000 * ((in_p + in_n)/2 - ref_cm)
    if phase > 0
      echo "cmfb_amplify $&k out $&out_cm ctrl $&ctrl_cm fine $&fine_cm input $&in_cm"
    else
      echo "cmfb_reset $&k out $&out_cm ctrl $&ctrl_cm fine $&fine_cm input $&in_cm"
    end
    let phase = phase + 1
  end
  let k = k + 1
end
let output_cm_offset_mv = abs(out_cm)
echo "output_cm_offset_mv = $&output_cm_offset_mv"
.endc
.end
