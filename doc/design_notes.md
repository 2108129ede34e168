# Design notes

Each entry is a design failure met while building the converter, with its cause and the
fix now in the design. Figures name the bench and corner that showed them. They come from
schematic runs, except where an entry says the drawn array was extracted.

## Residue amplifier

**No bias at start.** The first OTA drew its cascode bias from a separate branch with no
start-up path, and at power-up the whole amplifier could stay off. The reference is now a
self-cascoded diode whose top (the ibias pin) also biases the cascodes of its copies, so the
pin current alone starts every branch.

**Outputs latched at the supply.** With the load current set by a fixed mirror, a high
output common mode at power-up turned the second stage off and the CMFB could not recover.
The load current now comes from a replica half whose input sits on the CMFB node, so a high
output common mode turns the loads off instead.

**Output common-mode error.** A plain mirror load left the output common mode away from
VCM, because the load current did not follow the tail's. The replica sets the load current
to the tail's own share. What was left, about 6 mV, came from the CMFB switches (see below).

**Replica dropped, error back.** An attempt to save current by removing the replica
brought the common-mode error back, so the replica stays (5 uA).

**CMFB margin lost through the cascode bias.** The output cascodes' gate-drain capacitance
coupled the output common mode into the shared cascode bias line, which reached the
first-stage loads and came back amplified, costing the CMFB loop up to 8 degrees at fast.
The output cascodes now have their own RC-filtered copy of the bias.

**Bias capacitors slowed power-up.** The large gate capacitors on the bias lines, added to
hold them against common-mode coupling, made the bias settle slowly from the supply ramp.
The cascode bias branch now runs at 20 uA for a low source impedance.

**Relaxation in reset at fast.** The CMFB steering can take only 2.5 uA from each output,
too little to lift outputs that collapsed to ground, and in reset this became a slow
relaxation cycle at fast. Two PMOS clamps now pull the first-stage outputs down when the
CMFB node is far below them. They are off in normal operation.

**CMFB switch charge.** The SC CMFB's switches moved the output common mode by their
charge. They are now minimum transmission gates with equal N and P widths, and Cr is 150 fF
beside the 18 fF sense capacitors.

**Break-before-make after the split.** SW1 and SW2 first followed amp alone, so with a late
split control they could close before the split switch was off. They now wait for the
split switch's own gate sense, delayed by an RC (12.5 kOhm and 24 fF), which holds its
delay over process better than a gate chain. With the split control 500 ps late, the
residue bench shows 975, 1498 and 723 ps from the split gate's fall to SW1 closing at
typical, slow and fast.

**SW2 size.** A wider SW2 lowers its resistance in the loop but adds junction capacitance
on the fine node and charge at its opening. 5 um NMOS with 10 um PMOS gives 1.8 kOhm at
slow and about 1 ns with the fine node.

**CMFB common mode above VCM.** The residue bench showed the output common mode settling
6.0, 5.2 and 5.6 mV above VCM at typical, slow and fast, against 1.4 mV at the loop
bench's operating point, and doubling Cr did not move it. A short bench of the analog core
with pulsed phase controls (`cmfb_phases`) put ctrl at its own 1.4 mV and the other
4.6 mV on the sense capacitors. At 0.5 V the NMOS halves of the ctrl-side reset gates carry
about three times the channel charge of the PMOS halves, and their net charge stays on Cs
through the whole amplification. Cr cannot help, because it only shares with Cs after
amplification. A dummy pair on ctrl alone brought typical to 1.98 mV but left fast 3.8 mV
high, since both sides' gates opened together and ctrl took most of the charge. The
output-side gates now open two gate delays after the ctrl side, and SW1, SW2 and the Cr
clear wait for them, so the charge splits evenly and the dummies cancel it. The short bench
now reads 1.36, 2.39 and 2.95 mV at typical, slow and fast (schematic array).

**Start-up at fast takes three conversions.** Without the old offset the start-up tail
shows: the supply ramp leaves the output common mode 459 mV low at fast, and it is -84,
-10.6 and -3.7 mV after the first three conversions, so `cmfb_startup` reads 3 against 2.
The codes are right from the second conversion on. Doubling Cr to 300 fF fixed fast, but a
reset in mid-conversion at slow then collapsed the next conversion to -476 mV, and at ss with
bcs passives the outputs fell to ground in every other conversion, while the 150 fF design
passes that crossing. Cr stays at 150 fF.

**Start-up from discharged nodes.** The converter's benches used to start from ngspice's
operating point with the supply at 0 V. With the isolated wells of the switches that
operating point fails at -20 C with KLU, so the benches now start with every node at 0 V
(uic), which is the state of a chip whose supply has been off. From there the output common
mode is -29.7 mV after the first conversion at fast instead of -459 mV, and
`residue_startup` read 1, 2 and 1 conversions for the common mode and 1, 2 and 1 lost at
power-up at typical, slow and fast (`signoff sim ... residue_startup`, schematic amplifier,
extracted array), before the reset Miller capacitor (below) brought typical and fast to 2.
The old start left its outputs at ground after the supply ramp, the same state in which it
recovered slowly after a reset in mid-conversion at ss with bcs passives (3 conversions for
the common mode and 3 lost after the reset there) until that capacitor came in. The ramp
and memory decks discard two conversions, as many as `residue_startup` shows lost at the
locked corners.

**Offset at its budget.** The loop bench's operating point with ten fixed-seed samples
gave an input-referred offset sigma of 0.77 mV before the CMFB reset change and 1.07 mV
after it, when the added devices drew other values from the same seeds (`ota_offset`,
against 1.0 mV). A one-run sensitivity, each device's threshold moved by its own sigma,
gives 0.91 mV: 0.49 mV from each input device and 0.37 mV from each load m3. The same run
shows the output common mode moving by 16 mV a sigma, mostly from the replica load and
tail, which takes up to 19 mV of the tail's 52 mV of margin at slow (32.8 mV left in the
worst of ten samples, `ota_tail_margin_mismatch`). Larger loads and a larger input pair were
tried as mends and both broke the switched phases (below), so `ota_offset` stands open.

**No operating point at one slow sample.** With the front end's wire loads added to the
loop bench, mismatch sample 7 at slow found no operating point at all: gmin stepping, source
stepping and ngspice's transient fallback each failed, so ota_offset and
ota_tail_margin_mismatch had no value in the first CI run after the change. The loads are
capacitors and cannot move a DC solution, but they change the transient fallback that the
bench had always relied on. A 1 TOhm shunt from every node to ground (`.option rshunt`)
gives the floating nodes a path, and every operating point now converges by dynamic gmin
stepping, without the fallback. Against the bench's 10 MOhm paths it moves the summing node
by about 1e-5 of its offset: the offset sigma at typical reads 1.0741 mV before and after,
the slow phase margin 81.61 and 81.42 deg.

The attempts below were judged with `signoff sim` runs of the named benches (schematic
amplifier, extracted array). The 700 ns runs are the start-up deck at ss with bcs passives, cut
short and saving the amplifier's inner nodes.

