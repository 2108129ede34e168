* bp_driver: three-level bottom-plate driver (VREF, VCM, ground)

* units is the number of array units on this bottom plate. Every switch scales with it,
* so each branch of the array has the same time constant, and a bit's charge returns
* through the VCM switches of the undecided bits as fast as it leaves its own.
.subckt bp_driver up dn b vref vcm vdd vss units=1

* widths, single-finger, with 0.34 um diffusion on each side
* The VCM switch is never narrower than a 24-unit bit's. The drawn array's wiring puts
* 60 to 180 fF on the bottom plates of the small bits, up to ten times their units, and at
* slow a unit-sized switch left CC0's plate 100 mV from VCM when sampling ended.
.param units_vcm = {max(units, 24)}
.param w_ref = {max(0.15u, 0.15u*units)}
.param w_gnd = {max(0.15u, 0.08u*units)}
.param w_vcm = {0.4u*units_vcm}
.param wn_drive = {max(0.3u, 0.01u*units)}
.param wp_drive = {max(0.6u, 0.02u*units)}
.param wn_nor = {max(0.3u, 0.02u*units_vcm)}
.param wp_nor = {max(0.6u, 0.08u*units_vcm)}

* VREF switch and its input inverter
xiun gref up vss vss sg13_lv_nmos w={wn_drive} l=0.13u as={0.34u*wn_drive} ad={0.34u*wn_drive} ps={2*wn_drive+0.68u} pd={2*wn_drive+0.68u} ; input inverter, sized to the switch gate it drives
xiup gref up vdd vdd sg13_lv_pmos w={wp_drive} l=0.13u as={0.34u*wp_drive} ad={0.34u*wp_drive} ps={2*wp_drive+0.68u} pd={2*wp_drive+0.68u} ; twice the NMOS
xsref b gref vref vdd sg13_lv_pmos w={w_ref} l=0.13u as={0.34u*w_ref} ad={0.34u*w_ref} ps={2*w_ref+0.68u} pd={2*w_ref+0.68u} ; 3 kOhm um at slow with 1.0 V on its source, about 20 kOhm a unit

* ground switch and its two inverters
xidn dnb dn vss vss sg13_lv_nmos w={0.3u} l=0.13u as={0.34u*0.3u} ad={0.34u*0.3u} ps={2*0.3u+0.68u} pd={2*0.3u+0.68u} ; input inverter, minimum load on the bridge
xidp dnb dn vdd vdd sg13_lv_pmos w={0.6u} l=0.13u as={0.34u*0.6u} ad={0.34u*0.6u} ps={2*0.6u+0.68u} pd={2*0.6u+0.68u} ; twice the NMOS
xgn ggnd dnb vss vss sg13_lv_nmos w={wn_drive} l=0.13u as={0.34u*wn_drive} ad={0.34u*wn_drive} ps={2*wn_drive+0.68u} pd={2*wn_drive+0.68u} ; sized to the switch gate it drives
xgp ggnd dnb vdd vdd sg13_lv_pmos w={wp_drive} l=0.13u as={0.34u*wp_drive} ad={0.34u*wp_drive} ps={2*wp_drive+0.68u} pd={2*wp_drive+0.68u} ; twice the NMOS
xsgnd b ggnd vss vss sg13_lv_nmos w={w_gnd} l=0.13u as={0.34u*w_gnd} ad={0.34u*w_gnd} ps={2*w_gnd+0.68u} pd={2*w_gnd+0.68u} ; under 1 kOhm um at slow, about 10 kOhm a unit

* VCM switch, on while neither up nor dn is asserted
* NMOS only, because a PMOS passing 0.5 V is nearly off at slow (1.8 MOhm um) and would
* add junction capacitance and no conductance.
xvna gvcm up vss vss sg13_lv_nmos w={wn_nor} l=0.13u as={0.34u*wn_nor} ad={0.34u*wn_nor} ps={2*wn_nor+0.68u} pd={2*wn_nor+0.68u} ; NOR pull-down
xvnb gvcm dn vss vss sg13_lv_nmos w={wn_nor} l=0.13u as={0.34u*wn_nor} ad={0.34u*wn_nor} ps={2*wn_nor+0.68u} pd={2*wn_nor+0.68u} ; NOR pull-down
xvpa vnor up vdd vdd sg13_lv_pmos w={wp_nor} l=0.13u as={0.34u*wp_nor} ad={0.34u*wp_nor} ps={2*wp_nor+0.68u} pd={2*wp_nor+0.68u} ; series pull-up, four times wider than the NMOS
xvpb gvcm dn vnor vdd sg13_lv_pmos w={wp_nor} l=0.13u as={0.34u*wp_nor} ad={0.34u*wp_nor} ps={2*wp_nor+0.68u} pd={2*wp_nor+0.68u} ; series pull-up, four times wider than the NMOS
xsvcm b gvcm vcm vss sg13_lv_nmos w={w_vcm} l=0.13u as={0.34u*w_vcm} ad={0.34u*w_vcm} ps={2*w_vcm+0.68u} pd={2*w_vcm+0.68u} ; 15 kOhm um at slow: 37 kOhm a unit, a 0.25 ns branch time constant

* wiring
xwb b vss cparasitic c={0.2f*units+1f}
xwg1 gref vss cparasitic c=1f
xwg2 ggnd vss cparasitic c=1f
xwg3 gvcm vss cparasitic c=1f
.ends bp_driver
