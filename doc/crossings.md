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
signoff sim crossings/sar_adc.toml switch_ron switch_stress bit_settling comparator ota_loops residue \
    --corner CORNER --samples 0 -j 2 --out build/crossings/CORNER
```

and then the over-range run at typical (below). Each corner's printout, with every row
judged at that corner, lands in `build/crossings/CORNER.txt`. A row that CI holds at one
corner only (the switch stress rows at fast, for example) is judged here at every crossing
as well, because `--corner` replaces each row's own corners.

Every figure below is from a schematic run of the switch, amplifier, comparator and
drivers, with junction areas and estimated wire loads. The four new crossings and the
over-range run simulate the extracted array (`build/layout/cdac.gds`, through its `layout`
key in `signoff/sar_adc.toml`). The slow column comes from an earlier run on the schematic
array, before the array and amplifier changes below, and was not repeated. The runs were
made on the working tree of commit 7022fc0 with the uncommitted changes of the same day: the
controller delays in `tb/converter_harness.spice`, the CMFB switch-charge repair in
`netlist/ota.spice` (its state before the last change to its reset timing), the array as
drawn, and the rewritten residue bench. The array's own bench, `tb/cdac_ratio.sp`, sits in
`signoff/cdac.toml` and was not run at the crossings.

## Results by bench

Columns are the corners in the order of the table above. A figure in bold misses its row.

**Sampling switch** (`switch_ron`, `switch_stress`). The on-resistance spread and the
stress rows are already listed as open at the locked corners, and the crossings show the
same causes. The new fact is the drain-to-source stress of the gate-discharge cascode at
the cold and low-supply corners (see below).

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| On-resistance, largest | 300 ohm | 237 | 227 | 265 | 244 | 196 |
| On-resistance spread | 10 % | **17.2** | **21.9** | **13.2** | **17.8** | **18.9** |
| abs(Vgs) | 1.32 V | 1.26 | 1.26 | 1.26 | 1.27 | **1.38** |
| abs(Vgd) | 1.32 V | **1.33** | 1.29 | **1.33** | 1.31 | **1.41** |
| abs(Vds) | 1.6 V | **1.68** | 1.56 | **1.63** | **1.66** | **1.62** |
| Gate to bulk, no channel | 1.32 V | **1.38** | **1.39** | **1.35** | 1.31 | 1.30 |

**Bottom-plate drivers** (`bit_settling`), error 5 ns after the bit moves, against the value
at 15 ns.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| CC5 | 0.25 LSB | 0.160 | **0.306** | 0.131 | 0.060 | 0.236 |
| CC4 | 0.25 LSB | 0.080 | 0.160 | 0.082 | 0.096 | 0.097 |

**Comparator** (`comparator`). It decides every input of the frame at every crossing.

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| Wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| Slowest 0.5 mV decision | 5 ns | 1.50 ns | 0.89 ns | 1.50 ns | 1.32 ns | 0.80 ns |
| Kickback | | 0.53 mV | 0.89 mV | 0.68 mV | 0.64 mV | 0.75 mV |
| Pair abs(Vgs) plus tail Vdsat | 600 mV | 586 | 475 | 561 | 584 | 500 |
| Power | 0.2 mW | 82 uW | 95 uW | 86 uW | 82 uW | 111 uW |

**Residue amplifier loops** (`ota_loops`, operating point and .ac with bench-only DC paths).

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| DC gain | 60 dB | 81.6 | 71.8 | 76.0 | 79.9 | 77.1 |
| Crossover, differential loop | | 51.4 MHz | 43.2 MHz | 38.1 MHz | 56.1 MHz | 39.8 MHz |
| Phase margin, differential loop | 55 deg | 82.5 | 60.6 | 70.6 | 77.7 | 63.1 |
| Phase margin, CMFB loop | 55 deg | 62.6 | 57.1 | 60.7 | 57.7 | 64.7 |
| Pair abs(Vgs) plus tail Vdsat | 0.6 V | 0.586 | 0.469 | 0.565 | 0.586 | 0.470 |
| Tail saturation margin | | 51.7 mV | 207 mV | 73.5 mV | 51.7 mV | 289 mV |
| Comparator bias current | 9 to 11 uA | 9.96 | 10.02 | 9.85 | 9.96 | 10.06 |

**Residue amplifier in the converter's sequence** (`residue`).

| Figure | Row | slow | fast_hot_low | slow_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| Residue gain | 7.84 to 8.16 | 7.933 | 8.155 | 7.947 | **4.612** | 7.950 |
| Settling, last 5 ns | | 0.09 % | 0.43 % | 0.49 % | 42 % | 0.24 % |
| Conversions until the output common mode stays within 5 mV | 2 | 2 | **3** | **3** | **8** | 1 |
| Conversions lost after a reset | 2 | 0 | 0 | 0 | **4** | 0 |
| Tail saturation margin | 0 mV | 26.0 | 152 | 53.3 | **-107** | 268 |
| Split gate off to SW1 closing | 300 ps | 1498 | 856 | 1464 | 1343 | 841 |
| Sampling gate off to preamplifier on | 0 ps | 629 | 365 | 636 | 610 | 285 |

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

**Residue amplifier at ss MOS with fast passives, -20 C.** The converter fails here. In
every other conversion both amplifier outputs collapse to ground (output common mode 473 mV
below VCM at the end of amplification), so the fine node is not driven, the residue gain
reads 4.61, the tail leaves saturation (-107 mV) and the common mode never settles. The
loop bench at the same corner is healthy (0.503 V output common mode, 57.7 deg CMFB
margin), so the fault is in the switched sequence from reset, not in the DC loop. The
likely cause is the collapse that the first-stage clamps (mclp, mcln) were added for: their
n-well sits at vdd, and at cold ss the body effect keeps them off, so the outputs recover
only through the 2.5 uA steering share. This has to be shown with the residue bench at this
corner before it is mended. Proposed mends, for the amplifier's owner: the clamps with a
lower threshold (well on their source) or a larger steering share, then a row of its own,
residue_gain_slow_fast_passives, on a corner of ss MOS with bcs passives at -20 C and 1.14 V.
Until it is met the pending line is:

    sar_adc:spec:residue_gain_slow_fast_passives  4.61 at ss, -20 C, 1.14 V with bcs passives: the outputs collapse to ground in every other conversion

**Gate-discharge cascode Vds.** abs(Vds) reaches 1.68 V at slow, 1.66 V at ss with fast
passives, 1.63 V at ss hot and 1.62 V at ff with slow passives, against 1.6 V. A run that
printed each device's terminals showed the device at slow: the cascode xmgc, whose source
(gm) sits a cold ss threshold below vdd while the boosted gate node is near 2.1 V. The row
switch_vds is held at fast only, so CI does not see this. Proposed mend: a minimum PMOS from
vdd to gm, gate on enb, which holds gm at vdd while the switch tracks and leaves the cascode
about the input voltage (1.0 V at most). Proposed row: switch_vds at every corner, with a
pending line until the mend lands:

    sar_adc:spec:switch_vds  1.68 V at slow against 1.6 V: the discharge cascode's source sits a cold threshold below vdd under the boosted gate

The other switch stress misses (abs(Vgd) 1.33 V at slow and ss hot, 1.41 V at ff with slow
passives; gate to bulk 1.38 V at slow and 1.39 V at fast_hot_low; abs(Vgs) 1.38 V at ff
with slow passives) and the on-resistance spread (13 to 22 %) have the causes already listed
in `signoff/pending` for the locked corners.

**CC5 settling at ff, 85 C, 1.14 V.** The error reads 0.306 LSB against 0.25. The top plate
does not approach its value from below as an RC would, it falls the whole time (335.51 mV at
5 ns, 335.10 mV at 15 ns, 334.71 mV at 35 ns after the step), which is the input-charge drift
of the comparator that the bench already prints apart after 15 ns and that is strongest hot.
A copy of the driver with a 25 % wider VCM switch read 0.357 LSB, so the driver is not the
limit. Proposed: the bench reads the settling against a straight line fitted to the drift
from 15 to 35 ns, and a row bit_settle_cc5_hot at fast with at = {vdd = 1.14}. Pending line
until then:

    sar_adc:spec:bit_settle_cc5_hot  0.306 LSB at ff, 85 C, 1.14 V: the comparator's input drift (0.4 mV in 10 ns) is read as settling

**CMFB start-up.** The output common mode needs three conversions to stay within 5 mV of
VCM at fast_hot_low and slow_hot_low, against the two that the ramp discards
(conversions_lost_power_up reads 3 as well). The amplifier's start-up after the supply ramp
is slower hot. Proposed: the ramp discards three conversions, or the start-up is mended, and a row
cmfb_startup_hot at fast with at = {vdd = 1.14}, pending until then:

    sar_adc:spec:cmfb_startup_hot  3 conversions at 85 C and 1.14 V (ff and ss) against 2

**Margins below the design targets, rows met.** The differential loop crosses over at 38.1
to 43.2 MHz at the hot crossings and at ff with slow passives, below the 45 MHz that the
settling budget assumes at slow, yet the residue bench still settles to 0.5 % or better
there. The CMFB margin is 57.1 to 57.7 deg at fast_hot_low and slow_mos_fast_passives
(60 deg by design, 55 deg row). The residue gain reaches 8.155 at fast_hot_low, inside its
8.16 limit by 0.005.
