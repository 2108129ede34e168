cdac_ratio: extracted array alone, node capacitances, the residue-gain ratio and bit coupling
* Every port sits at vcm through 10 ohm and its own source. One top-plate or bottom-plate
* node at a time gets 1 V of AC at 1 MHz, and the current into each other source gives its
* coupling.
* There is no supply in the array, so the bench has no supply ramp; .ac needs none.

.param rsrc=10 fsense=1meg

xdut left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac

* top plates and the amplifier side
vleft_p sleft_p 0 dc {vcm} ac 0
rleft_p sleft_p left_p {rsrc}
vleft_n sleft_n 0 dc {vcm} ac 0
rleft_n sleft_n left_n {rsrc}
vfine_p sfine_p 0 dc {vcm} ac 0
rfine_p sfine_p fine_p {rsrc}
vfine_n sfine_n 0 dc {vcm} ac 0
rfine_n sfine_n fine_n {rsrc}
vfbin_p sfbin_p 0 dc {vcm} ac 0
rfbin_p sfbin_p fbin_p {rsrc}
vfbin_n sfbin_n 0 dc {vcm} ac 0
rfbin_n sfbin_n fbin_n {rsrc}
vfbout_p sfbout_p 0 dc {vcm} ac 0
rfbout_p sfbout_p fbout_p {rsrc}
vfbout_n sfbout_n 0 dc {vcm} ac 0
rfbout_n sfbout_n fbout_n {rsrc}

* bottom plates, held at vcm as after sampling, each on its own source
vbp9 sbp9 0 dc {vcm} ac 0
rbp9 sbp9 bp9 {rsrc}
vbp8 sbp8 0 dc {vcm} ac 0
rbp8 sbp8 bp8 {rsrc}
vbp7 sbp7 0 dc {vcm} ac 0
rbp7 sbp7 bp7 {rsrc}
vbp6 sbp6 0 dc {vcm} ac 0
rbp6 sbp6 bp6 {rsrc}
vbp5 sbp5 0 dc {vcm} ac 0
rbp5 sbp5 bp5 {rsrc}
vbp4 sbp4 0 dc {vcm} ac 0
rbp4 sbp4 bp4 {rsrc}
vbp3 sbp3 0 dc {vcm} ac 0
rbp3 sbp3 bp3 {rsrc}
vbp2 sbp2 0 dc {vcm} ac 0
rbp2 sbp2 bp2 {rsrc}
vbp1 sbp1 0 dc {vcm} ac 0
rbp1 sbp1 bp1 {rsrc}
vbp0 sbp0 0 dc {vcm} ac 0
rbp0 sbp0 bp0 {rsrc}
vbn9 sbn9 0 dc {vcm} ac 0
rbn9 sbn9 bn9 {rsrc}
vbn8 sbn8 0 dc {vcm} ac 0
rbn8 sbn8 bn8 {rsrc}
vbn7 sbn7 0 dc {vcm} ac 0
rbn7 sbn7 bn7 {rsrc}
vbn6 sbn6 0 dc {vcm} ac 0
rbn6 sbn6 bn6 {rsrc}
vbn5 sbn5 0 dc {vcm} ac 0
rbn5 sbn5 bn5 {rsrc}
vbn4 sbn4 0 dc {vcm} ac 0
rbn4 sbn4 bn4 {rsrc}
vbn3 sbn3 0 dc {vcm} ac 0
rbn3 sbn3 bn3 {rsrc}
vbn2 sbn2 0 dc {vcm} ac 0
rbn2 sbn2 bn2 {rsrc}
vbn1 sbn1 0 dc {vcm} ac 0
rbn1 sbn1 bn1 {rsrc}
vbn0 sbn0 0 dc {vcm} ac 0
rbn0 sbn0 bn0 {rsrc}
vvcm svcm 0 dc {vcm}
rvcm svcm vcm {rsrc}

.control
set num_threads=1
save vleft_p#branch vleft_n#branch vfine_p#branch vfine_n#branch vfbin_p#branch vfbin_n#branch
+ vfbout_p#branch vfbout_n#branch vbp9#branch vbp8#branch vbp7#branch vbp6#branch vbp5#branch
+ vbp4#branch vbp3#branch vbp2#branch vbp1#branch vbp0#branch vbn9#branch vbn8#branch vbn7#branch
+ vbn6#branch vbn5#branch vbn4#branch vbn3#branch vbn2#branch vbn1#branch vbn0#branch

