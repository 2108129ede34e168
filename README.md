# lucidrange

lucidrange is a 10-bit, 5 MS/s two-step sub-ranging SAR ADC on IHP SG13G2 low-voltage MOS
at 1.2 V. It digitises the received-signal-strength and laser-monitor photocurrents of an
optical transceiver. It follows the top-plate-dividing converter published in 65 nm: after a
6-bit coarse search a bootstrapped switch splits the sampling top plate, a switched residue
amplifier drives the fine part of the array to eight times the residue, and a 5-bit fine
search with one bit of overlap finishes the code on the same array and comparator.

```
 vinp/vinn -> [bootstrap_switch x2] -> left top plate --[split: bootstrap_switch x2]-- fine node -> [comparator] -> cmp
                                        |  CC5 CC4 CDum                               |  CC3..CC0 CF3..CF0 CFD
                                        +--(SW1)-> [ota + Cfb] -(SW2, crossed)--------+
 bottom plates <- [bp_driver x20] <- sar_ctrl (SystemVerilog in ngspice through d_cosim) <- cmp, clk
```

A conversion takes sixteen cycles of the 80 MHz clock: two to sample, six coarse decisions,
three to amplify and five fine decisions. The code is clip(16 C + F - 8, 0, 1023).

## Results

Every figure below except the comparator's noise comes from one CI run (`.ci/run` on a
clean clone of commit d55cfae), that is `signoff run signoff/sar_adc.toml`. The split
array is drawn and extracted (its `layout` key in `signoff/sar_adc.toml`), so every bench
simulates the extracted array, and the other blocks are schematics with junction areas and
estimated wire loads, among them the wires between the array's ports and the other blocks
in `netlist/front_end.spice`. signoff labels these figures "on the schematic" because the
blocks other than the array are not drawn. Model figures come from the real-number model
with parameters from block runs at the same corner and sample. The comparator's noise is an
estimate from `.noise` at the preamplifier's operating point, because ngspice's transient
is noiseless. Mismatch figures are fixed-seed samples at typical, or at slow where the row
says so.