**Larger loads slowed the load bias.** With the loads m3 and the replica's xmxa at four times
the area (W and L doubled), the loop bench read an offset sigma of 0.921, 0.905 and 0.960 mV at
typical, slow and fast (ten fixed-seed samples, schematic amplifier, extracted array), and the
CMFB crossover at fast fell from 19.2 to 17.7 MHz with 55.5 deg of margin. Together with Cr at
300 fF and the clamps' n-wells on their sources, `residue_startup` at fast read 2 conversions
for the common mode and 2 lost at power-up. At slow and at ss with bcs passives, though, the
outputs sat at a rail in every conversion after the first (`cmfb_startup` 5, 4 conversions lost
at power-up and 4 after the reset). The cause is the loads' gate node cma. It now carries
2.2 pF against the replica's 5 uA, so its pole fell to about 2.4 MHz and it took over 100 ns
to come up from the supply ramp while the tail pulled the first-stage outputs high. In reset
the summing nodes follow the outputs, and at cold ss the tail leaves saturation once their
common mode passes about 0.55 V, so a high output common mode starves the pair. Only the
replica, by turning the loads off through cma, can then bring the outputs back, and with the
slower cma this became a relaxation between the rails. Runs of the start-up deck cut at 700 ns
at ss with bcs passives showed the same relaxation with the loads at twice the area (L doubled
alone), with the clamps draining into cma, and with added NMOS clamps that lift d1 from vdd. A
replica at 20 uA, with four times the gm on cma, relaxed there as well (with those clamps) and
left the CMFB loop 50.7 deg at fast. The loads stay at their old size.

**Larger input pair rang in reset.** The input pair at 30 um2 a device (W 60 um) read 0.907 to
0.913 mV over the same samples at the three corners, kept 57.1 and 57.8 deg in the two loops at
fast, and eased the pair headroom at slow to 0.568 V. In the converter's sequence at fast,
however, the differential output rang in reset and grew to 0.23 V peak to peak, so the
residues of one level scattered by up to 200 mV and `residue_startup` lost 4 conversions at
power-up and 3 after the reset. In reset the amplifier has unity feedback through the reset
switches, a loop that `ota_loops` does not measure (`ota_reset_loops` does since, below). With the old pair the ringing there decays
from 20 mV to 0.2 mV within 140 ns at fast, so that loop has little margin, and the larger
pair's gm and gate capacitance took the rest. Reset switches of twice the width rang harder.
The pair stays at 20 um2. A loop bench of the reset configuration should come before the next
attempt at the offset.

**Cr at 300 fF with the clamps' wells on their sources.** With the old loads, this pair of mends
relaxed between the rails in the 700 ns start-up run at ss with bcs passives (outputs at ground
by 50 ns, then at vdd from 110 ns), the same failure as before. A full `residue_startup` run at ss with bcs passives with the wells on their sources alone
(Cr 150 fF, old loads) lost 3 conversions at power-up and 3 after the reset, against 2 and 3
without the change, and the first conversion after the reset still had its outputs at ground
(output common mode -472 mV in both). So the clamps' wells are not what holds the outputs
there after a reset, and they stay at vdd. Cr stays at 150 fF.

**Loop bench operating point.** Every operating point of `ota_loops` (the three corners and the
ten samples at each) converges by dynamic gmin stepping, which ends on the unmodified circuit,
so the AC analyses start from a true DC solution and ngspice's transient fallback is never
used. Plain Newton iteration does not converge on its own, even with nodesets at VCM on the
summing nodes, outputs and ctrl or with 2000 iterations, so the bench keeps the stepping. With
the larger loads the CMFB phase came out a turn high (pm_cmfb_deg 420.3 at typical), because
cph unwraps from 1 Hz, where that figure is not valid. Each crossover phase is now taken back
into one turn before the margin is formed, which leaves the present amplifier's margins as they
were (65.6, 81.4 and 59.1 deg in the differential loop and 62.7, 61.9 and 57.9 deg in the CMFB
loop at typical, slow and fast).

**Common-mode cycle after an over-range conversion.** At ss, 1.14 V and 85 C one conversion
of a 1.0 V differential input (vinp at 1.0 V, vinn at 0 V) left the amplifier cycling
between the rails in reset. The four conversions after it read a residue gain of 7.780 with
the output common mode 187 to 196 mV above VCM (`residue_overrange` at slow_hot_low), and
the locked slow corner read 7.918 with the first of them 34 mV off. The over-range
amplification ends with one output at each rail. When reset closes, the class-A output
stage pulls the high output down much harder than m7 pulls the low one up, so the common
mode falls to about 0.14 V, and the reset loop overshoots to the supply, because with a
feedback factor of one it crossed over at the output pole (4 deg of margin at fast, 17 at
typical). In reset the summing nodes follow the outputs, and above about 0.65 V they starve
the input pair's tail. That is positive common-mode feedback through the second stage: the
outputs stay at vdd until the replica has turned the loads off through cma, then collapse to
ground, where the steering's 2.5 uA needs the rest of the frame to bring d1 down. The next
amplification starts from there and ends high again.

A second Miller capacitor of 600 fF a side now joins Cc through a 2/4 um transmission gate
while the reset switches are closed. The reset loop then crosses over near 80 MHz with
72 deg or more in both loops at the locked corners and the crossings (first a probe outside
CI, now the reset loop bench below), the over-range swing comes down at the first
stage's slew rate without the common-mode dip, and the capacitor's held plate kicks each d1
at the start of reset towards the state that returns its output to VCM. The amplifying
state sees only the open gate's junctions. After the over-range conversion the gain reads
7.996, 7.952 and 8.038 at typical, slow and fast (CI run of ba0dc03) and 7.934, 8.031,
8.063 and 7.923 at slow_hot_low, fast_hot_low, ss with bcs passives and ff with wcs
passives, with the output common mode within 2.4 mV. The same change ended the slow recovery at ss with bcs passives:
a reset in mid-conversion there costs 1 conversion, and the common mode needs 2 after
power-up (3 and 3 before). The price is at power-up, where d1 carries the reset capacitor
while the loads come up: the first amplification ends 145 mV above VCM at typical, where it
ended 44 mV below, and 80 to 246 mV above it at the other corners and crossings, so
`cmfb_startup` and `conversions_lost_power_up` read 2 at typical and fast, where they read 1.

Two other mends were tried on the same probe and decks. A 150 kOhm reset path with a 300 fF
capacitor switched onto each summing node held the input common mode near VCM and gave
55 deg at fast, but it left 4 mV of the over-range output on Cfb at the end of reset
(0.4 LSB at the input) and 49 deg in the CMFB loop at slow. Clamps gated by their own output
instead of ctrl, with their wells on d1, brought the first conversion after power-up from
145 to 49 mV above VCM at typical, but at slow they held d1 off the rail during the
over-range amplification, the reset kick came out lopsided, and the next conversion's common
mode read 14 mV. The clamps stay as they were.

