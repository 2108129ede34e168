Model parameters: residue amplifier output noise in the amplification state, from .noise
.include @header@
.include @netlist@
.include @front_end@

* the converter first, so that a mismatch sample draws as in the converter benches
xadc vinp vinn clk samp split amp cmp_en
+ low low low low low low low low low low low low low low low low low low low low
+ cmp vref vcm ibias vdd 0 sar_adc

* supplies, references and bias, held
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p
ibias vdd ibias 10u

* amplification: SW1 and SW2 closed, split and sampling switches off, comparator idle
vsamp samp 0 0
vsplit split 0 0
vamp amp 0 {vdd}
vclk clk 0 {vdd}
vcmp_en cmp_en 0 0
vlow low 0 0
vin vin_src 0 dc {vcm} ac 1
rinp vin_src vinp 50
rinn vin_src vinn 50

* Bench-only DC paths, as in the loop bench: the summing nodes and the CMFB sense node reach
* only capacitors and gates, so 1 GOhm across each Cfb and 10 GOhm from each output to ctrl
* put the operating point where the switched steady state leaves it. Their corners sit near
* 120 Hz and 400 Hz, below the FFT's first bin where the noise is integrated from.
rdcp xadc.fbin_p xadc.fbout_p 1g
rdcn xadc.fbin_n xadc.fbout_n 1g
rdcsp xadc.xamp.ctrl xadc.fbout_p 10g
rdcsn xadc.xamp.ctrl xadc.fbout_n 10g

.option rshunt=1e12
.control
set num_threads=1
set numdgt=10
option sparse

* Fine-node noise as SW2 opens, integrated from one bin of the 4096-point FFT at 5 MS/s
* (1.22 kHz), because the amplifier is not auto-zeroed and its 1/f noise down there lands in
* the record. The input source only names the reference; its gain through the open sampling
* switch is not used.
noise v(xadc.fine_p, xadc.fine_n) vin dec 10 1.2k 10g
echo "amp_noise $&onoise_total"

let draw_amplifier = @n.xadc.xamp.xm1.nsg13_lv_pmos[delvto]
let draw_comparator = @n.xadc.xcmp.xin1_p.nsg13_lv_pmos[delvto]
echo "draw $&draw_amplifier $&draw_comparator"
.endc
.end
