Model parameters: array groups and top-plate node totals in the coarse search's hold state
.include @header@
.include @netlist@
.include @front_end@

* The converter comes first, as in the converter benches, so that a mismatch sample draws
* its devices as they do.
xadc vinp vinn clk samp split amp cmp_en
+ low low low low low low low low low low low low low low low low low low low low
+ cmp vref vcm ibias vdd 0 sar_adc

* supplies, references and bias, held
* VCM is held directly by its source here, so that the current into it is the array's own.
* Through 10 ohm the drivers' VCM switches, about 15 ohm in parallel, would take a third of it.
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcmsrc vcm 0 {vcm}
ibias vdd ibias 10u

* hold state of the coarse search: sampling and split switches off, amplifier in reset,
* preamplifier on (its enable is the sampling switch's sense), latch idle with the clock high
vsamp samp 0 0
vsplit split 0 0
vamp amp 0 0
vclk clk 0 {vdd}
vcmp_en cmp_en 0 0
vlow low 0 0

* inputs at VCM through 50 ohm from their own source, so their current stays out of vcm
vin vin_src 0 {vcm}
rinp vin_src vinp 50
rinn vin_src vinn 50

* Every array pin but vcm is held at VCM by its own source, so the current into each source
* gives one coupling. The amplifier's side is held only for the Cfb and summing-node runs,
* through resistors switched from open to short, and stays in its reset loop before that.
vleft_p xadc.left_p 0 dc {vcm} ac 0
vleft_n xadc.left_n 0 dc {vcm} ac 0
vfine_p xadc.fine_p 0 dc {vcm} ac 0
vfine_n xadc.fine_n 0 dc {vcm} ac 0
vfbin_p fbin_p 0 dc {vcm} ac 0
vfbin_n fbin_n 0 dc {vcm} ac 0
vfbout_p fbout_p 0 dc {vcm} ac 0
vfbout_n fbout_n 0 dc {vcm} ac 0
rfbin_p fbin_p xadc.fbin_p 1e15
rfbin_n fbin_n xadc.fbin_n 1e15
rfbout_p fbout_p xadc.fbout_p 1e15
rfbout_n fbout_n xadc.fbout_n 1e15
vbp9 xadc.bp9 0 {vcm}
vbp8 xadc.bp8 0 {vcm}
vbp7 xadc.bp7 0 {vcm}
vbp6 xadc.bp6 0 {vcm}
vbp5 xadc.bp5 0 {vcm}
vbp4 xadc.bp4 0 {vcm}
vbp3 xadc.bp3 0 {vcm}
vbp2 xadc.bp2 0 {vcm}
vbp1 xadc.bp1 0 {vcm}
vbp0 xadc.bp0 0 {vcm}
vbn9 xadc.bn9 0 {vcm}
vbn8 xadc.bn8 0 {vcm}
vbn7 xadc.bn7 0 {vcm}
vbn6 xadc.bn6 0 {vcm}
vbn5 xadc.bn5 0 {vcm}
vbn4 xadc.bn4 0 {vcm}
vbn3 xadc.bn3 0 {vcm}
vbn2 xadc.bn2 0 {vcm}
vbn1 xadc.bn1 0 {vcm}
vbn0 xadc.bn0 0 {vcm}

* The CMFB and bootstrap nodes reach only capacitors and gates, so every node gets 1 TOhm
* to ground for the operating point. The amplifier's sense node ctrl also gets 20 MOhm from
* each output, as in the loop bench, which puts the amplifier at its switched steady state;
* with the shunts alone the operating point had the outputs at vdd. Newton's iteration then
* stalls at some samples on the switches' well junctions unless gmin is raised to 1e-10 S,
* which moves no figure of this deck in its fourth digit.
rdcsp xadc.xamp.ctrl xadc.fbout_p 20meg
rdcsn xadc.xamp.ctrl xadc.fbout_n 20meg
.option rshunt=1e12 gmin=1e-10
.control
set num_threads=1
set numdgt=10
save vleft_p#branch vleft_n#branch vfine_p#branch vfine_n#branch vfbin_p#branch vfbin_n#branch
+ vcmsrc#branch vbp9#branch vbp8#branch vbp7#branch vbp6#branch vbp5#branch vbp4#branch
+ vbp3#branch vbp2#branch vbp1#branch vbp0#branch vbn9#branch vbn8#branch vbn7#branch
+ vbn6#branch vbn5#branch vbn4#branch vbn3#branch vbn2#branch vbn1#branch vbn0#branch

* Two nodes are driven at once: a left node in phase and the other side's fine node in
* quadrature. They share no path, and the left node reaches the held sources through
* capacitors alone, so the imaginary part of each source's current comes from the left node
* and the real part from the fine node. The comparator's pair between the fine nodes is not
* a plain capacitor, but its quadrature current lands only in the imaginary part of the
* other fine node's source, which is not read.
let scale = 1 / (2 * pi * 1e6)
foreach pair 0 1
  if $pair eq 0
    set left = p
    set left_other = n
    set fine = n
    set fine_other = p
  else
    set left = n
    set left_other = p
    set fine = p
    set fine_other = n
  end
  alter @vleft_{$left}[acmag] = 1
  alter @vfine_{$fine}[acmag] = 1
  alter @vfine_{$fine}[acphase] = 90
  ac lin 1 1meg 1meg

  * left node: total, the group couplings of each bottom plate on both sides, vcm, other side
  let total = -imag(i(vleft_{$left})) * scale
  let to_vcm = imag(i(vcmsrc)) * scale
  let to_other = imag(i(vleft_{$left_other})) * scale
  let b9p = imag(i(vbp9)) * scale
  let b9n = imag(i(vbn9)) * scale
  let b8p = imag(i(vbp8)) * scale
  let b8n = imag(i(vbn8)) * scale
  echo "cap_left $left $&total $&to_other $&to_vcm $&b9p $&b9n $&b8p $&b8n"

  * fine node, from the real parts
  let total = real(i(vfine_{$fine})) * scale
  let to_vcm = -real(i(vcmsrc)) * scale
  let to_other = -real(i(vfine_{$fine_other})) * scale
  let b7p = -real(i(vbp7)) * scale
  let b7n = -real(i(vbn7)) * scale
  let b6p = -real(i(vbp6)) * scale
  let b6n = -real(i(vbn6)) * scale
  let b5p = -real(i(vbp5)) * scale
  let b5n = -real(i(vbn5)) * scale
  let b4p = -real(i(vbp4)) * scale
  let b4n = -real(i(vbn4)) * scale
  let b3p = -real(i(vbp3)) * scale
  let b3n = -real(i(vbn3)) * scale
  let b2p = -real(i(vbp2)) * scale
  let b2n = -real(i(vbn2)) * scale
  let b1p = -real(i(vbp1)) * scale
  let b1n = -real(i(vbn1)) * scale
  let b0p = -real(i(vbp0)) * scale
  let b0n = -real(i(vbn0)) * scale
  echo "cap_fine $fine $&total $&to_other $&to_vcm $&b7p $&b7n $&b6p $&b6n $&b5p $&b5n $&b4p $&b4n $&b3p $&b3n $&b2p $&b2n $&b1p $&b1n $&b0p $&b0n"
  alter @vleft_{$left}[acmag] = 0
  alter @vfine_{$fine}[acmag] = 0
  alter @vfine_{$fine}[acphase] = 0
end

* Cfb, outputs driven in antiphase as they move while amplifying
alter rfbin_p = 1m
alter rfbin_n = 1m
alter rfbout_p = 1m
alter rfbout_n = 1m
alter @vfbout_p[acmag] = 1
alter @vfbout_n[acmag] = 1
alter @vfbout_n[acphase] = 180
ac lin 1 1meg 1meg
let feedback_p = imag(i(vfbin_p)) * scale
let feedback_n = -imag(i(vfbin_n)) * scale
echo "cap_feedback $&feedback_p $&feedback_n"
alter @vfbout_p[acmag] = 0
alter @vfbout_n[acmag] = 0
alter @vfbout_n[acphase] = 0

* Summing node as the reset opens, inputs driven in antiphase so the pair's tail stays
* still. At 100 MHz the first stage is far above its pole, so the pair's Miller current is
* resistive and the imaginary part holds Cfb, the gates, the switches and the wiring.
alter @vfbin_p[acmag] = 1
alter @vfbin_n[acmag] = 1
alter @vfbin_n[acphase] = 180
ac lin 1 100meg 100meg
let sum_p = -imag(i(vfbin_p)) / (2 * pi * 100e6)
let sum_n = imag(i(vfbin_n)) / (2 * pi * 100e6)
echo "cap_summing $&sum_p $&sum_n"
alter @vfbin_p[acmag] = 0
alter @vfbin_n[acmag] = 0
alter @vfbin_n[acphase] = 0

let draw_amplifier = @n.xadc.xamp.xm1.nsg13_lv_pmos[delvto]
let draw_comparator = @n.xadc.xcmp.xin1_p.nsg13_lv_pmos[delvto]
echo "draw $&draw_amplifier $&draw_comparator"
.endc
.end
