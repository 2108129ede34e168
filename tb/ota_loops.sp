ota loop gain and operating point, amplification configuration

* supply, references and bias
vsup vdd 0 {vdd}
vcmsrc vcm_s 0 {vcm}
rvcm vcm_s vcm 10
cvcm vcm 0 100p
ibias 0 ibias dc 10u

* amplification phase: amp and split_off held high through 50 ohm
vamp amp_s 0 {vdd}
ramp amp_s amp 50
vsplit split_s 0 {vdd}
rsplit split_s split_off 50

* bottom plates held at VCM
.include tb/bottom_plates_vcm.spice

* comparator on the fine node, idle with its preamplifier on, as while the amplifier settles
vclk clk 0 {vdd}
vcmp_en cmp_en 0 0
vpre_en pre_en 0 {vdd}
xcmp fine_p fine_n clk cmp_en pre_en cmp vdd 0 ibias_cmp comparator

xarr left_p left_n fine_p fine_n fbin_ap fbin_an fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac

xota left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n fbout_p fbout_n amp split_off vcm ibias ibias_cmp vdd 0 ota

* the front end's estimated wire loads, as in netlist/front_end.spice
xwire_left_p left_p 0 cparasitic c=3.5f
xwire_left_n left_n 0 cparasitic c=3.5f
xwire_fbin_p fbin_p 0 cparasitic c=2.8f
xwire_fbin_n fbin_n 0 cparasitic c=2.8f
xwire_fbout_p fbout_p 0 cparasitic c=2.8f
xwire_fbout_n fbout_n 0 cparasitic c=2.8f
xwire_fine_p fine_p vcm cparasitic c=26.3f
xwire_fine_n fine_n vcm cparasitic c=26.3f
xwire_cmp_p fine_p 0 cparasitic c=0.7f
xwire_cmp_n fine_n 0 cparasitic c=0.7f

* loop probe between the array's summing node (fbin_a) and the amplifier input (fbin)
vprbp fbin_p fbin_ap dc 0 ac 0
vprbn fbin_n fbin_an dc 0 ac 0
iprbp 0 fbin_p dc 0 ac 0
iprbn 0 fbin_n dc 0 ac 0
* The CMFB loop closes inside the block, so it is measured by injecting current in turn into ctrl
* (reached by its hierarchical name) and into both outputs, and combining the four node voltages.
ictrl 0 xota.ctrl dc 0 ac 0
ioutp 0 fbout_p dc 0 ac 0
ioutn 0 fbout_n dc 0 ac 0

* Bench-only DC paths. The summing nodes and the CMFB sense node reach only capacitors and
* gates. In the switched steady state Cfb leaves reset empty and Cr clears Cs to zero volts, so
* a resistor across each Cfb and from each output to ctrl puts the operating point exactly there.
* They are 10 and 20 MOhm rather than gigaohms because the input pair's gate leakage (12 pA a side
* at typical, 0.15 nA at fast) would move the summing nodes by 10 mV or more through 1 GOhm.
* Their corners (about 12 kHz at fbin, 200 kHz at ctrl) sit far below both crossovers.
rdcp fbin_ap fbout_p 10meg
rdcn fbin_an fbout_n 10meg
rdcsp xota.ctrl fbout_p 20meg
rdcsn xota.ctrl fbout_n 20meg

* 1 TOhm from every node to ground, so the operating point converges by gmin stepping. At
* slow one mismatch sample found none, not even by the transient fallback, once the wire
* loads were added. Against the 10 MOhm paths above it moves the summing node by 1e-5.
.option rshunt=1e12

