Residue amplifier in the converter's own sequence, array and comparator as load
.include netlist/sar_adc.spice
.include tb/converter_harness.spice

* Four conversions from the supply ramp let the CMFB settle. Four levels then leave
* residues of about -5.5, -1.5, +2.5 and +6.5 LSB, and the gain is the slope of the fine
* node against the left node across them, so offsets drop out. The start-up and the reset
* in mid-conversion are in tb/residue_startup.sp.
.param level0 = 300.5
.param level1 = 300.5
.param level2 = 300.5
.param level3 = 300.5
.param level4 = 594.5
.param level5 = 598.5
.param level6 = 602.5
.param level7 = 606.5
* the input moves on to level8 during conversion 7's hold, as for a following conversion
.param level8 = 300.5

.include tb/residue_frames.spice
.end
