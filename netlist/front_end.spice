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

* wire loads from the drawn ports to the planned places
* The four switches and the amplifier sit left of the array, beyond the left buses
* (x = -30.6 um, the n side mirrored below the centre line), and the comparator right of
* it, beside the fine buses (x = 186 um). Each fine node then needs one run from the split
* switch and SW2 to its bus, around the array over its own half's ring row, whose Metal5
* is at vcm. Kit figures (Magic's extraction rules): TopMetal2 2 um wide gives 0.087 fF/um
* over Metal5 and 0.069 fF/um over substrate.
xwire_left_p left_p vss cparasitic c=3.5f      ; 50 um TopMetal2, three 17 um stubs from the sampling, split and SW1 switches, 0.069 fF/um
xwire_left_n left_n vss cparasitic c=3.5f      ; the same length, n side mirrored
xwire_fbin_p fbin_p vss cparasitic c=3.3f      ; 48 um TopMetal2 from the amplifier's inputs to the fbin bus at x = -22.6 um, 0.069 fF/um
xwire_fbin_n fbin_n vss cparasitic c=3.3f      ; the same length
xwire_fbout_p fbout_p vss cparasitic c=3.8f    ; 55 um TopMetal2 from the amplifier's outputs to the fbout bus at x = -7.6 um, 0.069 fF/um
xwire_fbout_n fbout_n vss cparasitic c=3.8f    ; the same length
xwire_fine_p fine_p vcm cparasitic c=22.6f     ; 260 um TopMetal2, 231 um along the upper ring row (y = 73.8 um) and 29 um down to the bus end, 0.087 fF/um
xwire_fine_n fine_n vcm cparasitic c=22.6f     ; the same, mirrored along the lower ring row
xwire_cmp_p fine_p vss cparasitic c=0.7f       ; 10 um TopMetal2 from the fine bus to the comparator, 0.069 fF/um
xwire_cmp_n fine_n vss cparasitic c=0.7f       ; the same length
