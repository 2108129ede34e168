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
.save v(xadc.fine_p) v(xadc.fine_n) v(lsb_level) v(xadc.xcmp.cs1)

* static current of every device on the top plates, for the drift after a bit moves
* Each is the current into the device at its top-plate terminal. Capacitive currents are
* not in these device figures.
.save @n.xadc.xsamp_p.xmain.nsg13_lv_nmos[ise] @n.xadc.xsamp_n.xmain.nsg13_lv_nmos[ise]
+ @n.xadc.xsplit_p.xmain.nsg13_lv_nmos[ige] @n.xadc.xsplit_p.xmain.nsg13_lv_nmos[ibe]
+ @n.xadc.xsplit_n.xmain.nsg13_lv_nmos[ige] @n.xadc.xsplit_n.xmain.nsg13_lv_nmos[ibe]
+ @n.xadc.xsplit_p.xmin.nsg13_lv_nmos[ise] @n.xadc.xsplit_n.xmin.nsg13_lv_nmos[ise]
+ @n.xadc.xamp.xsw1pn.nsg13_lv_nmos[ide] @n.xadc.xamp.xsw1pp.nsg13_lv_pmos[ide]
+ @n.xadc.xamp.xsw1nn.nsg13_lv_nmos[ide] @n.xadc.xamp.xsw1np.nsg13_lv_pmos[ide]
+ @n.xadc.xamp.xsw2nn.nsg13_lv_nmos[ise] @n.xadc.xamp.xsw2np.nsg13_lv_pmos[ise]
+ @n.xadc.xamp.xsw2pn.nsg13_lv_nmos[ise] @n.xadc.xamp.xsw2pp.nsg13_lv_pmos[ise]
+ @n.xadc.xcmp.xin1_p.nsg13_lv_pmos[ige] @n.xadc.xcmp.xin1_n.nsg13_lv_pmos[ige]

.control
set num_threads=1
* Every source starts at 0 V with the supply ramp, so the all-zero state is the operating
* point and the run starts from it (uic): with the isolated wells' junctions and KLU,
* ngspice's own operating point fails at -20 C.
tran 0.2n 180n uic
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

* top-plate currents while CC5's step drifts, 115 to 135 ns, in nA
meas tran fine_p_settled find v(xadc.fine_p) at=115n
meas tran fine_p_late find v(xadc.fine_p) at=135n
meas tran fine_n_settled find v(xadc.fine_n) at=115n
meas tran fine_n_late find v(xadc.fine_n) at=135n
meas tran tail_settled find v(xadc.xcmp.cs1) at=115n
meas tran tail_late find v(xadc.xcmp.cs1) at=135n
let drift_p_mv = 1000 * (fine_p_late - fine_p_settled)
let drift_n_mv = 1000 * (fine_n_late - fine_n_settled)
let drift_tail_mv = 1000 * (tail_late - tail_settled)
echo "drift_fine_p_mv = $&drift_p_mv"
echo "drift_fine_n_mv = $&drift_n_mv"
echo "drift_cmp_tail_mv = $&drift_tail_mv"
let i_samp_p = @n.xadc.xsamp_p.xmain.nsg13_lv_nmos[ise]
let i_samp_n = @n.xadc.xsamp_n.xmain.nsg13_lv_nmos[ise]
let i_split_p = 0 - @n.xadc.xsplit_p.xmain.nsg13_lv_nmos[ige] - @n.xadc.xsplit_p.xmain.nsg13_lv_nmos[ibe]
let i_split_n = 0 - @n.xadc.xsplit_n.xmain.nsg13_lv_nmos[ige] - @n.xadc.xsplit_n.xmain.nsg13_lv_nmos[ibe]
let i_splitx_p = @n.xadc.xsplit_p.xmin.nsg13_lv_nmos[ise]
let i_splitx_n = @n.xadc.xsplit_n.xmin.nsg13_lv_nmos[ise]
let i_sw1_p = @n.xadc.xamp.xsw1pn.nsg13_lv_nmos[ide] + @n.xadc.xamp.xsw1pp.nsg13_lv_pmos[ide]
let i_sw1_n = @n.xadc.xamp.xsw1nn.nsg13_lv_nmos[ide] + @n.xadc.xamp.xsw1np.nsg13_lv_pmos[ide]
let i_sw2_p = @n.xadc.xamp.xsw2nn.nsg13_lv_nmos[ise] + @n.xadc.xamp.xsw2np.nsg13_lv_pmos[ise]
let i_sw2_n = @n.xadc.xamp.xsw2pn.nsg13_lv_nmos[ise] + @n.xadc.xamp.xsw2pp.nsg13_lv_pmos[ise]
let i_cmp_p = @n.xadc.xcmp.xin1_p.nsg13_lv_pmos[ige]
let i_cmp_n = @n.xadc.xcmp.xin1_n.nsg13_lv_pmos[ige]
foreach dev samp_p samp_n split_p split_n splitx_p splitx_n sw1_p sw1_n sw2_p sw2_n cmp_p cmp_n
  meas tran cur_$dev avg i_$dev from=115n to=135n
  let cur_na = cur_$dev * 1e9
  echo "topplate_na_$dev = $&cur_na"
end
.endc
.end