* coupling in fF from the driven node into the source of each port
let to_ff = 1e15 / (2 * pi * 1e6)
foreach node left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
  alter v{$node} acmag = 1
  ac lin 1 1meg 1meg
  let total = -imag(i(v{$node})) * to_ff
  echo "c_{$node}_ff = $&total"
  set c_{$node} = "$&total"
  foreach other left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n bp9 bp8 bn9 bn8
    let mutual = imag(i(v{$other})) * to_ff
    set k_{$node}_{$other} = "$&mutual"
  end
  alter v{$node} acmag = 0
end

* left to fine through the split switch's place: same side and cross side
echo "c_lf_same_p_ff = $k_left_p_fine_p"
echo "c_lf_same_n_ff = $k_left_n_fine_n"
echo "c_lf_cross_p_ff = $k_left_p_fine_n"
echo "c_lf_cross_n_ff = $k_left_n_fine_p"

* Residue-gain ratio of each side. While amplifying, left and fbin form the summing node,
* and fbout_p drives fine_n, so cross-side coupling adds to Cfb and same-side coupling
* subtracts from it. The centre is 144/21 from the unit counts of CC5 + CC4 and Cfb.
let centre = 144 / 21
let fb_p = $k_fbin_p_fbout_p
let cross_p = $k_fbin_p_fine_n + $k_left_p_fbout_p + $k_left_p_fine_n
let same_p = $k_fbin_p_fbout_n + $k_fbin_p_fine_p + $k_left_p_fbout_n + $k_left_p_fine_p
let coarse_p = $k_left_p_bp9 + $k_left_p_bp8 + $k_fbin_p_bp9 + $k_fbin_p_bp8
let fb_n = $k_fbin_n_fbout_n
let cross_n = $k_fbin_n_fine_p + $k_left_n_fbout_n + $k_left_n_fine_p
let same_n = $k_fbin_n_fbout_p + $k_fbin_n_fine_n + $k_left_n_fbout_p + $k_left_n_fine_n
let coarse_n = $k_left_n_bn9 + $k_left_n_bn8 + $k_fbin_n_bn9 + $k_fbin_n_bn8
let error_p = 100 * (coarse_p / (fb_p + cross_p - same_p) / centre - 1)
let error_n = 100 * (coarse_n / (fb_n + cross_n - same_n) / centre - 1)
let worst = error_p
if abs(error_n) > abs(error_p)
  let worst = error_n
end
echo "c_fb_p_ff = $&fb_p"
echo "c_fb_n_ff = $&fb_n"
echo "c_cross_p_ff = $&cross_p"
echo "c_cross_n_ff = $&cross_n"
echo "c_same_p_ff = $&same_p"
echo "c_same_n_ff = $&same_n"
echo "c_coarse_p_ff = $&coarse_p"
echo "c_coarse_n_ff = $&coarse_n"
echo "ratio_error_p_pct = $&error_p"
echo "ratio_error_n_pct = $&error_n"
echo "ratio_error_pct = $&worst"

* p and n totals of each top-plate node side by side
* The totals are taken as printed, to six digits, so a difference reads to 0.01 fF or
* better. A missing total breaks its expression, and ngspice stops with an error instead
* of reading zero.
let diff_left = abs($c_left_p - ($c_left_n))
let diff_fine = abs($c_fine_p - ($c_fine_n))
let diff_fbin = abs($c_fbin_p - ($c_fbin_n))
let diff_fbout = abs($c_fbout_p - ($c_fbout_n))
echo "node totals in fF: node, p, n, difference"
echo "  left   $c_left_p   $c_left_n   $&diff_left"
echo "  fine   $c_fine_p   $c_fine_n   $&diff_fine"
echo "  fbin   $c_fbin_p   $c_fbin_n   $&diff_fbin"
echo "  fbout  $c_fbout_p   $c_fbout_n   $&diff_fbout"
let node_diff = diff_left
if diff_fine > node_diff
  let node_diff = diff_fine
end
if diff_fbin > node_diff
  let node_diff = diff_fbin
end
if diff_fbout > node_diff
  let node_diff = diff_fbout
end
echo "node_diff_max_ff = $&node_diff"

* Largest coupling between two different bottom-plate nets, either side. The driven net's
* own source reads minus its total, so it never wins.
set bit_max = -1
set bit_pair = none
foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
  alter v{$node} acmag = 1
  ac lin 1 1meg 1meg
  foreach other bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
    let mutual = imag(i(v{$other})) * to_ff
    if mutual > $bit_max
      set bit_max = "$&mutual"
      set bit_pair = "$node $other"
    end
  end
  alter v{$node} acmag = 0
end
if $bit_max < 0
  set bit_max = none
end
echo "c_bit_max_ff = $bit_max"
echo "largest bit-to-bit coupling: $bit_pair"
.endc
.end
