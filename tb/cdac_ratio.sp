cdac_ratio: extracted array alone, node capacitances and the residue-gain ratio
* Every port sits at vcm through 10 ohm and its own source. One top-plate node at a time
* gets 1 V of AC at 1 MHz, and the current into each other source gives its coupling.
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

* bottom plates, held at vcm as after sampling
vbp9 sbp9 0 dc {vcm} ac 0
rbp9 sbp9 bp9 {rsrc}
vbp8 sbp8 0 dc {vcm} ac 0
rbp8 sbp8 bp8 {rsrc}
vbn9 sbn9 0 dc {vcm} ac 0
rbn9 sbn9 bn9 {rsrc}
vbn8 sbn8 0 dc {vcm} ac 0
rbn8 sbn8 bn8 {rsrc}
vbits sbits 0 dc {vcm}
rbp7 sbits bp7 {rsrc}
rbp6 sbits bp6 {rsrc}
rbp5 sbits bp5 {rsrc}
rbp4 sbits bp4 {rsrc}
rbp3 sbits bp3 {rsrc}
rbp2 sbits bp2 {rsrc}
rbp1 sbits bp1 {rsrc}
rbp0 sbits bp0 {rsrc}
rbn7 sbits bn7 {rsrc}
rbn6 sbits bn6 {rsrc}
rbn5 sbits bn5 {rsrc}
rbn4 sbits bn4 {rsrc}
rbn3 sbits bn3 {rsrc}
rbn2 sbits bn2 {rsrc}
rbn1 sbits bn1 {rsrc}
rbn0 sbits bn0 {rsrc}
vvcm svcm 0 dc {vcm}
rvcm svcm vcm {rsrc}

.control
set num_threads=1
save vleft_p#branch vleft_n#branch vfine_p#branch vfine_n#branch vfbin_p#branch vfbin_n#branch
+ vfbout_p#branch vfbout_n#branch vbp9#branch vbp8#branch vbn9#branch vbn8#branch

* coupling in fF from the driven node into the source of each port
let scale = 1e15 / (2 * pi * 1e6)
foreach node left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
  alter v{$node} acmag = 1
  ac lin 1 1meg 1meg
  let total = -imag(i(v{$node})) * scale
  echo "c_{$node}_ff = $&total"
  foreach other left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n bp9 bp8 bn9 bn8
    let mutual = imag(i(v{$other})) * scale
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
.endc
.end
