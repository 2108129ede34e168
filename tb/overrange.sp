Over-range inputs: whole converter on transistors, codes clip and the next conversion recovers
.include netlist/sar_adc.spice
.include tb/converter_harness.spice

* input levels, in LSB from the bottom of the range (code n is centred on n + 0.5)
* Two conversions settle the converter and two more give the reference codes. The
* over-range levels lie 10 % of the full scale beyond each end (each input 0.911 V and
* 0.089 V), and each is followed by the reference level from the other end.
.param level0 = 300.5
.param level1 = 700.5
.param level2 = 900.5
.param level3 = 120.5
.param level4 = -102.4
.param level5 = 900.5
.param level6 = 1126.4
.param level7 = 120.5

.param tconv = 200n
.param tstep = 2n
.param split_skew = 1p

* controller reset through the supply ramp; it leaves reset before the rising edge at 62.5 ns
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})

* each level changes 30 ns after its predecessor's sampling has ended
vdiff vd 0 pwl(
+ 0 {(level0-512)*lsb}
+ {1*tconv-120n} {(level0-512)*lsb} {1*tconv-120n+tstep} {(level1-512)*lsb}
+ {2*tconv-120n} {(level1-512)*lsb} {2*tconv-120n+tstep} {(level2-512)*lsb}
+ {3*tconv-120n} {(level2-512)*lsb} {3*tconv-120n+tstep} {(level3-512)*lsb}
+ {4*tconv-120n} {(level3-512)*lsb} {4*tconv-120n+tstep} {(level4-512)*lsb}
+ {5*tconv-120n} {(level4-512)*lsb} {5*tconv-120n+tstep} {(level5-512)*lsb}
+ {6*tconv-120n} {(level5-512)*lsb} {6*tconv-120n+tstep} {(level6-512)*lsb}
+ {7*tconv-120n} {(level6-512)*lsb} {7*tconv-120n+tstep} {(level7-512)*lsb} )

.option method=gear reltol=1e-3 klu
.save v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vinp) v(vinn)

.control
set num_threads=1
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 1670n uic
* codes, read 6 ns into each valid cycle
foreach k 0 1 2 3 4 5 6 7
  let edge = $k + 1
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
  let code_$k = code
  echo "overrange_code $k $&code"
end

* largest input seen by the sampling switches
meas tran vinp_max max v(vinp) from=50n to=1670n
meas tran vinn_max max v(vinn) from=50n to=1670n

let code_below = code_4
let code_above = code_6
let recovery_error_lsb = max(abs(code_5 - code_2), abs(code_7 - code_3))
let reference_error_lsb = max(abs(code_2 - 900), abs(code_3 - 120))
let input_max_v = max(vinp_max, vinn_max)
echo "code_below = $&code_below"
echo "code_above = $&code_above"
echo "recovery_error_lsb = $&recovery_error_lsb"
echo "reference_error_lsb = $&reference_error_lsb"
echo "input_max_v = $&input_max_v"
.endc
.end
