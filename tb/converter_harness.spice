* Converter harness shared by the whole-converter benches: clock, controller and the
* converter itself, with the supplies of tb/converter_supplies.spice. The deck defines the
* differential input vd and the controller reset rst_n.

.include tb/converter_supplies.spice

* 80 MHz clock, first rising edge at 25 ns
vclock clk_src 0 pulse(0 {vdd} 25n 100p 100p 6.15n 12.5n)
rclock clk_src clk 50

* differential input around VCM through 50 ohm
rdiff vd 0 1meg
einp inp_src vcm_src vd 0 0.5
einn inn_src vcm_src vd 0 -0.5
rinp inp_src vinp 50
rinn inn_src vinn 50

* controller: bridges of 100 ps edges into the blocks' own input inverters
* The output delay follows the routed controller (flow/run.sh): its controls leave 0.51 to
* 0.60 ns after their clock edge at typical. With 100 ps at the input bridge and half of the
* 100 ps output edge, 450 ps puts the latest control (amp) at mid-supply 0.60 ns after its edge.
* d_cosim lists the wrapper's output ports in order, each most significant bit first.
.param ctrl_input_delay = 100p
.param ctrl_output_delay = 450p
aclock_in [clk rst_n cmp] [dclk drst dcmp] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={ctrl_input_delay} fall_delay={ctrl_input_delay})
actrl [dcmp drst dclk]
+ [ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 dcmp_en damp dsplit dsamp
+ dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay={ctrl_output_delay}
* The split control can be made to arrive late (split_skew, set by the deck), as routing
* may leave it, to show that SW1 and SW2 wait for the split switch itself.
askew dsplit dsplit_late skew
.model skew d_buffer(rise_delay={split_skew} fall_delay={split_skew} input_load=1e-15)
acontrols [dsamp dsplit_late damp dcmp_en dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+ ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0]
+ [samp split amp cmp_en up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] to_analog
acode [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* the converter
xadc vinp vinn clk samp split amp cmp_en
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmp vref vcm ibias vdd 0 sar_adc

