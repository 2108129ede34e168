* ota: fully differential two-stage Miller OTA with switched-capacitor CMFB and its residue switches

.subckt ota left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n out_p out_n amp split_off vcm ibias ibias_cmp vdd vss

* bias from the 10 uA reference
* The reference is a self-cascoded diode, and its top (the ibias pin) also biases the cascodes of
* its copies, so the bias starts from the pin current alone.
xmnbc ibias ibias xb vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide, so mnb keeps about 0.3 V of drain voltage
xmnb xb ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow and long, for matching
xmn1 x1 ibias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 40 uA, so pb is stiff against the common mode coupled from the tail
xmn1c pb ibias x1 vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; four copies of mnbc
xmpb pb pb vdd vdd sg13_lv_pmos w=192u l=1u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u ; same 6 um fingers and density as the tail
xmn2 x2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of mnb
xmn2c pbo ibias x2 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of mnbc
xmpbo pbo pbo vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; one finger of the output source
xmn3 x3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of mnb
xmn3c pbc ibias x3 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of mnbc
xmpbc1 pbt pbc vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; self-cascoded pair: this one long, at 0.6 V of Vsg
xmpbc2 pbc pbc pbt vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; wide, so mpbc1 keeps about 0.17 V
xmpc1 pct pbc vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; the comparator bias, a 1:1 copy at the same drain voltage
xmpc2 ibias_cmp pbc pct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; copy of mpbc2; holds 10 uA into 0.35 to 0.6 V
xmpcas ncas pb vdd vdd sg13_lv_pmos w=96u l=1u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u ; 20 uA, for a low-impedance cascode bias that settles quickly at power-up
xmcr ncas ncas nr vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; at the cascode density, so ncas is a cascode Vgs plus the resistor drop
xrcas nr vss vss rppd w=1u l=38.5u ; 10 kOhm, 0.2 V under every cascode at all corners
xmdcn vss ncas vss vss sg13_lv_nmos w=10u l=5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; gate capacitor for ncas
* The output cascodes get their own filtered copy of ncas. Their gate-drain capacitance couples the
* output common mode into it, and on the shared line that would reach the first-stage loads and
* come back amplified, costing the CMFB up to 8 degrees at fast.
xrcas2 ncas ncas2 vss rppd w=1u l=77u ; 20 kOhm, no DC current
xmdcn2 vss ncas2 vss vss sg13_lv_nmos w=10u l=5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; gate capacitor, 0.8 pF, about 20 ns with the resistor
xmdcp vdd pbo vdd vdd sg13_lv_pmos w=20u l=5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; gate capacitor for the output-source bias
xmdcb vdd pb vdd vdd sg13_lv_pmos w=30u l=5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; gate capacitor, 2.4 pF: the tail, steering and replica drains follow the common mode and couple it into pb

* input stage
xmt tail pb vdd vdd sg13_lv_pmos w=192u l=1u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u ; 40 uA; wide, so it saturates within the 0.16 V left at slow, and 1 um long, so its current barely follows the input common mode
xm1 d1n fbin_p tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; weak inversion at 20 uA; 20 um2 for the offset budget; n-well on the source for headroom
xm2 d1p fbin_n tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; matches m1
xm3n xn cma vss vss sg13_lv_nmos w=9u l=3u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u ; 22.5 uA load; long and strongly inverted, so its offset share stays near 0.5 mV
xm3p xp cma vss vss sg13_lv_nmos w=9u l=3u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u ; matches m3n
xm3nc d1n ncas xn vss sg13_lv_nmos w=27u l=0.5u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u ; cascode at 0.83 uA/um, wide enough to stay saturated with 0.15 V at fast; the load then copies the replica exactly
xm3pc d1p ncas xp vss sg13_lv_nmos w=27u l=0.5u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u ; matches m3nc

* replica of one half, sets the load current
* Its input device sits on ctrl, which follows the output and so the input common mode. The tail
* and its copy then see the same drain voltage, and a high output common mode at power-up turns
* the loads off instead of latching the outputs at the supply.
xmtr sr pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; an eighth of the tail, 5 uA
xmpr cma ctrl sr sr sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; a quarter of an input device, so sr sits at the tail voltage
xmxac cma ncas xa vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; cascode at the load density
xmxa xa cma vss vss sg13_lv_nmos w=2u l=3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two load fingers for nine, 5 uA against 22.5 uA

