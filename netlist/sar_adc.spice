* sar_adc: the converter's analog core, wired from its five blocks

.subckt sar_adc vinp vinn clk samp split amp cmp_en
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmp vref vcm ibias vdd vss

* comparator on the fine node
* It stands first, so that a mismatch sample draws the same comparator here as in the
* comparator's own benches and the model's offset search.
xcmp fine_p fine_n clk cmp_en pre_en cmp vdd vss ibias_cmp comparator

* sampling switches
* The p side's sense output starts the comparator's preamplifier, so the preamplifier
* can only turn on once the sampling gate has fallen.
xsamp_p vinp left_p samp vdd vss pre_en bootstrap_switch
xsamp_n vinn left_n samp vdd vss samp_off_n bootstrap_switch
xsamp_load samp_off_n vss cparasitic c=2f

* split switches
* The p side's sense output releases SW1 and SW2 in the amplifier.
xsplit_p left_p fine_p split vdd vss split_off bootstrap_switch
xsplit_n left_n fine_n split vdd vss split_off_n bootstrap_switch
xsplit_load split_off_n vss cparasitic c=2f

* array
xarray left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss cdac

* residue amplifier with its switches, and the bias for both analog blocks
xamp left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n amp split_off vcm
+ ibias ibias_cmp vdd vss ota

* bottom-plate drivers, p side
xdp9 up9 dn9 bp9 vref vcm vdd vss bp_driver units=96
xdp8 up8 dn8 bp8 vref vcm vdd vss bp_driver units=48
xdp7 up7 dn7 bp7 vref vcm vdd vss bp_driver units=24
xdp6 up6 dn6 bp6 vref vcm vdd vss bp_driver units=12
xdp5 up5 dn5 bp5 vref vcm vdd vss bp_driver units=6
xdp4 up4 dn4 bp4 vref vcm vdd vss bp_driver units=3
xdp3 up3 dn3 bp3 vref vcm vdd vss bp_driver units=8
xdp2 up2 dn2 bp2 vref vcm vdd vss bp_driver units=4
xdp1 up1 dn1 bp1 vref vcm vdd vss bp_driver units=2
xdp0 up0 dn0 bp0 vref vcm vdd vss bp_driver units=1

* n side: up and dn swap, so a decision moves both sides apart
xdn9 dn9 up9 bn9 vref vcm vdd vss bp_driver units=96
xdn8 dn8 up8 bn8 vref vcm vdd vss bp_driver units=48
xdn7 dn7 up7 bn7 vref vcm vdd vss bp_driver units=24
xdn6 dn6 up6 bn6 vref vcm vdd vss bp_driver units=12
xdn5 dn5 up5 bn5 vref vcm vdd vss bp_driver units=6
xdn4 dn4 up4 bn4 vref vcm vdd vss bp_driver units=3
xdn3 dn3 up3 bn3 vref vcm vdd vss bp_driver units=8
xdn2 dn2 up2 bn2 vref vcm vdd vss bp_driver units=4
xdn1 dn1 up1 bn1 vref vcm vdd vss bp_driver units=2
xdn0 dn0 up0 bn0 vref vcm vdd vss bp_driver units=1

.ends sar_adc
