top-plate capacitance account: each block's share of the left and fine nodes

* supply, references and bias
vsup vdd 0 {vdd}
vcmsrc vcm_s 0 {vcm}
rvcm vcm_s vcm 10
cvcm vcm 0 100p
ibias vdd ibias 10u

* held as during the coarse search: sampling and split switches off, amplifier in reset,
* preamplifier on and the latch idle with the clock high
ven_samp samp 0 0
ven_split split 0 0
vamp amp 0 0
vclk clk 0 {vdd}
vcmp_en cmp_en 0 0
vpre_en pre_en 0 {vdd}

* input through 50 ohm at VCM
rinp vcm vinp 50
rinn vcm vinn 50

* bottom plates held at VCM
.include tb/bottom_plates_vcm.spice

* p-side top plates forced by the bench, n side held at VCM
.param level = 0.5
vleft left_p 0 dc {level} ac 0
vfine fine_p 0 dc {level} ac 0
vleftn left_n 0 dc {vcm}
vfinen fine_n 0 dc {vcm}

* every block reaches the p-side nodes through its own sense source
vs_array_l left_p array_l 0
vs_samp_l left_p samp_l 0
vs_split_l left_p split_l 0
vs_amp_l left_p amp_l 0
vs_array_f fine_p array_f 0
vs_split_f fine_p split_f 0
vs_amp_f fine_p amp_f 0
vs_cmp_f fine_p cmp_f 0

xsamp_p vinp samp_l samp vdd 0 samp_off_p bootstrap_switch
xsamp_n vinn left_n samp vdd 0 samp_off_n bootstrap_switch
xsplit_p split_l split_f split vdd 0 split_off bootstrap_switch
xsplit_n left_n fine_n split vdd 0 split_off_n bootstrap_switch
xarray array_l left_n array_f fine_n fbin_p fbin_n fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac
xamp amp_l left_n amp_f fine_n fbin_p fbin_n fbout_p fbout_n fbout_p fbout_n amp split_off vcm
+ ibias ibias_cmp vdd 0 ota
xcmp cmp_f fine_n clk cmp_en pre_en cmp vdd 0 ibias_cmp comparator

* one unit, to count the array's units in the total
vunit unit 0 dc {vcm} ac 0
xunit unit 0 cap_cmim w=2.0u l=2.0u

* Every node gets 1 TOhm to ground, so the floating CMFB and top-plate nodes find an
* operating point at slow; it is 6000 times the reactance of 1 fF at 1 MHz.
.option method=gear rshunt=1e12
.control
set num_threads=1

* capacitance seen at 1 MHz through each sense source, at three top-plate levels
let step = 0
foreach tag low mid high
  if step = 0
    alterparam level = 0.1
  end
  if step = 1
    alterparam level = 0.5
  end
  if step = 2
    alterparam level = 0.9
  end
  let step = step + 1
  reset
  alter vunit acmag = 1
  alter vleft acmag = 1
  alter vfine acmag = 0
  ac lin 1 1meg 1meg
  let c_array_l = imag(i(vs_array_l))/(2e-15*pi*1e6)
  let c_samp_l = imag(i(vs_samp_l))/(2e-15*pi*1e6)
  let c_split_l = imag(i(vs_split_l))/(2e-15*pi*1e6)
  let c_amp_l = imag(i(vs_amp_l))/(2e-15*pi*1e6)
  let c_lf_split = imag(-i(vs_split_f))/(2e-15*pi*1e6)
  let c_lf_array = imag(-i(vs_array_f))/(2e-15*pi*1e6)
  let c_unit = imag(-i(vunit))/(2e-15*pi*1e6)
  echo "account $tag unit_ff $&c_unit"
  echo "account $tag left array $&c_array_l sampling_switch $&c_samp_l split_switch $&c_split_l amplifier $&c_amp_l"
  echo "account $tag left_to_fine array $&c_lf_array split_switch $&c_lf_split"
  let left_total = c_array_l + c_samp_l + c_split_l + c_amp_l
  echo "left_total_{$tag}_ff = $&left_total"
  alter vleft acmag = 0
  alter vfine acmag = 1
  ac lin 1 1meg 1meg
  let c_array_f = imag(i(vs_array_f))/(2e-15*pi*1e6)
  let c_split_f = imag(i(vs_split_f))/(2e-15*pi*1e6)
  let c_amp_f = imag(i(vs_amp_f))/(2e-15*pi*1e6)
  let c_cmp_f = imag(i(vs_cmp_f))/(2e-15*pi*1e6)
  echo "account $tag fine array $&c_array_f split_switch $&c_split_f amplifier $&c_amp_f comparator $&c_cmp_f"
  let fine_total = c_array_f + c_split_f + c_amp_f + c_cmp_f
  echo "fine_total_{$tag}_ff = $&fine_total"
end
.endc
.end