* common-mode steering
* The CMFB steers part of a tail-matched current into the first-stage outputs, so the
* loop has no mirror pole and its sign stays negative through the second stage.
xms cs pb vdd vdd sg13_lv_pmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; 10 uA, tail density, so it tracks the tail
xmsa vss ctrl cs cs sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; input density; dumps the share that ctrl takes away
xmsbp d1p vcm cs cs sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 uA into each output at balance
xmsbn d1n vcm cs cs sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches msbp
* The steering can take only 2.5 uA from each output, too little to lift outputs that have
* collapsed to ground (d1 high, ctrl low). In reset that turns into a slow relaxation cycle at
* fast, so these clamps pull d1 down when ctrl is far below it. They are off in normal operation.
xmclp vss ctrl d1p vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; n-well at vdd, so the body effect keeps it off until ctrl is 0.5 V below d1
xmcln vss ctrl d1n vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches mclp

* output stage
* The output stage and its Miller networks drive out_p and out_n, which the level above ties to
* fbout_p and fbout_n. The reset loop bench breaks both loops there.
xm5p yp d1p vss vss sg13_lv_nmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; 100 uA for the second pole; narrow enough to keep d1 at 0.35 V or more, above the load and its cascode
xm5n yn d1n vss vss sg13_lv_nmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; matches m5p
xm5pc out_p ncas2 yp vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; cascode for the second-stage gain; twice the mcr density, which leaves m5 about 0.17 V
xm5nc out_n ncas2 yn vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; matches m5pc
xm7p out_p pbo vdd vdd sg13_lv_pmos w=25u l=1u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u ; ten diode fingers, 100 uA; 1 um long for output resistance
xm7n out_n pbo vdd vdd sg13_lv_pmos w=25u l=1u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u ; matches m7p

* Miller compensation
xccp d1p zp cap_cmim w=7.8u l=7.8u ; 92 fF, sets the crossover near 50 MHz with the input gm
xrzp zp out_p vss rppd w=1u l=5.5u ; 1.5 kOhm, above 1/gm5, puts the zero in the left half plane
xccn d1n zn cap_cmim w=7.8u l=7.8u ; matches ccp
xrzn zn out_n vss rppd w=1u l=5.5u ; matches rzp

* Miller compensation in reset
* In reset the outputs drive their own inputs through the reset switches, a feedback factor of
* one against about 0.11 while amplifying, and only Cs, Cr and the wires load them, so with Cc
* alone the loop crosses over at the output pole. A second capacitor joins Cc while the reset
* switches are closed. Its free plate keeps the voltage of the last reset, so at the next one
* it kicks d1 the way that brings the outputs back towards VCM.
xccrp d1p zcp cap_cmim w=20u l=20u ; 600 fF, 6.5 times Cc: the reset loop then crosses near 80 MHz instead of 260
xsccpn zcp rst zp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; its resistance adds to rzp, and little charge lands on d1 when it opens
xsccpp zcp rstb zp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS width, for the NMOS's resistance at mid-rail, where the gate sits
xccrn d1n zcn cap_cmim w=20u l=20u ; matches ccrp
xsccnn zcn rst zn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches sccp
xsccnp zcn rstb zn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches sccpp