| Figure | Limit | typ | slow | fast | mismatch | Bench |
|---|---|---|---|---|---|---|
| Ramp code error after endpoint fit | 1 LSB at typ, 1.5 LSB | 0.518 LSB | 0.426 LSB | 0.579 LSB | 0.917 LSB worst of 3 | ramp |
| Power from VDD, VREF and VCM | 3 mW | 0.524 mW |  |  |  | ramp |
| Residue gain when SW2 opens | 7.84 to 8.16 | 8.005 | 7.971 | 8.050 |  | residue |
| The same after a 1.0 V over-range conversion | 7.84 to 8.16 | 7.996 | 7.952 | 8.038 |  | residue_overrange |
| Output common mode after it, largest of four | 5 mV | 1.90 mV | 2.36 mV | 2.22 mV |  | residue_overrange |
| Amplifier DC gain | 60 dB | 79.5 dB | 81.6 dB | 72.7 dB |  | ota_loops |
| Phase margin, differential loop | 55 deg | 65.6 deg | 82.0 deg | 58.9 deg |  | ota_loops |
| Phase margin, CMFB loop | 55 deg | 62.5 deg | 61.8 deg | 57.7 deg |  | ota_loops |
| Phase margin in reset, differential loop | 55 deg | 86.6 deg | 96.0 deg | 72.1 deg |  | ota_reset_loops |
| Phase margin in reset, CMFB loop | 55 deg | 86.4 deg | 86.2 deg | 85.4 deg |  | ota_reset_loops |
| Amplifier offset, sigma | 1.0 mV |  |  |  | 1.07 mV of 10 (unmet) | ota_loops |
| Amplifier tail margin | 0 mV | 144.0 mV | 33.7 mV | 266.4 mV | 33.9 mV worst of 10 at slow | residue, ota_loops |
| Comparator offset, sigma | 2.5 mV |  |  |  | 1.48 mV of 10, all within 2.67 mV | comparator_offset |
| Comparator noise, input-referred (estimate) | 0.5 mV | 251 uV | 210 uV | 311 uV |  | comparator_noise |
| Top plate 5 ns after sampling, one level after different predecessors | 0.25 LSB | 0.0051 LSB | 0.0032 LSB | 0.0098 LSB |  | memory |
| Output common mode at the end of amplification | 5 mV | 1.57 mV | 2.13 mV | 2.21 mV |  | cmfb_phases |
| Conversions until the output common mode stays within 5 mV | 2 | 2 | 2 | 2 |  | residue_startup |
| Conversions lost after power-up, after a reset | 3, 2 | 2, 0 | 2, 0 | 2, 0 |  | residue_startup |
| CC5 and CC4 settled 5 ns after they move | 0.25 LSB |  | 0.184, 0.094 LSB |  |  | bit_settling |
| Split gate off to SW1 closing, split 500 ps late | 300 ps | 1126 ps | 1516 ps | 858 ps |  | residue |
| Sampling gate off to preamplifier enable | 0 ps | 513 ps | 645 ps | 397 ps |  | residue |
| Sampling switch on-resistance, largest | 300 ohm | 175 ohm | 191 ohm | 182 ohm |  | switch_ron |
| Sampling switch on-resistance spread | 10 % | 2.5 % | 2.2 % | 1.7 % |  | switch_ron |
| Switch abs(Vgs), abs(Vgd), gate to bulk, thin oxide | 1.32 V |  |  | 1.303, 1.301, 1.288 V |  | switch_stress |
| Switch thick-oxide devices, largest terminal voltage | 3.3 V |  |  | 1.66 V at any corner |  | switch_stress |
| Switch abs(Vds), thin oxide | 1.6 V |  | 1.566 V | 1.469 V |  | switch_stress |
| Model against transistors, largest code difference on the ramp | 1 LSB | 0 LSB | 0 LSB | 0 LSB | 1 LSB worst of 3 | ramp |
| The same on four off-centre levels | 1 LSB | 0 LSB | 0 LSB | 0 LSB |  | ramp |
| SNDR, model, -1 dBFS near Nyquist | 57 dB |  |  |  | 57.40 dB worst of 9 (3 a corner) | model_fft |
| SFDR, model (stretch 70 dB) |  |  |  |  | 65.09 dB worst of 9 | model_fft |
| Missing codes, model code density (DNL -1 LSB) | 0 |  |  |  | 0 in every one of 9; DNL -0.65 to 0.43 LSB, INL within 0.96 LSB | model_fft |
| Controller bench failures, unknown outputs after reset | 0 | 0, 0 |  |  |  | logic |
| Routed controller at 80 MHz: setup and hold slack, route violations | 0 ns, 0 ns, 0 | 0.245 ns, 0.176 ns, 0 |  |  |  | flow |

The noise row comes from `signoff sim signoff/sar_adc.toml comparator_noise --corner
CORNER`, which no row judges. The array's own row, from `signoff run signoff/cdac.toml`,
holds the ratio of CC5 and CC4 to Cfb with the extracted coupling within 0.6 % of 144/21:
it reads 0.14 to 0.40 % over the three corners with five samples each, and the p and n
totals of every top-plate node differ by less than the printed digit (`cdac_sides`, 0.4 fF). Each top-plate node's
capacitance by block is in `doc/design_notes.md` (`topplate_account`).

The differential full scale is 1.370 V (LSB 1.338 mV). The top plate carries extracted
wiring and switch, amplifier and comparator load, which scale the coarse steps to about
0.86 of the 1.6 VREF that the capacitor ratios alone would give. The CI run of d55cfae took
26 minutes of wall time with nine jobs on eight cores (those of 07d3c4c and ba0dc03, with the
same figures but for the reset loop rows, 29 and 25) and ended SIGNOFF OPEN, with
the amplifier's offset as its one open row (listed in `signoff/pending`); every planted
fault was caught. In the fast ramp's own parameter runs the model's amplifier, charge and
memory decks stopped on a too-small time step and ran through on their repeat with Gear
(design notes).