.control
set num_threads=1
op
let op_fbin_v = (v(fbin_p) + v(fbin_n)) / 2
let op_fbin_diff_mv = 1000 * (v(fbin_p) - v(fbin_n))
let op_out_diff_mv = 1000 * (v(fbout_p) - v(fbout_n))
let pair_dvth_mv = 1000 * (@n.xota.xm1.nsg13_lv_pmos[delvto] - @n.xota.xm2.nsg13_lv_pmos[delvto])
let op_out_cm_v = (v(fbout_p) + v(fbout_n)) / 2
let op_ctrl_v = v(xota.ctrl)
let op_d1_v = (v(xota.d1p) + v(xota.d1n)) / 2
let op_tail_v = v(xota.tail)
let op_ncas_v = v(xota.ncas)
let tail_margin_mv = 1000 * (@n.xota.xmt.nsg13_lv_pmos[vds] - @n.xota.xmt.nsg13_lv_pmos[vdss])
let pair_vsg_v = @n.xota.xm1.nsg13_lv_pmos[vgs]
let pair_vsg_plus_tail_vdsat_v = pair_vsg_v + @n.xota.xmt.nsg13_lv_pmos[vdss]
let power_uw = -1e6 * i(vsup) * v(vdd)
let ibias_cmp_ua = 1e6 * @n.xota.xmpc1.nsg13_lv_pmos[ids]
let ron_sw1_ohm = 1 / (@n.xota.xsw1pn.nsg13_lv_nmos[gds] + @n.xota.xsw1pp.nsg13_lv_pmos[gds])
let ron_sw2_ohm = 1 / (@n.xota.xsw2pn.nsg13_lv_nmos[gds] + @n.xota.xsw2pp.nsg13_lv_pmos[gds])
echo "op_fbin_v = $&op_fbin_v"
echo "op_fbin_diff_mv = $&op_fbin_diff_mv"
echo "op_out_diff_mv = $&op_out_diff_mv"
echo "pair_dvth_mv = $&pair_dvth_mv"
echo "op_out_cm_v = $&op_out_cm_v"
echo "op_ctrl_v = $&op_ctrl_v"
echo "op_d1_v = $&op_d1_v"
echo "op_tail_v = $&op_tail_v"
echo "op_ncas_v = $&op_ncas_v"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_vsg_v = $&pair_vsg_v"
echo "pair_vsg_plus_tail_vdsat_v = $&pair_vsg_plus_tail_vdsat_v"
echo "power_uw = $&power_uw"
echo "ibias_cmp_ua = $&ibias_cmp_ua"
echo "ron_sw1_ohm = $&ron_sw1_ohm"
echo "ron_sw2_ohm = $&ron_sw2_ohm"

* differential loop, voltage injection
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac dec 20 1 10g
let vf = v(fbin_p) - v(fbin_n)
let vb = v(fbin_ap) - v(fbin_an)
let tv = -vb / vf
let aol = (v(fbout_p) - v(fbout_n)) / vf
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0

* differential loop, current injection
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac dec 20 1 10g
let ib = i(vprbp) - i(vprbn)
let ti = ib / (1 - ib)
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0

* common-mode loop, current into ctrl
alter @ictrl[acmag] = 1
ac dec 20 1 10g
let vc1 = v(xota.ctrl)
let vo1 = (v(fbout_p) + v(fbout_n)) / 2
alter @ictrl[acmag] = 0

* common-mode loop, current into both outputs
alter @ioutp[acmag] = 0.5
alter @ioutn[acmag] = 0.5
ac dec 20 1 10g
let vc2 = v(xota.ctrl)
let vo2 = (v(fbout_p) + v(fbout_n)) / 2

* loop gains: Middlebrook's combination for the differential loop, the node pair for the CMFB loop
* (the CMFB figure is valid above about 1 MHz, where the bench resistors no longer load ctrl)
let tm = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let tc = -(vc2 / vo2) * (ac3.vo1 / ac3.vc1)
let tm_mag = abs(tm)
let tm_ph = 180 / pi * cph(tm)
let tc_mag = abs(tc)
let tc_ph = 180 / pi * cph(tc)
let aol_mag = abs(ac1.aol)
meas ac crossover_main when tm_mag=1 fall=1
meas ac phase_main find tm_ph at=crossover_main
meas ac crossover_cmfb when tc_mag=1 fall=1
meas ac phase_cmfb find tc_ph at=crossover_cmfb
let dc_gain_db = 20 * log10(aol_mag[0])
let crossover_main_mhz = crossover_main / 1e6
let crossover_cmfb_mhz = crossover_cmfb / 1e6
* cph unwraps from 1 Hz, where the CMFB figure is not valid, so it can land a turn off; each
* crossover phase is taken back into (-360, 0] deg
let pm_main_deg = 180 + phase_main - 360 * ceil(phase_main / 360)
let pm_cmfb_deg = 180 + phase_cmfb - 360 * ceil(phase_cmfb / 360)
let feedback_factor_1mhz = tm_mag[120] / aol_mag[120]
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_main_mhz = $&crossover_main_mhz"
echo "pm_main_deg = $&pm_main_deg"
echo "crossover_cmfb_mhz = $&crossover_cmfb_mhz"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "feedback_factor_1mhz = $&feedback_factor_1mhz"
.endc
.end