**Reset loop never measured.** `ota_loops` breaks the differential loop at the summing nodes
with the amplifier amplifying, so no bench measured the loop that runs for about 170 ns of
each 200 ns frame: unity feedback through the reset switches, Cr shared with Cs, and little
load. Its lack of margin showed only in the converter's sequence, as the larger pair's
ringing and the cycle after an over-range conversion (above). `tb/ota_reset_loops.sp` now
measures it. The amplifier's output stage and its Miller networks drive ports out_p and
out_n, which `front_end` ties to fbout; the bench opens that tie and injects voltage and
current there (Middlebrook), differentially and in common, so both loops pass through the
break. On the amplifier of a57c0a1, before the reset Miller capacitor, it reads 16.7, 40.8
and 3.9 deg in the differential loop and 33.9, 20.9 and 35.1 deg in the CMFB loop at
typical, slow and fast, with gain margins down to 1.1 dB (signoff sim on a copy of the tree
with that amplifier). With the capacitor the rows `ota_pm_main_reset` and `ota_pm_cmfb_reset`
(55 deg, own rows) read 86.6, 96.0 and 72.1 deg and 86.4, 86.2 and 85.4 deg, the
differential crossover 84, 183 and 77 MHz (CI run of d55cfae), and 74.2 to 99.5 deg and
83.1 to 87.4 deg at the four crossings (`doc/crossings.md`). At slow the capacitor's path
puts its zero near 35 MHz: its gate, at mid-rail, reads 6.1 kOhm at the operating point
(1.7 and 0.8 kOhm at typical and fast, from a probe run of the bench's deck) in series with
rzp's 1.5 kOhm. Above that zero the loop gain flattens and crosses over late with a phase
lead, and the gain margin is the smallest, 8.3 dB (11.3 and 14.2 dB at typical and fast).
A gate of twice the width would halve its part; it was not tried. The CMFB loop in reset
crosses near 4.7 MHz with 17 dB of gain margin or more. The bench is a deck of its own so
that an operating point of the reset state, which has a latched solution at vdd, cannot
void `ota_offset` in `ota_loops`' mismatch samples.

## Bootstrapped switch

The switch is the classic bootstrapped NMOS. During the off phase the boost capacitor
(xcb, about 600 fF) is charged to vdd between y and its bottom plate x. When en rises, xmpi
pulls pg down, xmp connects y to the gate g, and xmin ties x to the input, so the gate
sits a supply above the input. The sampling device xmain and xmin sit in the kit's
isolated p-well (isolbox) with their bulk on x, so Vgs and Vbs of xmain are fixed while it
tracks. The NOR of en and the limited gate (xms, xon1, xop2) gives the sense output off,
which is high once the gate is below about 0.3 V. The off output grounds x through xmx,
starts the comparator's preamplifier (pre_en) and releases SW1 and SW2 (split_off).

At turn-off the discharge starts on enb through a 1.5 kOhm resistor (xrg), the cascode
xmgc and xmgo. Two gate delays later the third inverter (dis) kicks pg up through a 3.4 fF
capacitor, so xmp opens early. Until off grounds x, y stays a supply above the input while
the gate is already low, so the three PMOS on y (xmy, xmp, xmpo) are thick oxide and xmpi
is cascoded by xmpc.

| Figure (schematic, commit 086f857) | typ | slow | fast |
|---|---|---|---|
| On-resistance, 0.08 / 0.5 / 0.92 V | 172 / 173 / 176 Ohm | 188 / 188 / 192 Ohm | 180 / 181 / 183 Ohm |
| On-resistance spread | 2.5 % | 2.3 % | 1.7 % |
| Largest abs(Vgs) / abs(Vgd) / abs(Vds), thin oxide | 1.249 / 1.249 / 1.498 V | 1.205 / 1.205 / 1.564 V | 1.303 / 1.295 / 1.468 V |
| Gate to bulk without a channel, thin oxide | 1.249 V | 1.142 V | 1.288 V |
| Largest terminal voltage, thick oxide | 1.67 V | 1.70 V | 1.64 V |
| x less the input at sampling, 1.0 / 0.08 V input | -47 / -54 mV | -41 / -40 mV | -55 / -79 mV |
| Pedestal, 1.0 / 0.08 V input | -4.1 / -2.6 mV | -3.5 / -2.1 mV | -4.9 / -3.1 mV |
| Gate boost, 95 % | 1.8 ns | 2.6 ns | 1.4 ns |
| Supply power at 5 MS/s, one switch | 0.88 uW | 0.77 uW | 1.05 uW |

These come from `switch_stress` and `switch_ron` at the three corners. The sampling instant
is where the falling gate crosses x plus 0.4 V, a threshold of xmain with its bulk on x.
The crossings are in `doc/crossings.md`. The thick-oxide rows hold xmy, xmp and xmpo to
3.3 V, the VGS maximum that the kit's SG13G2 Process Specification gives for its HV-PMOS at
L of 0.5 um and more (section 2.5), which is why they are 0.5 um long. That document states
the maximum at 27 C, and the rows apply it at every corner.

**Slow transient runs.** The first switch protected every internal node with a latch and
had 50 devices. Four of them made a quarter of the converter's devices and many of its
short time steps. The switch became the classic circuit with a cascoded gate discharge, an
anchor capacitor on x and a NOR gate sense, and now has 23 MOS.

**On-resistance spread.** The NMOS threshold rose with the input through the body effect,
and the on-resistance rose from 203 to 274 Ohm across the range at typical (35 %). A 4 um
PMOS helper and a 600 fF boost capacitor brought it to 13 % at typical, 17 % at slow and
19 % at fast. With xmain's bulk on x alone the spread fell to 2.1 % at typical without the
helper, whose p+ junction also left the top plate. The pedestal grew from -1.5 / -1.2 mV to
-4.1 / -2.6 mV at typical, because x now falls after the sampling instant and takes xmain's
drain junction on the top plate with it. The difference between the two inputs is linear in
the input.

**The isolated well.** The isolbox is 6 um by 5 um. The kit's ring takes 1.05 um on each
side, which leaves a 3.9 um by 2.9 um p-well for xmain's two 2 um fingers, xmin and the tap.
Its n-buried layer is on vdd, above x at every input. xmin joined xmain in the well because
its gate sat 1.32 V above a grounded bulk at slow with a 1.0 V input once x stayed on the
input through the sampling edge.

**The boost plate left the input at the sampling instant.** With xmx on enb, x fell toward
ground while xmin still tied it to the input, so at the instant the gate crossed x plus
0.4 V, x was 0.81 to 1.13 V below a 1.0 V input. Driving xmx from off left it 0.39 to 0.88 V
below, because the discharge drew the boost capacitor down through xmp, which stayed on
while its floating gate pg followed the falling gate. The kick on pg opens xmp early in the
discharge. With 32 fF the plate stayed within 17 to 27 mV of the input, with 12 fF within
34 to 58 mV, and without it pg dipped 0.27 V below ground at a low input and xmpc reached
1.51 V. The capacitor went to 6 fF (40 to 79 mV), because of the tail below, and later to 3.4 fF.

**The kick loads the top plate through the split switch.** While the split switch tracks,
pg follows the top plate through xmin, xmpi and xmpc, and these conduct only weakly near
0.6 V at slow. A bit's step then charges the kick capacitor late. In a two-switch test
(sampling and split switch on 1 pF and 0.5 pF, a 167 mV step from 0.5 V, slow) the fine node
moved -0.03 mV from 5 to 15 ns after the step with the old switch, -0.17 mV with 12 fF and
-0.09 mV with 6 fF. In `bit_settling` at slow, 12 fF read 0.216 LSB on CC5 against 0.093 LSB
with the old switch (row limit 0.25). On the mirrored array `bit_settling` at slow reads
0.151 LSB with the old switch and 0.211 LSB with the 6 fF switch, and 0.288 LSB at ff, 85 C
and 1.14 V (0.307 before). Taking xmpc's gate from y instead of vdd, so that pg follows the
top plate through a fully on cascode, read 0.193 LSB at slow but put 1.35 V on xmpc's gate
and 1.46 V from its gate to bulk, so xmpc keeps its gate on vdd. With the 3.4 fF capacitor
below and CFD 14 the bench reads 0.184 LSB at slow (CI run of 364325e) and 0.247 LSB at ff,
85 C and 1.14 V (a `signoff sim` of crossings/sar_adc.toml at ebd7dd1), which meets the row by
0.003 LSB.

**The kick bent the held top plate at slow.** The first CI run with this switch (4d76996)
met every row, but the model's switch fit at slow turned from k3 = +0.0039 to -0.0105 per V2
with a 1.0 mV residual, the model's SNDR fell to 57.07 dB at slow (sample 1, against 58.96 dB
on a17688a) and the transistor ramp read 0.888, 0.748 and 0.684 LSB at typical, slow and
fast. The split switch's pg, which follows the top plate weakly at slow, is still charging the
kick capacitor when the held top plate is read, and how far it lags depends on the level.
With 3.4 fF the fit at slow reads k3 = -0.0067 per V2 and the model 57.52 and 58.63 dB on
samples 1 and 2 (57.33 and 58.57 dB with 6 fF, both with CFD 13), `bit_settle_cc5` at slow
0.185 LSB, every switch row is still met (1.303 V largest thin-oxide abs(Vgs) at fast), and
x sits 63 to 98 mV below the input at the sampling instant at fast. The capacitor is now
3.4 fF.

**Discharge cascode stressed at turn-off.** The crossings showed abs(Vds) of 1.62 to
1.68 V on xmgc at slow and three other crossings. While the switch tracks, gm sat a cold ss
threshold below vdd and the gate near 2.1 V. A PMOS holding gm at vdd (xmgh) cures the
tracking phase, but at turn-off xmgo pulls gm down a threshold and an overdrive below vdd
before the gate can follow. The attempts, at slow: xmgh with xmgc 4 um and xmgo 1.5 um,
1.662 V; the same with the 32 fF kick, 1.800 V, because the kick lifts the gate just before
the discharge; the resistor xrg ahead of the cascode, 1.559 V, which drops the discharge
current (about 0.5 mA, 0.75 V) while the gate is still high. The discharge then starts on
enb, before the kick.

**Edges past the rails.** At fast, abs(Vgs) read 1.39 V on xms and xop2, whose gate node sn
was kicked 0.12 V below ground when off fell at turn-on. A minimum PMOS (xmsh) now holds sn
at vdd while the switch tracks, which also keeps xms at the input voltage. At fast with slow
passives xmain read 1.327 V from gate to top plate at turn-on, because x ran 0.15 V ahead of
the lagging top plate. xmin went from 1 um to 0.6 um (1.299 V), which slowed the gate boost
from 1.1 to 1.6 ns at that crossing.

**Operating points at cold.** The isolbox junction model stalls ngspice's operating point at
-20 C (in the switch benches with and without KLU, in the converter's ramp with KLU). The switch benches start the transient from every node at 0 V with the
supply (uic) and read the off-state coupling from a 10 mV/ns ramp instead of an AC analysis
(both read less than 1e-5 fF, since the discharged gate shields the two sides). The first
ramp at slow with these switches failed in the same way, so every converter deck that starts
from a supply ramp now starts from 0 V as well (see the residue amplifier's start-up).

**Well junctions under a ringing amplifier.** In the CI run of 86d2dfe the planted Miller
fault went uncaught, because the model's amplifier deck at typical, sample 2, stopped on a
too-small time step in the isolated well's junction model. The same deck without KLU ran
through, so that deck dropped KLU. The next CI run (4ffd5d2) lost the same fault at fast,
sample 3, in the charge deck, on the same junction model, and the charge and memory decks
dropped KLU as well. The run after that (dc8142d) lost it at fast, sample 2, in the charge
deck without KLU, at 439.3 ns, again naming the p-side sampling switch's well junction.

That deck, rerun from the fault's folder, stops at the same instant. Its nodes there are
unremarkable: x at 0.55 V against vdd at 1.26 V (every well junction reverse biased), the
amplifier's outputs falling at about 40 mV/ns. With the isolbox instances taken out, or
with the junction's 500 kOhm series resistance taken out of a local copy of the kit's model,
it runs through, so the stall is that model's internal node (a series resistance to a node
without charge) under Newton's iteration. It ran through as well with the deck's largest
step at 1 ns, with abstol at 1e-11, and with Gear at reltol 1e-4 (the kit's note), and stopped
with Gear alone, with 40 iterations a step, and with a 1 GOhm node shunt, so the stall comes
and goes with the step sequence and no setting is proven to avoid it. The earlier repeat of
the amplifier and memory decks was a no-op: those decks never set Gear, so their "trapezoidal
repeat" ran the same integration twice, and the charge deck had no repeat. Now all three
decks run trapezoidal at reltol 1e-3 and, if one stops on a too-small step, once more with
Gear at reltol 1e-4, which costs about 35 s of CPU against 20 s and only when it is needed.
This is a measure in the simulation, not in the circuit: the junctions are the kit's model
and stay. With the fault applied to a copy, `signoff sim` of model_fft at its nine corners and
samples gave a value in every run (SNDR 42.1 to 46.8 dB against 57); two decks were repeated,
the charge deck at fast, sample 2, and the amplifier deck at typical, sample 3, and both ran
through on the repeat. Without the fault the first setting is what the decks ran before, so
their figures do not move. The CI run of 364325e (clean clone, empty HOME, 24.7 min) repeated
the same two decks under the fault, caught it, and gave every unfaulted figure as the run of
4ffd5d2 did, with no repeat outside the fault.

**Top-plate drift at ff, 85 C and 1.14 V.** `bit_settling` now prints the static current of
each device on the top plates from 115 to 135 ns, after CC5 has moved. At fast_hot_low the
off sampling switch carries 1.7 pA (p) and 0.4 pA (n), so it does not carry the drift from
the input. The largest terms are the open SW1 (18.7 and 24.5 nA out of the left nodes) and
SW2 (15.0 and 19.7 nA into the fine nodes), which nearly cancel on each side, and the split
switch's xmin (3.2 and 5.9 nA). The sums, 0.06 nA out of the p side and 1.4 nA into the n side, cannot make the
drift of 0.15 mV (p) and 0.50 mV (n) over 20 ns, which on about 1.7 pF takes 13 and 42 nA.
The drift is therefore capacitive or comes from nodes off the top plate, and the bench
reads a real drift of the converter. In the two-switch test at this corner, the old
switches alone drifted -0.14 mV (p side) over the same 20 ns and the 6 fF switches
-0.016 mV, most likely because the junctions of the on split switch now sit on x instead of
the substrate.

| bit_settling at fast_hot_low (schematic switch) | old switch (a17688a) | new switch, 12 fF kick |
|---|---|---|
| CC5 / CC4 settling | 0.307 / 0.160 LSB | 0.285 / 0.180 LSB |
| Drift after CC5, differential | 0.39 mV | 0.35 mV |
| CC5 step | 335.5 mV | 331.4 mV |

**Switches never boosted after power-up.** The bit-settling bench first enabled the split
switch during the supply ramp. Its boost capacitor had never seen an off phase, so the
gate stayed near 0.6 V and CC5 was 123 LSB short after 5 ns. The bench now holds the
switches off for 20 ns after the ramp. The controller's reset keeps both switches on, so
the first conversion after reset is discarded with the second.

## Comparator

**First decision taken before the preamplifier was on.** At slow the residue bench's first
coarse decision went the wrong way in two of eight conversions, and the top plate then ran
out of range. The preamplifier is enabled by the sampling switch's gate sense about 0.5 ns
after rising edge 2, and its 20 uA tail took about 3 ns to lift the common source and 3 ns
more to lift the held drains past the cascodes, so the outputs had barely moved at falling
edge 2. A pulse of extra tail current (a 2 um PMOS for about 1 ns after enable) now does
both within 1 ns, and the comparator bench at slow shows the second stage settled by the
first decision.

## Bottom-plate drivers

**VREF above the wells at power-up.** VREF and VCM were applied from time zero while the
supply ramped, which forward-biased the VREF switches' wells and drew 7 mA at the first
operating point. The benches now ramp the references with the supply.

**Comparator drift mistaken for settling.** CC5's error at slow first read 0.27 LSB against
the value 35 ns later. The driver settles within 1 ns, and the rest was the preamplifier's
tail node following the 360 mV imbalance and pulling the floating top plate by 0.2 to
0.4 mV. The bench now reads the settling against the value at 15 ns and prints the drift
on its own.

**Top-plate drift read as settling when hot.** At ff, 85 C and 1.14 V the bit-settling
bench read 0.306 LSB for CC5. The top plate falls steadily from 5 ns to 35 ns after the
step and never rises toward a final value, and a 25 % wider VCM switch read 0.357 LSB, so
it is the comparator's hot input current and not the driver. The bench still reads the
error against the value at 15 ns, and this crossing stays open.

**Memory between conversions at slow.** A held level converted twice in a row gave
different codes at slow. In the `memory` bench (extracted array, slow) the held top plate
differed between the two conversions of a pair by up to 0.499 LSB 5 ns after the sampling
edge, and by 0.078 LSB 1 ns before it (0.003 LSB at typical). The difference sat on one side
only and did not grow with the step from the previous level. After a far-low and a far-high
level the top plate agreed within 0.013 LSB, while after the same level it read 0.49 LSB
higher. The comparator was not the carrier. One nanosecond before the edge its common
source, drains and first-stage outputs agreed within a few microvolts whatever came before.

The carrier was the array's bottom plates. At the start of sampling every bottom plate
returns to VCM through its NMOS VCM switch, which has about 0.64 V of gate drive at slow and
was sized per unit. The drawn array puts 60 to 180 fF of wiring on the small bits' bottom
plates, up to ten times their own units (89 fF from CC0 to CC1 alone, and as much from CC0 to
VCM). After a conversion that left CC0 at VREF and CC1 at ground, the two plates held each
other back through that coupling. CC0's plate was still 99 mV above VCM 1 ns before the
sampling edge, kept falling while the preamplifier turned on, and pulled the held top plate
with it. Which plates are left moving depends on the previous code's small coarse bits, so
the memory looked random against the input.

A short deck with CC0's and CC1's drivers and the extracted coupling (schematic drivers,
slow) left 3.4 mV 24 ns after the return with unit sizing, and nothing measurable with the
VCM switch as wide as a 12, 24 or 48-unit bit's. The VCM switch and its NOR now have the
width of a 24-unit bit at least. The memory row then reads 0.003 LSB at typical, 0.003 LSB at
slow and 0.004 LSB at fast, the ramp at slow 0.376 LSB (0.378 before) and CC5's settling at
slow 0.092 LSB (0.103 before). What remains is below 0.004 LSB at every corner and roughly
proportional to the previous level, about -4e-6 LSB for every LSB that the previous level
lay above the present one.

## Simulation time

**Time step capped by the deck.** A transient step of 20 ps is also ngspice's largest
step, so the ramp ran over 20 minutes. The decks now give 0.2 ns and let the truncation
error set the step. The ramp runs with reltol 1e-3, which halved its time again; the
other benches keep 1e-4 (the ramp, memory and start-up decks have since gone to 3e-3, see
CI time within 30 minutes).

**Residue benches at reltol 1e-3.** The 13-frame residue bench was split into a gain bench
(`residue`, eight frames) and a start-up bench (`residue_startup`, ten frames). At reltol 1e-3
the gain bench ran in half the time (257 s against 521 s at typical) but moved the gain by
0.0028 at typical and 0.0030 at fast against the 13-frame deck at 1e-4. It runs at 3e-4,
which moves the gain by 0.001 at most (8.0038, 7.8883 and 8.0787 against 8.0046, 7.8884 and
8.0796) and the gain frames' common mode by 0.03 mV at most, in about 330 s. The start-up
bench moved no counted conversion's common mode by more than 0.15 mV at 1e-3 (and now runs
at 3e-3, see below). All these runs have the extracted array with the estimated wires.

**Start-up bench without the gain frames.** With the reset in a conversion that followed
others on the same level, the first conversion after the reset at slow read -1.73 mV of
output common mode against -1.17 mV in the 13-frame bench, because at slow a conversion
still carries some of the previous residue. One conversion on 606.5 LSB before the reset,
as the gain frames did, brings the difference to 0.14 mV.

## Controller

**Code overflow at the top of the range.** The code sum 16 C + F - 8 reaches 1031, which
needs a twelfth bit, but it was kept in eleven bits with bit 10 taken as the sign. The
highest ramp levels then read 0 instead of 1023. The sum now has twelve bits and clips on
bit 11 and above 1023. A plain Icarus run with the comparator held high and low gives 1023
and 0.

**Falling-edge controls timed against one edge only.** The first flow script referred the
output delays to the falling edge alone, so split and amp, which leave on falling edge 8,
had 7.5 ns of budget. The SDC now gives every output a delay against both edges, so each
control must leave within 1.25 ns of the edge that launches it. The routed controller
meets it with 0.25 ns of setup slack at the slow library and 0.18 ns of hold slack at
the fast one.

**Bridge delay from the routed controller.** The routed controls leave 0.51 to 0.60 ns
after their clock edge at typical (0.81 to 0.96 ns slow, 0.34 to 0.40 ns fast). The
d_cosim output delay went from the 400 ps estimate to 450 ps, which puts the latest
control (amp) at mid-supply 0.60 ns after its edge, and the ramp at typical still reads
0.375 LSB and 0.527 mW.

## Array

**Full scale smaller than planned.** The first ramp at typical showed coarse steps of 0.354
and 0.177 V for CC5 and CC4, 0.88 of the 0.4 and 0.2 V that the capacitor ratios give, so
about 50 units of top-plate wiring and switch, amplifier and comparator load sit on the 240
units. With the levels of the architecture's 1.684 V full scale the end conversions clipped. The ramp now uses the array's own
full scale of 1.405 V (LSB 1.372 mV), and the datasheet will state it.

**Fine steps too large.** The same run gave 11.3 mV a unit on the fine node against the
8.04 x 3/8 of the top plate that the code arithmetic needs, about 1.7 % large. Two more
CFD units (14 of its 20) correct it.

**Residue gain above its window.** With Cfb at 20 units the residue bench read 8.12, 8.19
and 8.21 at slow, typical and fast (the last two against 8.16). Cfb is now 21 units and
CDum 10, which puts the nominal ratio near 8.0, and CFD went to 17 units to keep the fine
node at 8/(3 x gain) of the top plate. The full scale moved to 1.370 V with the added
units.

**Extracted wiring three times the estimate.** The schematic carried 0.3 fF of top-plate
wiring a unit, about 46 fF on the left node. The drawn array (`layout/cdac.tcl`, extracted
by `signoff`) has 126 fF there and 62 fF on the fine node at typical: 35 fF is the
generator's own top plate to substrate (0.23 fF a unit), about 0.38 fF a unit appears
between each unit's top plate and its own bottom-plate net beyond the device model, and 27 fF goes to the VCM shields and
the unconnected trim units beside the left rows. That share scales every bit and Cfb alike,
so it only moves the gain through the unequal share of wiring on the summing node. With the
schematic trim the residue bench read 8.175 at typical (`residue`, extracted array before
the re-trim), over its 8.16 limit.

**Re-trim on the extracted array.** Four CDum units come out for the extra left-node
wiring and one CFD unit for the fine node's, so the trim is now CDum 7, CFD 16 and Cfb 21.
The residue bench then reads 8.029, 7.912 and 8.102 at typical, slow and fast, and the
ramp 0.375 LSB at typical (`signoff sim signoff/sar_adc.toml residue --corner
typ,slow,fast` and `ramp --corner typ`, extracted array, schematic blocks). The spread over
corners grew from 1.1 % to 2.4 %, because the cap corners move the MIM units but not the
extracted wiring, which is a larger share of the summing node than of Cfb.

**Shield fault that nothing could see.** The first planted layout fault left out the VCM
shield between the left and fine rows. The array's ratio row moved by less than 0.001 %,
because the left and fine top-plate straps run a whole row pitch apart, so the shield
carries almost no field between them. The planted fault is now a Cfb trim typed as 22 units
in both the script and the schematic, which LVS cannot see and the row catches at -4.5 %.

**All top-plate ports on one edge.** The fine rows were made to exit left, to buses inside
the left buses, so the split switches, SW2 and the comparator could sit beside the array.
DRC was clean, but the extraction showed 5.3 fF from left_p to fine_n and 1.3 to 2.0 fF from
fbin to fine, from TopMetal2 exits of different nodes running in parallel 9.84 um apart for
about 80 um. That adds to Cfb at 0.83 % a femtofarad, and on one side only. The ports stay on
opposite edges, and each fine node's 302 um run around the array to the switches is an
estimated wire load in `netlist/front_end.spice` (26.3 fF to VCM at 0.087 fF/um on
TopMetal2 over the ring's Metal5). With the wires the trim moved from CDum 7, CFD 16 and
Cfb 21 to CDum 6, CFD 12 and Cfb 21. CFD loses four units for the fine wire (about 4.3
units), and CDum one to centre the gain at typical.

**Sides not alike.** The p rows sat inside the n rows, so the n nodes had other
neighbours than their p partners, and the outer n rows bordered the ring. The array's bench
read these totals at typical (`signoff sim signoff/cdac.toml cdac_ratio --corner typ`,
extracted, before and after the change):

| Node | p before (fF) | n before (fF) | p and n after (fF) |
|---|---|---|---|
| left | 1073.0 | 1072.8 | 1062.4 |
| fine | 515.5 | 518.3 | 516.3 |
| fbin | 172.8 | 174.3 | 156.7 |
| fbout | 182.8 | 182.5 | 162.0 |

The p half now lies above the centre line and the n half is drawn as its mirror image,
buses included, so every capacitance of a p net has an equal one on its n partner and the
two sides read the same to the last printed digit. Within a half the feedback row sits in
the middle with a fine row and two left rows on either side, so CC5, CC4 and the fine groups
share the centre of their half in both directions. Only single units stand off it (CF0, the
third unit of CC0 and the odd unit of Cfb). The row cdac_sides holds the difference at 0.4
fF or less, about half a CDum unit, because both sides share one trim. The left node's total
above is with CDum 6, as before. With the trim below the ratio row reads 0.116 %, 0.106 %
and 0.127 % at typical, slow and fast (0.165 % at typical before), and at most 0.400 % over
five mismatch samples a corner (`signoff run signoff/cdac.toml`, extracted).

**Bit-to-bit coupling through the tracks.** Every bottom-plate track ran the whole row at
minimum spacing, so bn8 and bn9 coupled by 94.7 fF and bp4 and bp5 by 90.8 fF, against 19
fF for CC0 itself. Each track now ends at its last unit, the tracks of a row spread into the
channels beside it (0.9 um apart in the fine rows, where they were 0.41 um), and vcm tracks
separate the three smallest bits and take the edges that face another row's bits. CC0 then
couples to no other bit by more than 2.1 fF, and its bottom plate carries 36.5 fF of wiring
where it carried 196 fF (extracted netlist of the runs above).

**Coarse plates facing each other.** With the tracks apart, bp8 and bp9 still coupled by
89.8 fF. It comes from the AAB pattern of CC5 and CC4, where every CC4 plate faces a CC5
plate across 0.4 um of Metal5 along its 5.8 um skirt. The skirt beyond the plate is now 2.4
um wide instead of 3.2 um, which leaves 70.0 fF, the largest coupling between two bit nets
that the bench now prints. A coarser pattern would cut it further at some cost in matching.
The bit settling benches were not rerun on this array.

**Two b9 tracks at the centre line.** In the mirrored array the inner left rows put bp9 and
bn9 0.84 um apart along the whole row, which coupled them by 11.5 fF. A vcm track on the
centre line removed that but added 33 fF from bp9 to vcm. The left rows' tracks now spread
over 4.0 um on either side of the row instead of 4.5 um, which leaves 4.9 fF.

**Short drops.** A Metal4 drop that lands on a track beside its own via4 fell below
Metal4's minimum area (M4.d, ten errors in Magic's check). Such a drop is now drawn at least
0.76 um long.

**Floating shields now show.** Each fine row now lies between a left row and the feedback
row with a VCM shield on either side, so the shields carry the field between those rows. The
planted fault that stops the dummy stubs short of the shields couples left and fbin to the
fine node of their own side by about 4 fF, and the ratio row reads +2.7 % to +3.5 % over the
corners and samples. The feedback trim fault reads -4.3 % to -4.5 %. Both come from
`signoff run signoff/cdac.toml` on the extracted array.

**Re-trim for the mirrored array.** The mirrored array has 10.5 fF less on the left node,
so with CDum 6 the residue gain fell from 8.009 (the CI run of b33400f) to 7.922 at
typical. Two more CDum units bring it to 8.017, so the trim is now CDum 8, CFD 12 and Cfb 21.
At slow the gain then reads 7.908, where it read 7.888 before (`signoff sim
signoff/sar_adc.toml residue --corner typ` and `--corner slow`, extracted array, schematic
blocks). The fast corner was not rerun. The fine node moved by less than 1 fF, so CFD stays. The front end's wire loads were left as they
were, although the ports moved:

| Port | Before, x (um) | After, x (um) | After, y (um) |
|---|---|---|---|
| left_p, left_n | -45, -53 | -30.6 | 1.9 to 65.0, mirrored for n |
| fbin_p, fbin_n | -29, -37 | -22.6 | 31.4 to 35.4, mirrored for n |
| fine_p, fine_n | 186, 194 | 186.0 | 21.6 to 45.3, mirrored for n |
| fbout_p, fbout_n | -22.2, -20.6 | -7.6 | 34.2, mirrored for n |

The array now spans x from -31.6 to 187.0 um and y from -80.3 to 80.3 um.

**Re-trim with the new switch and wires.** The front end's wire loads then followed the
moved ports (each fine run is now 260 um along its own half's ring row, 22.6 fF where it was
26.3 fF), and the switch lost its PMOS helper and took its sampling device into the isolated
well. With CDum 8 the residue gain read 7.861, 7.819 and 7.907 at typical, slow and fast,
so slow missed the 7.84 limit. Three more CDum units, at about 0.6 % of gain each, give
8.008, 7.967 and 8.071 (`signoff sim signoff/sar_adc.toml residue`, extracted array,
schematic blocks), so the trim is now CDum 11, CFD 12 and Cfb 21. The fine node lost about
4 fF of wire and gained, through the larger gain, a slightly smaller target, which together
stay under one CFD unit, so CFD stays at 12.

That was wrong by more than a unit. On the CI run of 4d76996 the transistor ramp read 0.888
LSB at typical, most of it at 150.5 LSB beside a coarse boundary, and the model's code
density at slow showed INL up to 1.2 LSB. The model at slow (two samples, `signoff sim
signoff/sar_adc.toml model_fft --corner slow --samples 2`) read 57.07 and 58.32 dB with CFD
12, 57.33 and 58.57 dB with 13, 57.53 and 58.79 dB with 14, 57.69 and 58.97 dB with 15 and
57.79 and 59.04 dB with 16. With the 3.4 fF kick capacitor the transistor ramp reads 0.518
and 0.426 LSB at typical and slow with CFD 14 and 0.684 and 0.594 LSB with CFD 15, so the
trim is now CDum 11, CFD 14 and Cfb 21. CFD has no effect on the residue gain.

## Top-plate account and noise

Each top-plate node's capacitance at typical, by block (`topplate_account`, extracted
array, the other blocks schematic, top plates at 0.5 V in the coarse-search state):

| Node | Array units | Array wiring | Sampling switch | Split switch | Amplifier | Comparator | Total |
|---|---|---|---|---|---|---|---|
| left | 954 fF (151 units) | 126 fF | 4.8 fF | 6.9 fF | 18.6 fF | | 1110 fF |
| fine | 480 fF (76 units) | 62 fF | | 4.8 fF | 11.7 fF | 51.3 fF | 610 fF |

The array's wiring is 188 fF a side, or 30 units, and the blocks add 98 fF, or 15 units.
The comparator's input pair is the largest block load and the only strongly nonlinear one:
51 fF with both inputs at 0.5 V, 54 fF at 0.1 V and 33 fF at 0.9 V on one side. It does
not reach the sample, because the preamplifier is off while sampling, but the model's
sampling-distortion parameter must take the switches' junctions, which change by 1 % over
the range. What the layout can still cut is the 27 fF toward the VCM shields and trim
units on the left node, by moving the unconnected trim units away from the left rows. The
switch sizes are set by the on-resistance and settling rows, so nothing was cut there.

The differential full scale stays at 1.370 V (LSB 1.338 mV), because wiring and trim
units share the same ratio of coarse capacitance to the whole top plate as before. The
noise budget in LSB, input-referred and differential, at 85 C:

| Term | uV rms | LSB rms | Source |
|---|---|---|---|
| Sampling kT/C, 1.72 pF a side | 76 | 0.057 | computed from the account |
| Split switch | 58 | 0.043 | budget estimate |
| Residue amplifier | 70 | 0.052 | budget estimate |
| Amplifier reset | 50 | 0.037 | budget estimate |
| Comparator in the fine search, 311 uV / 8 | 39 | 0.029 | `.noise` estimate at fast |
| Total | 134 | 0.100 | |

Quantisation adds 386 uV (0.289 LSB). A -1 dBFS sine is 432 mV rms, so the noise alone
allows 60.5 dB, and the 57 dB SNDR limit leaves 453 uV (0.34 LSB) for distortion and
mismatch, against 560 uV in the original budget. The 59 dB stretch leaves 261 uV.

## Model

The model (`model/adc_model.sv`) holds each side's top plate as a floating charge. While
the split is on, a bottom-plate move shifts the whole top plate by C dV over its total,
and after the split opens the fine node moves alone. The residue amplifier sets the fine
node to the measured gain times the left node's residue, and the comparator adds its
offset and noise. `measure/model_params.py` takes the parameters from six short runs at
the bench's corner and mismatch sample, about 45 s of CPU in all at typical.

| Run | What it gives | CPU at typ |
|---|---|---|
| capacitance | each group's capacitance on the extracted array (.ac, 1 MHz) | 8 s |
| charge | top-plate and fine-node totals from plate steps, and the sampled charge after the coarse plates move | 13 s |
| amplifier | residue gain, cubic term, offset and settling, two warm-up frames | 11 s |
| amplifier noise | the amplifier's `.noise`, an estimate | 3 s |
| comparator offset | bisection over short runs of the comparator alone | 8 s |
| comparator noise | the preamplifier's `.noise`, an estimate | 0.5 s |

**Node totals from a split-off .ac were 9 % low.** The first parameter file took the
top-plate totals from an .ac in the coarse search's hold state with the split switch off.
It gave 1752 fF a side, and the model's full scale came out at 1.474 V against the
transistors' 1.370 V, so its ramp codes were 35 LSB off at the end levels. A charge step
on the whole converter showed about 1911 fF with the split on, because the conducting
split switch and the junctions on the top plate add charge that the split-off .ac does
not see. The totals now come from plate steps in the time domain, and the model's full
scale reads 1.370 V at typical.

**Plate steps read 1 to 3 % apart by direction.** After the input switch and after the
split opens, the top plate drifts in common mode by 0.1 to 0.4 mV over a few ns, so an
upward step read small and a downward one large. The charge run now steps up and down
equally often, and refuses an unbalanced set.

**Sampled charge.** The held top-plate voltage alone misses the nonlinear charge that the
junctions give back when the plates bring the top plate near VCM. The charge run samples
the -1 dBFS Nyquist sine, moves CC5 to CC0 to the ideal coarse code of each sample and
reads the top plate there, and the cubic is fitted to the equivalent linear sample. The
held sample lags the sampling edge by about 440 ps, so the fit also finds that delay,
which the model leaves out because it only shifts the phase.

**The comparator alone drew another comparator.** ngspice draws mismatch in instance
order, so the comparator-alone decks drew a different device set from the converter's in
the same sample. The comparator now stands first in `netlist/sar_adc.spice`, and every
model deck that needs the converter's draw starts with the front end in that order.

**The amplifier run took 104 s** on the whole converter. Its drivers are replaced by
100 ohm to VCM (the plates do not move), with KLU, reltol 1e-3 and a 2 ns largest step, so
it takes 11 s and its gain moves by 0.015 %.

**Noise over budget.** The amplifier's term is 153 uV against its 70 uV budget, so the
estimate is 182 uV (0.136 LSB) against 150 uV. It is the fine node's `.noise` from 1 MHz to
10 GHz with the loop closed, divided by the gain, which ignores the 30 ns window and so
reads high.


**The model's memory is not a fraction of the step.** The memory run converts a level after
a far level and after itself, and reads the held top plate before CC5 moves. Before the
bottom-plate mend it gave 0.0005 % of the step at typical and -0.0013 % at slow, against the
0.1 % that the held-level pairs showed on the transistors. The ramp at slow showed why: the
transistors' held plate differed from the model's by -0.57 to +0.88 LSB from conversion to
conversion, following the previous code rather than the step (it read -0.17 LSB after each
of three predecessors at code 55). A linear memory leaves a near-Nyquist sine's SNDR as it is
(59.21 dB without it, 59.23 dB at 0.1 %, model at slow), so the model could not show the
loss this way. The cause was the bottom plates of the small bits, mended in the drivers
(see Bottom-plate drivers), and the memory parameter stays to carry what remains.

**The held plate and the equivalent sample.** The first top-plate comparison printed the
model's equivalent sampled voltage and read 4.06 LSB at typical (0.981 against 0.990 of the
input), because junction charge is still on the plate before the coarse plates move. The
model now prints a separate cubic fit of the raw plate for this comparison, and the figure
reads 0.635 LSB at typical.

**The held plate moves while the preamplifier is on.** With the coarse plates moved 2 ns
after sampling, the sampled-charge fit left 0.055 mV of residual. Moved as in the converter
(13 ns after sampling, with the preamplifier on), it leaves 0.64 to 1.08 mV a side, and the
remaining top-plate difference in the ramp (up to 0.64 LSB at typical) is a smooth odd
function of the input that a cubic cannot follow. It looks like an input-dependent charge
from the preamplifier turning on against the held plate. A tabulated fit, or a mend in the
preamplifier, is still to come. The charge run now moves the coarse plates as on rising
edge 3.

**Parameter runs over their minute.** Six runs took 47 s at typical. With the memory run
(about 20 s), six amplifier residues instead of four and the retimed charge run they take
61 to 75 s of CPU a corner and sample on a loaded machine. The amplifier's gain is read
after 31.25 ns (falling edge 8 to rising edge 11), inside the 37.5 ns phase at whose end
the residue gain row reads it. Its noise, integrated from one FFT bin (1.2 kHz) instead of
1 MHz, read 159.55 uV at typical, no more than before.

**Two crashes under the Miller fault.** The first CI run with the code density and the
memory run missed the planted Miller fault, because model_fft stopped instead of reporting
it. The memory run compared the two reads of its repeated level exactly, and behind the
50 ohm source they differed by 1 uV (0.299999 against 0.3 V at fast, sample 1). It now
allows 20 uV. In an earlier trial the code-density ramp of the faulty model never reached
code 0, and the bench stopped there. A code that the ramp never reaches is now counted as
missing, which is what it is, and the fault reads 401 to 440 missing codes beside an SNDR
of 43 dB (typ, samples 1 and 2).

**A ringing amplifier stopped the run.** With the planted Miller fault, one mismatch
sample's amplifier run stopped on a too-small time step at the comparator's bias node, so
the model's bench crashed instead of reporting the fault. The nominal design stops there
too when the largest step is 1 ns instead of 2 ns. The run is now repeated once with
trapezoidal integration when Gear stops that way, and under the fault all nine samples
then finish with SNDR between 39 and 57 dB.

**The array deck's amplifier sat latched at vdd.** After the reset Miller capacitor came
in, the model's capacitance deck found no operating point at typical, sample 1, so the ramp
and the FFT gave no value there (CI run of a9b88d6). Its gmin stepping, source stepping and
transient fallback all stalled on the sampling switch's well junction. Run again from that
run's folders, the same deck at the other corners had converged, but with the amplifier
latched (outputs at vdd, d1 at ground), because in reset its sense node ctrl reaches only
Cs, Cr and gates. The deck now gives ctrl 20 MOhm from each output, as the loop bench does,
and raises gmin to 1e-10 S, which Newton's iteration needed at that sample even with the
amplifier in place. A nodeset at VCM on the amplifier's nodes failed at typical without a
sample, and KLU at typical as well. With both changes the deck converges at the three corners
and all nine samples, and the group capacitances equal the latched deck's to four digits,
because SW1 and SW2 are open and only their junctions felt the outputs. In the next CI run
ngspice's note on the gmin stepping, written to stderr, landed inside an echoed result line
and the parser refused the log, so the parameter decks now run ngspice with line-buffered
stdout (`stdbuf -oL`). In the CI run of ba0dc03 the amplifier, charge and memory decks of the
fast ramp, with no fault planted, stopped on a too-small time step for the first time and
ran through on their repeat with Gear; the model_fft runs at fast and every faulted run did
not repeat.

**CI time.** The first CI run with the model took 217 minutes of CPU, because on this
machine a simulation takes about 1.7 times its CPU time when all eight cores are busy
(the ramp took 14 minutes instead of 8.5). CI now runs the benches on half the cores,
and the next run took 170 minutes of CPU and 50 minutes of wall time. That is still over
the 150-minute budget. The residue bench (three runs of thirteen frames) and the six
ramps take about two thirds of it, the model's transistor ramps an eighth, and the
model's parameter runs (about 45 s each, 21 times with the fault) most of the rest.

**CI time after the split.** With the transistor ramp run once a corner and sample, the
residue frames split into a gain and a start-up bench, KLU in the transient decks and one
job more than cores, `.ci/run` on a clean clone of b33400f took 34 min 54 s of wall time
and 220 minutes of CPU (nine jobs on eight cores), still five minutes over 30. The
converter's benches took 27.5 minutes and its faults 7. The ramp runs longer than before
(four off-centre levels and the model's parameter runs, about 13.6 minutes each with every
core busy), and the new memory bench (eight conversions at reltol 1e-4, about 11 minutes
each loaded) and the code density add to it. A memory bench at reltol 3e-4 with KLU read
0.0048 LSB instead of 0.0026 LSB at slow and was not faster on a loaded machine, so it stays
at 1e-4. What remains to cut is in the ramp and the memory bench, whose conversions are
where the time goes.

**CI time within 30 minutes.** Neither a larger step nor a looser truncation tolerance
shortens the ramp: on the typical ramp a largest step of 0.5, 1 or 2 ns instead of 0.2 ns
saved under 2 %, and trtol 14 or Gear of order 3 gave the same codes to the last digit in
the same time. A profile of 300 ns of the ramp puts three quarters of the run in the PSP
model's evaluation, so the run's length is its Newton iterations, about 3.4 a time point,
and reltol sets those. Side by side against the decks at their old tolerance, each at one
corner on this machine with up to eight runs at once:

- Ramp at reltol 3e-3 against 1e-3: code errors 0.607, 0.664 and 0.378 LSB at typical, slow
  and fast in both; held top plates (read 1 ns before CC5 moves, inside the comparator's
  turn-on) within 0.028, 0.095 and 0.013 LSB, at slow 0.095 and 0.071 LSB on two conversions
  and within 0.04 LSB on the rest; one end code at fast, whose top plate agrees within
  0.01 LSB, turns from 47 to 48. 524 s against 728 s of CPU at typical.
- Memory bench at reltol 3e-3 with KLU against 1e-4 without it (slow): every code the same,
  the top plate 5 ns after the edge within 0.015 LSB, the figure 0.0030 against 0.0026 LSB,
  206 s of CPU against 589 s with KLU alone at 1e-4 and 314 s at 1e-3 with KLU (the deck
  without KLU took about 640 s of wall time beside them).
- Start-up bench at reltol 3e-3 against 1e-3: every count the same at the three corners, the
  counted conversions' output common mode within 0.10, 0.07 and 0.13 mV, 30 % less time.
- The CMFB phase bench at 3e-3 moved its figure by 0.22 mV at slow (2.35 to 2.12 mV) to save
  about 45 s a corner, so it stays at 1e-4; the residue gain bench stays at 3e-4.

The model's seven parameter decks are independent, so they now run three at a time (longest
first), the transistor ramp starts before them, and the model's code-density ramp runs in
three pieces side by side with their own noise seeds. The model's FFT bench took 44 s of wall
time instead of 110 s at typical with the same parameters to the last digit (its DNL and INL
move by up to 0.016 LSB with the pieces' seeds). `.ci/run` on a clean clone of ed68a4b then
took 23 min 13 s of wall time and 180 minutes of CPU with nine jobs on eight cores: 19.9
minutes of benches and 2.9 of faults. Of the benches' run time the six ramps take 45 %, the
residue gain bench 17 %, the start-up bench 9 %, the model's FFT 8 %, the memory bench 8 %,
the CMFB phase bench 6 % and the comparator's offset runs 4 %.
Later clean-clone runs of befcfb4 and c43e7ad gave the same figures in 20 min 55 s and
27 min 9 s (162 and 208 CPU-minutes for the same simulations), so the wall time moves by
about a fifth with the machine's speed; the margin under 30 minutes is that large and no
larger. The cut that would hold on a slower machine is in the circuit: the three settling
conversions that the ramp, memory and residue benches simulate come from the CMFB's
start-up at fast.
