* front_end: comparator, switches, array and amplifier with the wires between them
* Included inside sar_adc and by the model's parameter decks, so both see the same wiring.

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
xamp left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n fbout_p fbout_n amp split_off vcm
+ ibias ibias_cmp vdd vss ota

* wire loads from the drawn ports to the planned places, in a file of their own that the
* reset loop bench includes as well
.include front_end_wires.spice
