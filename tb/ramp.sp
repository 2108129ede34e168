Eight-level ramp: whole converter on transistors with the controller in d_cosim
.include netlist/sar_adc.spice
.include tb/converter_harness.spice

* input levels, in LSB from the bottom of the range (code n is centred on n + 0.5)
* Two conversions settle the converter, as many as the supply ramp costs. Each
* end level is converted four times a quarter LSB apart, so the endpoint line carries 1/8 LSB
* of quantisation. 255.5, 512.5 and 766.5 sit within 2 LSB of a coarse-code boundary.
.param level0 = 300.5
.param level1 = 450.5
.param level2 = 51.125
.param level3 = 972.125
.param level4 = 150.5
.param level5 = 51.375
.param level6 = 972.375
.param level7 = 255.5
.param level8 = 400.5
.param level9 = 51.625
.param level10 = 972.625
.param level11 = 512.5
.param level12 = 650.5
.param level13 = 51.875
.param level14 = 972.875
.param level15 = 766.5

* Off-centre levels, converted after the eight-level ramp and kept out of its endpoint fit.
* A model error under half an LSB leaves a bin-centre code alone, so these sit 0.1 to 0.45
* LSB from their centres, two below mid-scale and two above, to show it.
.param level16 = 200.6
.param level17 = 380.9
.param level18 = 600.2
.param level19 = 850.05

.param tconv = 200n
.param tstep = 2n
.param split_skew = 1p

* controller reset through the supply ramp; it leaves reset before the rising edge at 62.5 ns
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})

* level sequence: a level changes about 4 ns after its predecessor's sampling has ended,
* so it is settled long before the next sampling phase
vdiff vd 0 pwl(
+ 0 {(level0-512)*lsb}
+ {1*tconv-120n} {(level0-512)*lsb} {1*tconv-120n+tstep} {(level1-512)*lsb}
+ {2*tconv-120n} {(level1-512)*lsb} {2*tconv-120n+tstep} {(level2-512)*lsb}
+ {3*tconv-120n} {(level2-512)*lsb} {3*tconv-120n+tstep} {(level3-512)*lsb}
+ {4*tconv-120n} {(level3-512)*lsb} {4*tconv-120n+tstep} {(level4-512)*lsb}
+ {5*tconv-120n} {(level4-512)*lsb} {5*tconv-120n+tstep} {(level5-512)*lsb}
+ {6*tconv-120n} {(level5-512)*lsb} {6*tconv-120n+tstep} {(level6-512)*lsb}
+ {7*tconv-120n} {(level6-512)*lsb} {7*tconv-120n+tstep} {(level7-512)*lsb}
+ {8*tconv-120n} {(level7-512)*lsb} {8*tconv-120n+tstep} {(level8-512)*lsb}
+ {9*tconv-120n} {(level8-512)*lsb} {9*tconv-120n+tstep} {(level9-512)*lsb}
+ {10*tconv-120n} {(level9-512)*lsb} {10*tconv-120n+tstep} {(level10-512)*lsb}
+ {11*tconv-120n} {(level10-512)*lsb} {11*tconv-120n+tstep} {(level11-512)*lsb}
+ {12*tconv-120n} {(level11-512)*lsb} {12*tconv-120n+tstep} {(level12-512)*lsb}
+ {13*tconv-120n} {(level12-512)*lsb} {13*tconv-120n+tstep} {(level13-512)*lsb}
+ {14*tconv-120n} {(level13-512)*lsb} {14*tconv-120n+tstep} {(level14-512)*lsb}
+ {15*tconv-120n} {(level14-512)*lsb} {15*tconv-120n+tstep} {(level15-512)*lsb}
+ {16*tconv-120n} {(level15-512)*lsb} {16*tconv-120n+tstep} {(level16-512)*lsb}
+ {17*tconv-120n} {(level16-512)*lsb} {17*tconv-120n+tstep} {(level17-512)*lsb}
+ {18*tconv-120n} {(level17-512)*lsb} {18*tconv-120n+tstep} {(level18-512)*lsb}
+ {19*tconv-120n} {(level18-512)*lsb} {19*tconv-120n+tstep} {(level19-512)*lsb} )

* reltol 3e-3: side by side with 1e-3 (typical, slow, fast) the code errors stay 0.607, 0.664
* and 0.378 LSB, the held top plates move by 0.028, 0.095 and 0.013 LSB (at slow 0.095 and
* 0.071 LSB on two conversions, the rest within 0.04), and one end code at fast whose top
* plate agrees within 0.01 LSB turns from 47 to 48; the run takes 28 % less CPU
.option method=gear reltol=3e-3 klu
.save v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(samp)
+ v(xadc.left_p) v(xadc.left_n)
+ i(vsupply) i(vrefsrc) i(vcmsrc) v(vdd) v(vref_src) v(vcm_src)

.control
set num_threads=1
set numdgt=10
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 4070n uic

* codes, read 6 ns into each valid cycle
let k = 0
while k < 20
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
  echo "ramp_code $&k $&code"
  let k = k + 1
end

* held differential top plate 1 ns before rising edge 3, where CC5 first moves
* Rising edge 2 is the last clock edge before samp falls, and the clock's edges cross
* mid-supply 25.05 ns plus whole periods.
let k = 0
while k < 20
  let edge = k + 1
  meas tran t_samp when v(samp)=0.6 fall=$&edge
  let cycles = floor((t_samp - 25.05n) / 12.5n)
  let t_top = 25.05n + (cycles + 1) * 12.5n - 1n
  meas tran top_p find v(xadc.left_p) at=$&t_top
  meas tran top_n find v(xadc.left_n) at=$&t_top
  let top = top_p - top_n
  echo "ramp_top $&k $&t_top $&top"
  let k = k + 1
end

* power over the fourteen conversions of the eight-level ramp
let pw_vdd = -v(vdd) * i(vsupply)
let pw_vref = -v(vref_src) * i(vrefsrc)
let pw_vcm = -v(vcm_src) * i(vcmsrc)
meas tran p_vdd avg pw_vdd from=450n to=3250n
meas tran p_vref avg pw_vref from=450n to=3250n
meas tran p_vcm avg pw_vcm from=450n to=3250n
echo "ramp_power_w $&p_vdd $&p_vref $&p_vcm"
.endc
.end
