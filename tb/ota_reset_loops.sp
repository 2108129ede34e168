ota loop gains in the reset configuration

* Between amplifications the amplifier follows itself through its reset switches, with Cr
* shared with Cs on ctrl and the reset Miller capacitors switched in. This deck measures both
* loops there. It is kept apart from tb/ota_loops.sp, whose mismatch samples give ota_offset,
* so that an operating point of this configuration cannot void that row.

* supply, references and bias
vsup vdd 0 {vdd}
vcmsrc vcm_s 0 {vcm}
rvcm vcm_s vcm 10
cvcm vcm 0 100p
ibias 0 ibias dc 10u

* reset: amp and split_off held low through 50 ohm, so SW1 and SW2 are open, the reset
* switches closed and Cr shared with Cs
vamp amp_s 0 0
ramp amp_s amp 50
vsplit split_s 0 0
rsplit split_s split_off 50

* bottom plates held at VCM
.include tb/bottom_plates_vcm.spice

* comparator on the fine node, idle with its preamplifier on
vclk clk 0 {vdd}
vcmp_en cmp_en 0 0
vpre_en pre_en 0 {vdd}
xcmp fine_p fine_n clk cmp_en pre_en cmp vdd 0 ibias_cmp comparator

xarr left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac

xota left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n out_p out_n amp split_off vcm
+ ibias ibias_cmp vdd 0 ota

* the front end's estimated wire loads, the same file as in netlist/front_end.spice; its
* vss is ground here
vgnd vss 0 0
.include netlist/front_end_wires.spice

* The left nodes track the input in reset; here they sit at VCM. SW1 and SW2 are open, so
* neither the left nor the fine nodes are in either loop.
rleft_p left_p vcm 1meg
rleft_n left_n vcm 1meg

* Loop probe between the output stage with its Miller networks (out) and everything else on
* fbout. Both loops pass through it: the differential one through the reset switches and
* the input pair, the CMFB one through Cs, Cr and ctrl.
vprbp fbout_p out_p dc 0 ac 0
vprbn fbout_n out_n dc 0 ac 0
iprbp 0 fbout_p dc 0 ac 0
iprbn 0 fbout_n dc 0 ac 0

* Bench-only DC paths. ctrl reaches only Cs, Cr and gates, so a resistor from each output
* puts it where the switched steady state leaves it, at the output common mode; with ctrl
* floating, the operating point can land on the latched state with both outputs at vdd.
* The reset switches already close the summing nodes on the outputs; the resistors across
* Cfb match tb/ota_loops.sp.
rdcp fbin_p fbout_p 10meg
rdcn fbin_n fbout_n 10meg
rdcsp xota.ctrl fbout_p 20meg
rdcsn xota.ctrl fbout_n 20meg
.option rshunt=1e12

* only what the figures below read
.save v(out_p) v(out_n) v(fbout_p) v(fbout_n) v(fbin_p) v(fbin_n) i(vprbp) i(vprbn)
+ v(xota.ctrl) v(xota.d1p) v(xota.d1n)
+ @n.xota.xmt.nsg13_lv_pmos[vds] @n.xota.xmt.nsg13_lv_pmos[vdss]

.control
set num_threads=1
op
let reset_out_cm_v = (v(fbout_p) + v(fbout_n)) / 2
let reset_in_cm_v = (v(fbin_p) + v(fbin_n)) / 2
let reset_ctrl_v = v(xota.ctrl)
let reset_d1_v = (v(xota.d1p) + v(xota.d1n)) / 2
let reset_tail_margin_mv = 1000 * (@n.xota.xmt.nsg13_lv_pmos[vds] - @n.xota.xmt.nsg13_lv_pmos[vdss])
echo "reset_out_cm_v = $&reset_out_cm_v"
echo "reset_in_cm_v = $&reset_in_cm_v"
echo "reset_ctrl_v = $&reset_ctrl_v"
echo "reset_d1_v = $&reset_d1_v"
echo "reset_tail_margin_mv = $&reset_tail_margin_mv"

* differential, then common-mode voltage injection
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac dec 20 1k 10g
let tv = -(v(out_p) - v(out_n)) / (v(fbout_p) - v(fbout_n))
alter @vprbn[acphase] = 0
ac dec 20 1k 10g
let tv = -(v(out_p) + v(out_n)) / (v(fbout_p) + v(fbout_n))
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0

* differential, then common-mode current injection
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac dec 20 1k 10g
let ib = i(vprbp) - i(vprbn)
let ti = ib / (1 - ib)
alter @iprbn[acphase] = 0
ac dec 20 1k 10g
let ib = (i(vprbp) + i(vprbn)) / 2
let ti = ib / (0.5 - ib)

* Middlebrook's combination for each loop
let tm = (ac1.tv * ac3.ti - 1) / (ac1.tv + ac3.ti + 2)
let tc = (ac2.tv * ac4.ti - 1) / (ac2.tv + ac4.ti + 2)
let tm_mag = abs(tm)
let tm_ph = 180 / pi * cph(tm)
let tc_mag = abs(tc)
let tc_ph = 180 / pi * cph(tc)
meas ac crossover_main when tm_mag=1 fall=1
meas ac phase_main find tm_ph at=crossover_main
meas ac crossover_cmfb when tc_mag=1 fall=1
meas ac phase_cmfb find tc_ph at=crossover_cmfb
* gain margins, printed beside the phase margins: the loop gain where its phase first
* reaches -180 deg
meas ac f180_main when tm_ph=-180 cross=1
meas ac t180_main find tm_mag at=f180_main
meas ac f180_cmfb when tc_ph=-180 cross=1
meas ac t180_cmfb find tc_mag at=f180_cmfb
let reset_gain_margin_main_db = -20 * log10(t180_main)
let reset_gain_margin_cmfb_db = -20 * log10(t180_cmfb)
let reset_loop_gain_db = 20 * log10(tm_mag[0])
let reset_crossover_main_mhz = crossover_main / 1e6
let reset_crossover_cmfb_mhz = crossover_cmfb / 1e6
* each crossover phase taken back into (-360, 0] deg, as in tb/ota_loops.sp
let pm_reset_main_deg = 180 + phase_main - 360 * ceil(phase_main / 360)
let pm_reset_cmfb_deg = 180 + phase_cmfb - 360 * ceil(phase_cmfb / 360)
echo "reset_loop_gain_db = $&reset_loop_gain_db"
echo "reset_crossover_main_mhz = $&reset_crossover_main_mhz"
echo "pm_reset_main_deg = $&pm_reset_main_deg"
echo "reset_crossover_cmfb_mhz = $&reset_crossover_cmfb_mhz"
echo "pm_reset_cmfb_deg = $&pm_reset_cmfb_deg"
echo "reset_gain_margin_main_db = $&reset_gain_margin_main_db"
echo "reset_gain_margin_cmfb_db = $&reset_gain_margin_cmfb_db"
.endc
.end
