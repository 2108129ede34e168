Model parameters: comparator input-referred noise from .noise at its comparing operating point
.include @header@
.include @netlist@

* The comparator alone, first in the deck as in its offset run. ngspice's transient is
* noiseless, so the figure is the preamplifier's output noise over its gain, an estimate.
xdut inp inn clk en pre_en out vdd vss ibias comparator

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref bias_ref 0 10u
xfeed_diode bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfeed_mirror ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* preamplifier on, latch held in reset with the clock high, inputs at VCM
vclk clk 0 {vdd}
ven en 0 {vdd}
vpre pre_en 0 {vdd}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xload_n load_y out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load_y out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
set numdgt=10
* ngspice runs no .noise under KLU
option sparse
ac lin 1 1k 1k
let preamp_gain = abs(v(xdut.pre2_a) - v(xdut.pre2_b))
set preamp_gain = "$&preamp_gain"
noise v(xdut.pre2_a, xdut.pre2_b) vinp dec 20 1k 10g
let cmp_noise = onoise_total / $preamp_gain
echo "cmp_noise $preamp_gain $&cmp_noise"

let draw_comparator = @n.xdut.xin1_p.nsg13_lv_pmos[delvto]
echo "draw_comparator $&draw_comparator"
.endc
.end
