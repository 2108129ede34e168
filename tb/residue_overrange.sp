Residue amplifier after an over-range conversion, in the converter's own sequence
.include netlist/sar_adc.spice
.include tb/converter_harness.spice

* Conversion 3 takes a 1.0 V differential input (vinp at 1.0 V, vinn at 0 V), far beyond
* full scale, which drives the amplifier's outputs to a rail. The four conversions after it
* are the gain levels of tb/residue.sp, so the gain and the output common mode show how the
* amplifier has come back.
.param overrange_v = 1.0
.param level0 = 300.5
.param level1 = 300.5
.param level2 = 300.5
.param level3 = {512 + overrange_v/lsb}
.param level4 = 594.5
.param level5 = 598.5
.param level6 = 602.5
.param level7 = 606.5
.param level8 = 300.5

.include tb/residue_frames.spice
.end
