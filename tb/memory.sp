Memory between conversions: one held level converted after different predecessors
.include netlist/sar_adc.spice
.include tb/converter_harness.spice

* input levels, in LSB from the bottom of the range (code n is centred on n + 0.5)
* Two conversions settle the converter, as in the ramp. The held level then follows a far
* low level, itself and a far high level, so conversions 3, 4 and 6 see the same input after
* steps of +550, 0 and -372 LSB. It sits 0.15 LSB below a bin edge, where a small memory
* already moves the code.
.param level0 = 300.5
.param level1 = 450.5
.param level2 = 51.3
.param level3 = 600.85
.param level4 = 600.85
.param level5 = 972.7
.param level6 = 600.85

.param tconv = 200n
.param tstep = 2n
.param split_skew = 1p
.csparam lsb = {lsb}

vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})

* a level changes about 4 ns after its predecessor's sampling has ended
vdiff vd 0 pwl(
+ 0 {(level0-512)*lsb}
+ {1*tconv-120n} {(level0-512)*lsb} {1*tconv-120n+tstep} {(level1-512)*lsb}
+ {2*tconv-120n} {(level1-512)*lsb} {2*tconv-120n+tstep} {(level2-512)*lsb}
+ {3*tconv-120n} {(level2-512)*lsb} {3*tconv-120n+tstep} {(level3-512)*lsb}
+ {4*tconv-120n} {(level3-512)*lsb} {4*tconv-120n+tstep} {(level4-512)*lsb}
+ {5*tconv-120n} {(level4-512)*lsb} {5*tconv-120n+tstep} {(level5-512)*lsb}
+ {6*tconv-120n} {(level5-512)*lsb} {6*tconv-120n+tstep} {(level6-512)*lsb} )

* reltol 3e-3 with KLU: at slow against 1e-4 without it, every code stays, the held top plate
* 5 ns after the edge moves by 0.015 LSB at most and the figure reads 0.0030 against 0.0026
* LSB, in a third of the run time
.option method=gear reltol=3e-3 klu
.save v(samp) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xadc.left_p) v(xadc.left_n)

.control
set num_threads=1
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 1470n uic

* codes, and the differential top plate 1 ns before and 5 ns after each sampling edge
let k = 0
while k < 7
  let edge = k + 1
  meas tran t_valid when v(valid)=0.6 rise=$&edge
  let t_read = t_valid + 6n
  let code = 0
  let bit = 0
  foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    meas tran v_bit find v($node) at=$&t_read
    if v_bit > 0.6
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let t_from = k * 200n + 60n
  meas tran t_edge when v(samp)=0.6 fall=1 td=$&t_from
  let t_before = t_edge - 1n
  let t_after = t_edge + 5n
  meas tran before_p find v(xadc.left_p) at=$&t_before
  meas tran before_n find v(xadc.left_n) at=$&t_before
  meas tran after_p find v(xadc.left_p) at=$&t_after
  meas tran after_n find v(xadc.left_n) at=$&t_after
  let before_lsb = (before_p - before_n) / lsb
  let after_lsb = (after_p - after_n) / lsb
  echo "memory_conversion $&k code $&code before $&before_lsb after $&after_lsb"
  if k eq 3
    let code_far_low = code
    let before_far_low = before_lsb
    let after_far_low = after_lsb
  end
  if k eq 4
    let code_same = code
    let before_same = before_lsb
    let after_same = after_lsb
  end
  if k eq 6
    let code_far_high = code
    let before_far_high = before_lsb
    let after_far_high = after_lsb
  end
  let k = k + 1
end

* largest difference over the three pairs of the held level
let topplate_diff_lsb = abs(after_same - after_far_low)
let topplate_diff_before_lsb = abs(before_same - before_far_low)
let code_diff_lsb = abs(code_same - code_far_low)
foreach other far_low same
  if abs(after_far_high - after_$other) > topplate_diff_lsb
    let topplate_diff_lsb = abs(after_far_high - after_$other)
  end
  if abs(before_far_high - before_$other) > topplate_diff_before_lsb
    let topplate_diff_before_lsb = abs(before_far_high - before_$other)
  end
  if abs(code_far_high - code_$other) > code_diff_lsb
    let code_diff_lsb = abs(code_far_high - code_$other)
  end
end
echo "topplate_diff_lsb = $&topplate_diff_lsb"
echo "topplate_diff_before_lsb = $&topplate_diff_before_lsb"
echo "code_diff_lsb = $&code_diff_lsb"
.endc
.end