After power-up the first two conversions are lost at every corner, counted from every node
at 0 V, so the ramp discards two. A reset in mid-conversion loses only the conversion that
it interrupts, which gives no code. At the crossings outside the locked corners a reset
costs one conversion more at most (`doc/crossings.md`).

The sampling switch with its bulk on the boost plate and the mirrored array cost the model
about 1 dB of SNDR and 3 dB of SFDR against the CI run of ed68a4b (58.63 and 67.84 dB worst
of nine). The design notes give the runs that found the kick capacitor's part in it and set
CFD.

What is not met or not built yet is listed, with its reason, in `signoff/pending`.
`doc/datasheet.md` is generated from the same run by `make datasheet`.

## Model and controller

The real-number model (`model/adc_model.sv`) runs the analog part around the controller's
own RTL in Icarus. Its parameters come from seven short block runs that the model's command
benches make at the bench's own corner and mismatch sample (`measure/model_params.py`,
decks in `tb/model/`): each capacitor group on the extracted array, the top-plate totals
and the sampled charge from plate steps, the residue amplifier's gain, settling and
offset, the comparator's offset and noise, and the memory of the held top plate from one
level converted after a far level and after itself. The front-end decks include the same
`netlist/front_end.spice` as the converter, so the model sees the converter's own wiring.
The noise terms are estimates from kT/C and `.noise`, because ngspice's transient is
noiseless, and the characterisation prints them with their total.

The `ramp` bench simulates the transistor ramp once and converts the same levels on the
model, with the model's noise off. Besides the eight levels it converts four held levels
placed 0.1 to 0.45 LSB off their bin centres, which stay out of the endpoint fit, so a model
error under half an LSB shows. It prints both codes of every conversion, the largest code
difference on the eight levels and on the four, and the largest difference of the held top
plate before CC5 moves. `model_fft` converts a coherent 4096-point sine at -1 dBFS and
2.4988 MHz at 5 MS/s, and then a slow ramp 8 LSB past each end of the range with about 63
conversions a code, from which it prints DNL, INL and the missing codes.
`make sndr CORNER=slow` runs it at one corner.

The controller has a self-checking testbench around the model (`tb/logic/`), an Icarus
reset test, and goes through the stock OpenROAD flow on ihp-sg13g2 with `flow/run.sh`,
timed at the slow and fast libraries with a 5 % derate and both clock edges. The routed
controls leave 0.51 to 0.60 ns after their clock edge at typical, which sets the d_cosim
output delay of the converter benches.

## Sign-off

The project's sign-off is `signoff`, a tool installed on the machine and needed to build
this project. `signoff run signoff/sar_adc.toml` runs every bench at every corner and
mismatch sample and holds each figure to its row, and `signoff run signoff/cdac.toml`
checks the drawn array (DRC, LVS, extraction, its own ratio row and its planted faults).
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Set-up

Two commands do everything on a fresh machine:

```
make typical    # builds the controller and converts the eight-level ramp at typical
make test       # the tests of the measurement code
```

