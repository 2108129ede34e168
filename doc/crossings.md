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

Every figure below is from a schematic run: all blocks on transistors with junction areas
and estimated wire loads, no extracted layout. They were made on the working tree of
commit 7022fc0 with the uncommitted changes of the same day: the controller delays in
`tb/converter_harness.spice`, the CMFB switch-charge repair in `netlist/ota.spice`, the
array in `netlist/cdac.spice` as trimmed for the drawn layout, and the rewritten residue
bench. The slow corner was run about two hours before the others, before the array and
amplifier changes, and was not repeated. The array's own bench, `tb/cdac_ratio.sp`, sits in
`signoff/cdac.toml` with the extracted layout and was not run at the crossings.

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

OVERRANGE

## Misses and proposed mends

MISSES
