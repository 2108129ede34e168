Residue amplifier start-up from the supply ramp and after a reset in mid-conversion
.include netlist/sar_adc.spice
.include tb/converter_harness.spice

* Four conversions from the supply ramp show the CMFB's start-up. Conversion 4 converts
* another level, as the gain bench's last one does, because at slow the conversion after it
* still carries some of its residue. A reset then cuts conversion 5 short in its amplification
* phase, and conversions 6 to 9 show the recovery on the first level.
.param level = 300.5
.param level_before_reset = 606.5

.param tconv = 200n
.param tstep = 2n
.csparam tconv = {tconv}
.csparam lsb = {lsb}

* the split control arrives 500 ps after the amplifier's
.param split_skew = 500p

* Reset from the supply ramp, and again from 1170 ns, 14 ns into conversion 5's amplification.
* The second release comes just before a rising edge at 62.5 ns past a multiple of tconv, so
* the frames after it keep the grid of the first ones.
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd} 1170n {vdd} 1170.1n 0 1260n 0 1260.1n {vdd})

* the input moves in the hold of the conversion before each change
vdiff vd 0 pwl(
+ 0 {(level-512)*lsb}
+ {4*tconv-120n} {(level-512)*lsb} {4*tconv-120n+tstep} {(level_before_reset-512)*lsb}
+ {5*tconv-120n} {(level_before_reset-512)*lsb} {5*tconv-120n+tstep} {(level-512)*lsb} )

* reltol 3e-3 as in the ramp: against 1e-4 no counted conversion's output common mode moved
* by more than 0.15 mV at 1e-3, and against 1e-3 by 0.10, 0.07 and 0.13 mV at 3e-3 (typical,
* slow, fast) with every count the same, in 30 % less time
.option method=gear reltol=3e-3 klu
.save v(split) v(amp) v(vcm) v(valid)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xadc.left_p) v(xadc.left_n) v(xadc.fine_p) v(xadc.fine_n) v(xadc.fbout_p) v(xadc.fbout_n)

.control
set num_threads=1
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 2070n uic
* per conversion: left node just before the split opens, fine node as SW2 opens and 5 ns
* earlier, and the amplifier's output common mode against VCM
let k = 0
while k < 10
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

* per completed conversion: its code, and the fine node's last residue 0.25 ns before the
* strobe of falling edge 15, which places the input within the code's bin
echo "residue_lsb $&lsb"
let k = 0
while k < 10
  let edge = k + 1
  if k > 5
    let edge = k
  end
  if k <> 5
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
    let t_last = 50n + k * tconv + 193.5n
    meas tran last_p find v(xadc.fine_p) at=$&t_last
    meas tran last_n find v(xadc.fine_n) at=$&t_last
    let last = last_p - last_n
    echo "residue_code $&k $&code $&last"
  end
  let k = k + 1
end
.endc
.end