`make typical` also draws the array, because every bench simulates its extracted netlist.
`make sndr CORNER=slow` runs the model's FFT with its parameter runs at one corner, and
`make datasheet` writes `doc/datasheet.md` and its plots from the last `signoff run`.
`make typical` and `make corners` print each level's codes and code error, and
`make sndr` the model's SNDR, SFDR, ENOB, DNL and INL, from their run folders under
`build/sim/`. `make corners` repeats the ramp at the slow and fast corners, and
`make residue CORNER=slow` runs the gain, start-up and loop benches. `make layout` draws the array into `build/layout/` with
Magic, and `make extract` extracts it (capacitance only). `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges, outside CI, and
`doc/crossings.md` keeps the results. `.ci/run` installs what it uses, draws the array, runs
`make test` and then `signoff run` on every configuration in `signoff/`.

The kit is IHP SG13G2 under `PDK_ROOT`, simulated with ngspice 45 and its OSDI models.
The controller runs in Icarus Verilog through ngspice's d_cosim, and its flow needs the
OpenROAD flow scripts under `FLOW_HOME`. The datasheet's plots need matplotlib, which
`.ci/run` installs with the other Python packages of `requirements.txt`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input around VCM, 50 ohm source |
| clk | in | 80 MHz clock |
| samp, split, amp, cmp_en | in | phase controls from the controller |
| up9..up0, dn9..dn0 | in | bottom-plate controls, bit 9 is CC5 and bit 0 is CF0 |
| cmp | out | comparator decision, high when the p side is above |
| vref, vcm | in | 1.0 V and 0.5 V from the bench through 10 ohm with 100 pF |
| ibias | in | 10 uA sunk by the converter |
| vdd, vss | supply | 1.14 to 1.26 V |

## Changes from the architecture

The array was changed before it was simulated. Same-side coupling from the left node to the
fine node raises the residue gain, so it is taken from CDum. CDum, CFD and Cfb start from
16, 20 and 20 units. The dummies then lose the units that parasitics already provide, and
Cfb gained one unit to centre the residue gain. The trim was set again on the extracted
array in the whole converter, with the estimated wires between the array's ports and the
switches, the amplifier and the comparator (`netlist/front_end.spice`, each fine node about
23 fF on a 260 um run around its half of the array): CDum has 11 units, CFD 14 and Cfb 21.

The array is drawn as 16 rows of 50 units (35,120 um2). The p half lies above the centre
line and the n half is its mirror image, so every node sees what its partner sees. Within a
half the feedback row sits in the middle with a fine row and two left rows on either side,
so CC5, CC4, Cfb and the fine groups of a half share one centroid. Each row carries one
top-plate net on a TopMetal1 strap, the rows of different nodes are parted by VCM shields,
each bottom-plate track ends at its last unit, and a ring of dummy units surrounds the
array. Trim, spare and ring units have both plates on VCM.

The sampling and split switches are bootstrapped NMOS whose sampling device sits in the
kit's isolated p-well with its bulk on the boost capacitor's bottom plate, so its threshold
does not follow the input. The boost capacitor's bottom plate is grounded only once the
switch's own gate sense says the gate has fallen, and the three PMOS that see the boosted
node are thick oxide, held to the kit's 3.3 V rating by their own rows.

![Split array](doc/cdac_layout.png)

Between amplifications the residue amplifier follows itself through its reset switches, a
feedback factor of one with little load. `ota_reset_loops` measures both loops in that state,
broken between the output stage and fbout. With Cc alone it reads 3.9 deg at fast and 16.7 deg
at typical in the differential loop (signoff sim of the amplifier of a57c0a1 with the ports
added, outside CI). A second Miller capacitor (600 fF a side) is switched in while the reset
switches are closed, which brings the reset margins to the table's, and also stops the
common-mode cycle between the rails that one over-range conversion started at ss, 1.14 V and
85 C (design notes).

The amplifier takes the 10 uA bias pin and sources exactly 10 uA into the comparator's
ibias port. Each bootstrapped switch senses its own gate, so SW1 and SW2 close only after the
split switch is off, and the preamplifier turns on only after the sampling switch is off,
whatever skew the control wires have. Every bottom-plate driver's VCM switch is at least
as wide as a 24-unit bit's. The drawn array puts up to ten times a small bit's own
capacitance of wiring on its bottom plate, and with per-unit switches CC0 was still settling
when the next conversion's preamplifier turned on, so at slow each conversion remembered the
previous code (`memory` bench, `doc/design_notes.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, `front_end.spice` (the blocks on the top plate and the wires between them) and `sar_adc.spice` above them |
| rtl/ | the controller and its d_cosim wrapper |
| model/ | the real-number model of the analog part and its Icarus testbench |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| tb/ | ngspice benches, the model's parameter decks and the controller's testbenches |
| layout/ | the Magic Tcl script that draws the split array |
| crossings/ | the configuration of the crossings, kept out of CI |
| measure/ | Python measurement code: ramp, residue, FFT, model parameters, the model and logic command benches |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, and planted faults |
| doc/ | datasheet and its generator, design review, design notes, crossings, and the layout picture with its script |
