Bit settling: CC5 and CC4 move while every other bit sits on its VCM switch
.include netlist/sar_adc.spice

.include tb/converter_supplies.spice

* LSB as a node, for the control section
vlsb lsb_level 0 {lsb}

* zero input through 50 ohm
rinp vcm_src vinp 50
rinn vcm_src vinn 50

* controls as the controller's bridges drive them, 100 ps edges
* The switches stay off for 20 ns after the supply ramp to charge their boost capacitors.
* Sampling ends at 80 ns with the split closed and the amplifier in reset, as in the
* coarse search. CC5 moves at 100 ns and CC4 at 140 ns.
vsamp samp 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
vsplit split 0 pwl(0 0 40n 0 40.1n {vdd})
vamp amp 0 0
vcmp_en cmp_en 0 0
vclk clk_src 0 0
rclk clk_src clk 50
vup9 up9 0 pwl(0 0 100n 0 100.1n {vdd})
vup8 up8 0 pwl(0 0 140n 0 140.1n {vdd})
vlow low 0 0

xadc vinp vinn clk samp split amp cmp_en
+ up9 up8 low low low low low low low low low low low low low low low low low low
+ cmp vref vcm ibias vdd 0 sar_adc

.option method=gear reltol=1e-4 klu
.save v(xadc.fine_p) v(xadc.fine_n) v(lsb_level)

.control
set num_threads=1
tran 0.2n 180n

* error at 5 ns against the value at 15 ns, over 40 driver time constants, in LSB
* The comparator's input pair then pulls the floating top plate by a few tenths of a mV
* over the next 20 ns as its tail node follows the large imbalance. That drift is input
* charge, not bit settling, so it is printed on its own.
let vtop = v(xadc.fine_p) - v(xadc.fine_n)
meas tran cc5_start find vtop at=99n
meas tran cc5_early find vtop at=105.05n
meas tran cc5_settled find vtop at=115n
meas tran cc5_late find vtop at=135n
meas tran cc4_early find vtop at=145.05n
meas tran cc4_settled find vtop at=155n
meas tran cc4_late find vtop at=175n
meas tran lsb find v(lsb_level) at=99n
let bit_settle_cc5_lsb = abs(cc5_settled - cc5_early) / lsb
let bit_settle_cc4_lsb = abs(cc4_settled - cc4_early) / lsb
let drift_cc5_mv = 1000 * abs(cc5_late - cc5_settled)
let drift_cc4_mv = 1000 * abs(cc4_late - cc4_settled)
let step_cc5_mv = 1000 * (cc5_settled - cc5_start)
let step_cc4_mv = 1000 * (cc4_settled - cc5_late)
echo "step_cc5_mv = $&step_cc5_mv"
echo "step_cc4_mv = $&step_cc4_mv"
echo "bit_settle_cc5_lsb = $&bit_settle_cc5_lsb"
echo "bit_settle_cc4_lsb = $&bit_settle_cc4_lsb"
echo "input_drift_cc5_mv = $&drift_cc5_mv"
echo "input_drift_cc4_mv = $&drift_cc4_mv"
.endc
.end
