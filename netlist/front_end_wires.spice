* front_end_wires: estimated wire loads from the drawn ports to the planned places
* Included by front_end.spice and by tb/ota_reset_loops.sp; its nodes are front_end's.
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