* switched-capacitor CMFB
* Cr is cleared to VCM on both plates while amplifying and shared with Cs in reset, so Cs
* settles to zero volts and the output common mode to the level where ctrl balances the steering pair.
xcsp ctrl fbout_p cap_cmim w=3.4u l=3.4u ; 18 fF, small beside the array load; sets the CMFB crossover near 22 MHz
xcsn ctrl fbout_n cap_cmim w=3.4u l=3.4u ; matches csp
xcrp crpb crpt cap_cmim w=10u l=10u ; 150 fF: large beside Cs and the ctrl gates, so each conversion removes most of the error; 300 fF let a mid-conversion reset collapse the outputs at slow
xcrn crnb crnt cap_cmim w=10u l=10u ; matches crp
* Minimum transmission gates. At 0.5 V the NMOS halves carry about three times the channel charge
* of the PMOS halves, and the net charge that the ctrl-side gates leave on ctrl as reset ends would
* hold the output common mode 4.6 mV high through amplification. The ctrl side therefore opens two
* gate delays before the output side, while Cr still hangs on the driven output, so the charge splits
* about evenly, and a dummy pair on ctrl takes back the half that lands there.
xsshpn crpt rsto fbout_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshpp crpt rstob fbout_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshnn crnt rsto fbout_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshnp crnt rstob fbout_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshpcn crpb rst ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshpcp crpb rstb ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshncn crnb rst ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsshncp crnb rstb ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdcn ctrl rstb ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy; with source and drain on ctrl it takes back half-channel charge of the two 0.3 um NMOS halves facing ctrl
xsdcp ctrl rst ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the same for the PMOS halves
xsrfpn crpt sw vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfpp crpt swb vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfnn crnt sw vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfnp crnt swb vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfpcn crpb sw vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfpcp crpb swb vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfncn crnb sw vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrfncp crnb swb vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* residue switches
xsw1pn left_p sw fbin_p vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; SW1, 1 kOhm at slow; with the 1 pF left node a 1 ns corner, a lead in the loop rather than a lag
xsw1pp left_p swb fbin_p vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsw1nn left_n sw fbin_n vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches sw1p
xsw1np left_n swb fbin_n vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsw2pn fbout_p sw fine_n vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; SW2, crossed; 1.8 kOhm at slow, 1 ns with the fine node
xsw2pp fbout_p swb fine_n vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsw2nn fbout_n sw fine_p vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches sw2p
xsw2np fbout_n swb fine_p vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsrspn fbin_p rst fbout_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset; small, since it has 150 ns and its charge lands on the summing node
xsrspp fbin_p rstb fbout_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrsnn fbin_n rst fbout_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches srsp
xsrsnp fbin_n rstb fbout_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
xwfbip fbin_p vss cparasitic c=3f
xwfbin fbin_n vss cparasitic c=3f
xwfbop fbout_p vss cparasitic c=6f
xwfbon fbout_n vss cparasitic c=6f
xwd1p d1p vss cparasitic c=2f
xwd1n d1n vss cparasitic c=2f
xwctl ctrl vss cparasitic c=1f
xwtl tail vss cparasitic c=3f

* phase logic
xia1n ampb amp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, minimum load on the bridge
xia1p ampb amp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xia2n ampd ampb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xia2p ampd ampb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* split_off is delayed by an RC, which holds its delay over process better than a gate chain.
* SW1 and SW2 close on amp, the delayed split_off and open reset switches on both sides of Cr;
* reset closes only once the PMOS gates of SW1 and SW2 are high again.
xid1n sd1 split_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the RC
xid1p sd1 split_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdl sd1 sd2 vss rppd w=0.5u l=24u ; 12.5 kOhm
xcdl sd2 vss cap_cmim w=4u l=4u ; 24 fF; with the resistor and the gates, 0.46 ns at fast and 0.8 ns at slow
xid2n sd sd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xid2p sd sd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND of amp, delayed split_off and an open reset switch; NOR for the reset
xngn1 nsw ampd ng_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xngn2 ng_1 sd ng_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xngn3 ng_2 rstob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xngp1 nsw ampd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngp2 nsw sd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngp3 nsw rstob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiswn sw nsw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice minimum for the 14 um of NMOS switch gates
xiswp sw nsw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiswbn swb sw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice minimum for the 28 um of PMOS switch gates
xiswbp swb sw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xisqn swq swb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; senses the PMOS switch gates for the reset interlock
xisqp swq swb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrp1 nr_1 ampd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrp2 rst swq nr_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrn1 rst ampd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnrn2 rst swq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirsn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; rstb rises only after rst has fallen, so SW1 and SW2 wait for both
xirsp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirdn rsto rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; rst delayed for the output-side CMFB gates, which open after the ctrl side
xirdp rsto rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirbn rstob rsto vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; SW1, SW2 and the Cr clear wait for this one
xirbp rstob rsto vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota
