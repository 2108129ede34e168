# Crossings

The locked corners tie process, supply, temperature and passives together: slow is ss at
1.14 V and -20 C with the slow passives, fast is ff at 1.26 V and 85 C with the fast ones.
The specification's ranges allow other combinations, and some blocks are worst at one of
them. A supply floor with hot devices, for instance, takes overdrive from the VCM switches
while the mobility is low. So we run each block's shortest bench once at the crossings
below, outside CI, and keep every result here, misses included.

| Corner | MOS | VDD | Temperature | Resistors, MIM, HBT |
|---|---|---|---|---|
| slow (locked) | ss | 1.14 V | -20 C | wcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs |
| slow_hot_low | ss | 1.14 V | 85 C | wcs |
| slow_mos_fast_passives | ss | 1.14 V | -20 C | bcs |
| fast_mos_slow_passives | ff | 1.26 V | 85 C | wcs |

The corners live in `crossings/sar_adc.toml`, which includes `signoff/sar_adc.toml`, so the
benches, cells and rows are the same as in CI. It is kept out of `signoff/` because CI runs
every configuration there. `make crossings` runs, for each corner,

```
signoff sim crossings/sar_adc.toml switch_ron switch_stress bit_settling comparator ota_loops \
    ota_reset_loops residue residue_overrange residue_startup --corner CORNER --samples 0 -j 2 \
    --out build/crossings/CORNER
```

and then the over-range run at typical (below). Each corner's printout, with every row
judged at that corner, lands in `build/crossings/CORNER.txt`. A row that CI holds at one
corner only (the switch stress rows at fast, for example) is judged here at every crossing
as well, because `--corner` replaces each row's own corners.

Every figure below is from a schematic run of the switch, amplifier, comparator and
drivers, with junction areas and estimated wire loads, and the extracted array
(`build/layout/cdac.gds`, through its `layout` key in `signoff/sar_adc.toml`). The switch,
loop and residue tables were run again on later netlists, as each says. The driver and
comparator tables of the four new crossings were run with the amplifier as it stood before
its ordered CMFB reset gates, before the residue bench was split into `residue` (gain) and
`residue_startup` (start-up and reset), before the front end's estimated wires and the
array's new trim, and before the bottom-plate drivers' wider VCM switches, and were not
repeated since. Their slow column comes from an earlier run on the schematic array with
estimated wire loads, before the array and amplifier changes, and was not repeated either.
The array's own bench, `tb/cdac_ratio.sp`, sits in `signoff/cdac.toml` and was not run at
the crossings.

## Results by bench

Columns are the corners in the order of the table above. A figure in bold misses its row.

**Sampling switch** (`switch_ron`, `switch_stress`). This table was run again on the
switch of commit ebd7dd1, with its sampling device in the isolated p-well, the thick-oxide
gate drive, the 3.4 fF turn-off kick and the discharge resistor (see the design notes), as schematic
runs of `signoff sim crossings/sar_adc.toml switch_ron switch_stress --corner CORNER --samples 0`.
The switch benches load the switch with MIM capacitors and hold no array, so the notes on
the array above do not apply to them. Every switch row is met at every crossing. Before
these changes the same crossings read an on-resistance spread of 13 to 22 %, abs(Vds) up to
1.68 V, abs(Vgd) up to 1.41 V and gate to bulk up to 1.39 V.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| On-resistance, largest | 300 ohm | 192 | 206 | 225 | 195 | 181 |
| On-resistance spread | 10 % | 2.2 | 2.3 | 1.8 | 3.8 | 1.4 |
| abs(Vgs), thin oxide | 1.32 V | 1.205 | 1.180 | 1.191 | 1.205 | 1.299 |
| abs(Vgd), thin oxide | 1.32 V | 1.205 | 1.175 | 1.190 | 1.205 | 1.297 |
| abs(Vds), thin oxide | 1.6 V | 1.566 | 1.408 | 1.495 | 1.563 | 1.454 |
| Gate to bulk, no channel, thin oxide | 1.32 V | 1.145 | 1.171 | 1.191 | 1.150 | 1.289 |
| Largest terminal voltage, thick oxide | 3.3 V | 1.66 | 1.50 | 1.63 | 1.62 | 1.59 |
| Boost plate less input at sampling, 1.0 V input | | -44.1 mV | -54.8 mV | -45.5 mV | -52.4 mV | -53.2 mV |
| Boost plate less input at sampling, 0.08 V input | | -44.5 mV | -70.9 mV | -49.5 mV | -53.0 mV | -86.7 mV |

The sampling instant in the last two lines is where the falling gate crosses the boost
plate plus 0.4 V.

**Bottom-plate drivers** (`bit_settling`), error 5 ns after the bit moves, against the value
at 15 ns.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| CC5 | 0.25 LSB | 0.160 | **0.306** | 0.131 | 0.060 | 0.236 |
| CC4 | 0.25 LSB | 0.080 | 0.160 | 0.082 | 0.096 | 0.097 |

On the mirrored array with the switch's earlier 6 fF kick capacitor (CDum 8, CFD 12) the
bench read 0.211 and 0.095 LSB at slow and **0.288** and 0.149 LSB at fast_hot_low. With the
3.4 fF capacitor and the trim CDum 11, CFD 14, Cfb 21 (commit ebd7dd1, `signoff sim
crossings/sar_adc.toml bit_settling --corner fast_hot_low --samples 0`) it reads 0.247 and
0.117 LSB at fast_hot_low, met by 0.003 LSB, and CI reads 0.184 and 0.095 LSB at slow. The
other crossings were not rerun.

**Comparator** (`comparator`). It decides every input of the frame at every crossing.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| Wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| Slowest 0.5 mV decision | 5 ns | 1.50 ns | 0.89 ns | 1.50 ns | 1.32 ns | 0.80 ns |
| Kickback | | 0.53 mV | 0.89 mV | 0.68 mV | 0.64 mV | 0.75 mV |
| Pair abs(Vgs) plus tail Vdsat | 600 mV | 586 | 475 | 561 | 584 | 500 |
| Power | 0.2 mW | 82 uW | 95 uW | 86 uW | 82 uW | 111 uW |

**Residue amplifier loops** (`ota_loops` amplifying, `ota_reset_loops` in reset, operating
point and .ac with bench-only DC paths). The amplifying rows were run on the amplifier with
its reset Miller capacitor (commit a9b88d6), with the residue benches below, and their slow
column is the CI run of that commit. The reset rows were run on commit d55cfae, whose
amplifier differs from it only in the ports where the reset bench breaks the loops, and their
slow column is its CI run.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| DC gain | 60 dB | 81.6 | 71.8 | 76.0 | 79.9 | 77.1 |
| Crossover, differential loop | | 49.9 MHz | 43.1 MHz | 37.9 MHz | 56.0 MHz | 39.7 MHz |
| Phase margin, differential loop | 55 deg | 82.0 | 60.5 | 70.5 | 77.7 | 62.8 |
| Phase margin, CMFB loop | 55 deg | 61.8 | 56.8 | 60.4 | 57.4 | 64.3 |
| Crossover in reset, differential loop | | 183 MHz | 75.9 MHz | 68.5 MHz | 146 MHz | 67.3 MHz |
| Phase margin in reset, differential loop | 55 deg | 96.0 | 74.2 | 93.7 | 99.5 | 83.7 |
| Phase margin in reset, CMFB loop | 55 deg | 86.2 | 84.6 | 85.7 | 83.1 | 87.4 |
| Gain margin in reset, differential loop | | 8.3 dB | 13.8 dB | 10.6 dB | 8.5 dB | 13.2 dB |
| Pair abs(Vgs) plus tail Vdsat | 0.6 V | 0.586 | 0.469 | 0.565 | 0.586 | 0.470 |
| Tail saturation margin | | 52.8 mV | 174 mV | 74.5 mV | 52.8 mV | 290 mV |
| Comparator bias current | 9 to 11 uA | 9.96 | 10.02 | 9.85 | 9.96 | 10.06 |

**Residue amplifier in the converter's sequence** (`residue`, `residue_overrange`,
`residue_startup`). This table was run on the amplifier with its reset Miller capacitor and
the re-trimmed extracted array (commit a9b88d6), with

```
signoff sim crossings/sar_adc.toml ota_loops residue residue_overrange residue_startup \
    --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER
```

and the slow column is the CI run of the same commit.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| Residue gain | 7.84 to 8.16 | 7.971 | 8.043 | 7.953 | 8.074 | 7.945 |
| Settling, last 5 ns | | 0.03 % | 0.46 % | 0.43 % | 0.02 % | 0.26 % |
| Residue gain after a 1.0 V over-range conversion | 7.84 to 8.16 | 7.952 | 8.031 | 7.934 | 8.063 | 7.923 |
| Output common mode after it, largest of four | 5 mV | 2.36 | 2.18 | 1.01 | 2.32 | 0.32 |
| Conversions until the output common mode stays within 5 mV | 2 | 2 | 2 | 2 | 2 | 2 |
| Conversions lost after power-up | 3 | 2 | 2 | 2 | 2 | 2 |
| Conversions lost after a reset | 2 | 0 | 0 | 0 | 1 | 0 |
| Tail saturation margin | 0 mV | 33.7 | 147 | 55.2 | 32.9 | 266 |
| Split gate off to SW1 closing | 300 ps | 1516 | 1015 | 1563 | 1337 | 963 |
| Sampling gate off to preamplifier on | 0 ps | 645 | 520 | 726 | 596 | 402 |

The converter's decks start with every node at 0 V (uic), because ngspice's operating point
with the switches' isolated wells fails at -20 C. From there the output common mode after
each of the first three conversions reads +245.9, +25.0 and +0.4 mV at fast_hot_low, +171.5,
+26.4 and +3.8 mV at slow_hot_low, +80.4, +9.7 and +3.2 mV at ss with bcs passives and
+168.2, +26.1 and +2.5 mV at ff with wcs passives. The over-range conversion itself ends 78 to
124 mV above VCM, and the next conversion is back within 2.4 mV at every crossing.

Before the reset Miller capacitor, the same benches on the amplifier of commit a57c0a1 read
a gain of 7.780 after the over-range conversion at slow_hot_low, with the outputs cycling
between the rails in reset and the common mode 187 to 196 mV above VCM in every later
conversion, and 7.918 with 33.9 mV at slow. At ss with bcs passives the first conversion
after power-up and after a reset had its outputs at ground (-474 and -472 mV), so start-up
took 3 conversions and the reset cost 3. The residue gain at fast_hot_low read 8.147.

## Over-range conversions

`tb/overrange.sp` runs the whole converter at typical with the controller in d_cosim, through
the same harness as the ramp. Two conversions settle the converter and two more give
reference codes at 900.5 and 120.5 LSB. Then an input 10 % of the full scale below the range
(-102.4 LSB, each input at 0.089 V and 0.911 V) is converted, then the 900.5 LSB level, an
input 10 % above the range (1126.4 LSB) and the 120.5 LSB level. The codes must clip to 0
and 1023, and each conversion after an over-range input must repeat its reference code.

```
signoff sim crossings/sar_adc.toml overrange --corner typ --samples 0
```

| Conversion | Input (LSB from the bottom) | Code | Expected |
|---|---|---|---|
| 0 | 300.5 | 263 | discarded |
| 1 | 700.5 | 700 | discarded |
| 2 | 900.5 | 900 | reference |
| 3 | 120.5 | 120 | reference |
| 4 | -102.4 | 0 | 0 |
| 5 | 900.5 | 900 | 900 |
| 6 | 1126.4 | 1023 | 1023 |
| 7 | 120.5 | 120 | 120 |

Both over-range inputs clip (code_below = 0, code_above = 1023), and the conversion after
each repeats its reference code exactly (recovery_error_lsb = 0). The highest input at the
sampling switches is 0.913 V. The first conversion after reset reads 263 for 300.5, which
is the known loss after power-up. An earlier run on the schematic array gave the same
clipping and recovery, with reference codes of 901 and 119.

## Misses and proposed mends

**Gate-discharge cascode Vds.** The first crossings read abs(Vds) of 1.68 V at slow,
1.66 V at ss with fast passives, 1.63 V at ss hot and 1.62 V at ff with slow passives. It
was the cascode xmgc, whose source (gm) sits a cold ss threshold below vdd while the
boosted gate is near 2.1 V. A PMOS that holds gm at vdd while the switch tracks cured the
tracking phase but not the turn-off edge, where the discharge pulls gm down a threshold and
an overdrive below vdd before the gate can follow. The discharge now runs through a
1.5 kOhm resistor ahead of the cascode, and abs(Vds) reads 1.41 to 1.56 V at the crossings
(table above). The attempts are in the design notes.

**CC5 settling at ff, 85 C, 1.14 V.** The error reads 0.306 LSB against 0.25. The top plate
does not approach its value from below as an RC would, it falls the whole time (335.51 mV at
5 ns, 335.10 mV at 15 ns, 334.71 mV at 35 ns after the step), which is the input-charge drift
of the comparator that the bench already prints apart after 15 ns and that is strongest hot.
A copy of the driver with a 25 % wider VCM switch read 0.357 LSB, so the driver is not the
limit. Proposed, not built: the bench reads the settling against a straight line fitted to the
drift from 15 to 35 ns. The bench now prints the static current of each device on the top
plates from 15 to 35 ns after CC5 moves. The off sampling switch carries 1.7 pA (p) and
0.4 pA (n), and the currents of the open SW1 and SW2 (19 to 25 nA) nearly cancel on each
side, so the static sum is under 1.5 nA against the 13 to 42 nA that the drift needs. The
drift is therefore no leakage from the input, and the comparator's tail moves 0.36 mV over
the same time. At commit ebd7dd1 the crossing reads 0.247 LSB (CC5 step 327.4 mV, drift
0.235 mV from 15 to 35 ns), so it is met, by 0.003 LSB, and is no longer in
`signoff/pending`; its carrier is still not found.

**Margins below the design targets, rows met.** The differential loop crosses over at 37.9
to 43.1 MHz at the hot crossings and at ff with slow passives, below the 45 MHz that the
settling budget assumes at slow, yet the residue bench still settles to 0.5 % or better
there. The CMFB margin is 56.8 to 57.4 deg at fast_hot_low and slow_mos_fast_passives
(60 deg by design, 55 deg row). In reset the differential loop's gain margin is 8.3 and
8.5 dB at the two cold ss corners, where the reset capacitor's transmission gate is weakest
and its zero falls below the crossover (design notes); no row holds the gain margin.
