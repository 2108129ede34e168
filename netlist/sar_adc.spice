* sar_adc: the converter's analog core, wired from its five blocks

.subckt sar_adc vinp vinn clk samp split amp cmp_en
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmp vref vcm ibias vdd vss

* comparator, switches, array and amplifier
.include front_end.spice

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
