* Front end of sar_adc without its bottom-plate drivers, for the model's transient runs.
* The blocks stand in sar_adc's own order, and the drivers come last there, so a mismatch
* sample draws every device here as the converter benches draw it.

xcmp fine_p fine_n clk cmp_en pre_en cmp vdd 0 ibias_cmp comparator
xsamp_p vinp left_p samp vdd 0 pre_en bootstrap_switch
xsamp_n vinn left_n samp vdd 0 samp_off_n bootstrap_switch
xsamp_load samp_off_n 0 cparasitic c=2f
xsplit_p left_p fine_p split vdd 0 split_off bootstrap_switch
xsplit_n left_n fine_n split vdd 0 split_off_n bootstrap_switch
xsplit_load split_off_n 0 cparasitic c=2f
xarray left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac
xamp left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n amp split_off vcm
+ ibias ibias_cmp vdd 0 ota
