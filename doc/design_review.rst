Design review
=============

The converter's architecture was reviewed for faults in normal operation, at the corners
and across mode changes, and against its budgets. Later landings were read again as
netlists, layout, model code and CI runs. Each finding is kept here with the case
that shows it, its severity, the fix now in the design and the run that covers it. A
finding whose cover is still to come says so, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The split opens on falling edge 8 and SW1 and SW2 close about 300 ps later, so the
       fine node is driven for about 30.5 ns. A 60 degree loop settles as two poles, so a
       30 MHz crossover leaves 0.7 % at slow, and a bench reading 37.5 ns after the phase
       starts would show only 0.16 %.
     - Serious
     - Crossover of 45 MHz or more at slow, 60 degrees by design, DC gain 66 dB typical.
       The residue bench runs the converter's own sequence and reads the fine node when
       SW2 opens.
     - ``residue_gain`` at every corner (``tb/residue.sp``), which also prints the
       settling figure.
   * - DR2
     - Capacitance from the left node or fbin to the fine node or fbout adds to Cfb
       during amplification, 0.83 % of gain per fF. Rounding of CDum and the cap corners
       were not budgeted.
     - Serious
     - VCM shield between these nets in the drawn array. Same-side coupling is taken
       from CDum and only cross-side coupling is added back (see R3).
     - ``cdac_ratio`` on the extracted array (``signoff/cdac.toml``), whose planted
       fault ``cdac_feedback_trim`` it catches, and ``residue_gain`` with the extracted
       array.
   * - DR3
     - With VCM-based switching every undecided bit returns its share of a bit's charge
       through its VCM switch. A VCM path sized only for sampling gives CC5 a 1.4 ns loop
       constant at slow and leaves it 6 to 8 mV short at the next strobe.
     - Serious
     - Every switch of ``bp_driver`` scales with its units, so each branch has the same
       time constant, and the NMOS VCM switch is sized at slow (0.4 um a unit).
     - Own rows ``bit_settle_cc5`` and ``bit_settle_cc4`` at slow
       (``tb/bit_settling.sp``), and ``ramp_corners``.
   * - DR4
     - With Cfb from fbin_p to fbout_p and fbout_p on fine_p, the fine node gets minus
       eight times the residue, a 10 LSB code error and 16 LSB at coarse boundaries.
     - Serious
     - SW2 is crossed, fbout_p drives fine_n.
     - ``residue_gain``, whose bench fits a signed gain, and ``ramp_typical``.
   * - DR5
     - At ss, -20 C and 1.14 V an input pair and its tail share about 0.6 V, so a short
       PMOS pair leaves the tail in triode.
     - Serious
     - Long PMOS pairs in weak inversion with wide 1 um tails in the amplifier and the
       preamplifier. Their gate capacitance is part of the fine-node load and of the
       feedback factor.
     - Own rows ``ota_pair_headroom`` at slow (``tb/ota_loops.sp``),
       ``comparator_pair_headroom`` at slow (``tb/comparator.sp``) and
       ``ota_tail_margin`` (``tb/residue.sp``), and ``ramp_mismatch``.
   * - DR6
     - A static preamplifier on the fine node changes its channel charge with the input
       while sampling, a 1.4 to 4 LSB step around mid-scale that no overlap corrects.
     - Serious
     - The preamplifier is off while sampling, with its common source held low, and is
       enabled by the sampling switch's own gate sense (see R1).
     - ``ramp_typical`` with levels on both sides of mid-scale and near both ends, and
       ``model_agreement``, ``model_agreement_mismatch`` and
       ``model_agreement_off_centre`` in the same ramp bench.
   * - DR7
     - The summing nodes and the SC CMFB node reach only capacitors and gates, so the
       operating point before an AC run is wherever gmin puts them.
     - Serious
     - The loop bench gives them bench-only resistive paths to the switched steady
       state (10 and 20 MOhm, because gate leakage through 1 GOhm would move them by
       10 mV), breaks the differential loop with a probe and measures the CMFB loop by
       injection, and prints the levels it used.
     - ``ota_dc_gain``, ``ota_pm_main`` and ``ota_pm_cmfb`` (``tb/ota_loops.sp``).
   * - DR8
     - One conversion per level leaves 1/2 LSB of quantisation in each end code, so a
       perfect converter can read 1.0 LSB at an inner level.
     - Serious
     - Each end level is converted four times a quarter LSB apart and the line passes
       through the mean codes. Inner levels sit at bin centres. Quantisation stays in the
       figure.
     - ``ramp_typical``, ``ramp_corners`` and ``ramp_mismatch``, and the tests of
       ``measure/ramp.py``.
   * - DR9
     - The stress rule as first written could not be met, because the switch's gate
       sits 2.18 V above its grounded bulk at fast.
     - Minor
     - abs(Vgs) and abs(Vgd) at or below 1.32 V, Vds at or below 1.6 V, gate-to-bulk
       above 1.32 V only while a channel shields the oxide, up to a 1.0 V input.
     - Own rows ``switch_vgs``, ``switch_vgd``, ``switch_vds`` and ``switch_vgb`` at fast
       (``tb/switch_stress.sp``). Not met yet, see ``signoff/pending``.
   * - DR10
     - From a supply ramp the SC CMFB starts with empty capacitors, and two discarded
       conversions may not cover its start-up.
     - Minor
     - The residue bench counts the conversions until the output common mode stays
       within 5 mV of VCM, and the ramp discards at least that many.
     - Own row ``cmfb_startup`` (``tb/residue.sp``), met at slow and still open at
       typical and fast, where the output common mode settles 6 mV above VCM.
   * - DR11
     - SW1 never opened in the timing table, so the next input would reach the summing
       node during sampling.
     - Minor
     - SW1 and SW2 open on rising edge 11.
     - ``logic_bench`` (``tb/logic/sar_ctrl_tb.sv`` checks the timing table edge by
       edge) and ``ramp_corners``.
   * - DR12
     - The summing node keeps kT/C of charge when its reset opens, about 50 uV at the
       input at 85 C, and the noise total left it out.
     - Minor
     - Added to the noise budget, now 150 uV.
     - The model's noise estimate (``measure/model_params.py``), which prints the reset
       term beside the others, and ``sndr``.
   * - DR13
     - An untrimmed offset of a few LSB clips a full-scale sine in the SNDR run.
     - Minor
     - The FFT input is -1 dBFS, coherent, 4096 points.
     - ``sndr``, ``sndr_stretch`` and ``sfdr_stretch`` (``model_fft``).
   * - R1
     - The amplifier's switch drivers could not see the split switch's gate. With the
       split control 500 ps later than amp after routing, SW1 and SW2 would close 200 ps
       before the split is off. The preamplifier's turn-on and the sampling switch's
       turn-off had no order at all.
     - Serious
     - Each bootstrapped switch senses its own gate and raises ``off`` once it is below
       about 0.3 V. The p-side split switch's ``off`` releases SW1 and SW2 through the
       amplifier's own delay, and the p-side sampling switch's ``off`` enables the
       preamplifier.
     - Own rows ``split_to_sw1`` and ``sample_to_preamp``, measured by
       ``tb/residue.sp`` with the split control 500 ps late.
   * - R2
     - Two blocks with a diode on one shared 10 uA pin would get about 5 uA each, which
       halves the amplifier's crossover at slow and triples its settling error.
     - Serious
     - The amplifier alone takes the 10 uA pin and sources exactly 10 uA to the
       comparator through ``ibias_cmp``. The loop bench uses the same bias circuit.
     - Own row ``comparator_bias`` (``tb/ota_loops.sp``).
   * - R3
     - The fine node moves by plus eight times the residue, so same-side coupling from
       left to fine is positive feedback and raises the gain. Adding it back through CDum
       makes the error worse, and eight CDum units cannot absorb the left node's
       parasitic.
     - Serious
     - Same-side coupling is subtracted from CDum, cross-side coupling added back. The
       array starts from CDum 16, CFD 20 and Cfb 20 units, which doubles the trim range
       and keeps both ratios.
     - ``residue_gain`` at every corner on the extracted array, and the array's own row
       ``cdac_ratio`` in ``signoff/cdac.toml``, which prints the extracted left-to-fine
       coupling of each side.
   * - R4
     - The controller's input bridge and d_cosim each kept ngspice's 1 ns default delay,
       so every control reached the blocks 2.05 ns after its clock edge, a third of the
       half period before the next strobe.
     - Minor
     - Explicit delays in ``tb/converter_harness.spice``: 100 ps into the controller and
       400 ps out of it, an estimate of a reset flip-flop and an output buffer of the
       kit's standard cells until the routed controller gives its clock-to-output.
     - ``ramp`` at every corner and with mismatch, and ``residue``, which prints the
       clock-to-control delay it sees.
   * - R5
     - The ramp's power summed max(0, P) over VDD, VREF and VCM, so power pushed back
       into a reference pin was dropped, although its buffer must sink it.
     - Minor
     - ``measure/ramp.py`` counts the magnitude of each pin's power.
     - ``power`` and the tests of ``measure/ramp.py`` with a negative term.
   * - R6
     - The ramp's inner levels sit at bin centres, so offsets under half an LSB never
       show, and no offset was measured on the blocks.
     - Serious
     - The comparator's offset is found by a bisection inside one run, and the
       amplifier's from the loop bench's operating point, each with ten fixed-seed
       samples.
     - Own rows ``comparator_offset``, ``comparator_offset_every_sample``, ``ota_offset``
       and ``ota_tail_margin_mismatch``.
   * - R7
     - Top-plate parasitics set the full scale at 1.370 V against 1.684 V planned, so
       the noise terms weigh 23 % more in LSB, and part of that capacitance is
       nonlinear.
     - Serious
     - Each top-plate node is accounted by block on the extracted array, and the noise
       budget is redone in LSB (``doc/design_notes.md``).
     - ``topplate_account`` at every corner and ``cdac_ratio``, which print each
       node's capacitance. The nonlinear share is in the model's switch fit from the
       sampled charge, and so in ``sfdr_stretch``.
   * - R8
     - The output common mode settled 5.2 to 6.0 mV above VCM in the converter but
       1.4 mV at the loop bench's operating point.
     - Minor
     - The ctrl-side CMFB gates left their channel charge on Cs as reset ended. They now
       open before the output-side gates, and a dummy pair on ctrl takes back the rest.
     - Own rows ``cmfb_offset`` (``tb/cmfb_phases.sp``) and ``cmfb_startup``.
   * - R9
     - The first conversion after reset left 136 mV of residue, and at ss with bcs
       passives the CMFB was still 14 mV off in the third conversion.
     - Minor
     - The residue bench counts the conversions lost after the supply ramp and after a
       reset in mid-conversion, and the ramp discards at least that many.
     - Own rows ``conversions_lost_power_up`` and ``conversions_lost_reset``, and the
       crossings in ``doc/crossings.md``.
   * - R10
     - The model was compared with the transistors only at the three corners without
       mismatch, while the SNDR rows run only on mismatch samples, so the parameters that
       exist only with mismatch were never checked. The transistor ramp also ran twice a
       corner.
     - Serious
     - One ramp bench converts the same levels on the transistors and on the model in
       the same run, at every corner and sample where the ramp runs.
     - ``model_agreement`` at every corner and the own row ``model_agreement_mismatch``
       at the three samples.
   * - R11
     - The top-plate wires between the drawn array's ports and the switches, the
       amplifier and the comparator were in no netlist, about 210 to 240 um on the split
       and SW2 paths.
     - Serious
     - The wires are estimated in ``netlist/front_end.spice`` from the drawn port
       positions, with their basis beside each load, and the array is trimmed with them.
       Drawing the switches at the ports comes next.
     - ``residue_gain`` and the ramp rows with the extracted array and these loads.
   * - R12
     - The p rows of the drawn array sit inside and the n rows outside, so fine_n carries
       2.8 fF more than fine_p and left_n 12.4 fF more to vss.
     - Minor
     - Both halves placed alike, with a row on the p-n difference of the node totals.
     - The halves are mirrored about the centre line. ``cdac_ratio`` prints each node's
       p and n totals, and the own row ``cdac_sides`` holds their largest difference.
   * - R13
     - The bottom-plate tracks run the full row at minimum spacing, so neighbouring bits
       couple by up to 95 fF, where CC0 is about 19 fF.
     - Minor
     - Each track ends at its last unit, and bits of very different size are kept apart.
     - ``cdac_ratio`` prints the largest bit-to-bit coupling, ``bit_settle_cc5``,
       ``bit_settle_cc4`` and the ramp rows on the extracted array.
   * - R14
     - The switch's gate-to-bulk stress and its on-resistance spread share one cause, the
       body effect on the sampling device, whose bulk is grounded.
     - Serious
     - The sampling device's bulk in the isolated p-well, tied to the boost plate, then
       the stress edges mended at every corner.
     - ``switch_vgs``, ``switch_vgd``, ``switch_vgb``, ``switch_vds``,
       ``switch_vds_slow``, ``switch_ron_spread``, the thick-oxide rows ``switch_hv_*``
       and the crossings.
   * - R15
     - CI took 50 minutes against 30: the locked ramp rows were queued first, the
       residue runs started late, the faults ran on one core and the transistor ramp ran
       nine times.
     - Serious
     - One ramp a corner and sample, the residue frames split into short benches, KLU in
       the transient decks and the longest runs first.
     - The wall time of ``.ci/run`` on a clean clone, in the README.
   * - R16
     - The amplifier's offset is 0.91 mV by design against 1.0 mV, and the CMFB start-up
       misses by design with Cr of 150 fF.
     - Minor
     - Larger loads and replica, landed with the CMFB start-up mend.
     - Tried and not landed: the larger loads relaxed between the rails at cold ss and a
       larger pair rang in reset (design notes). ``ota_offset`` stands in
       ``signoff/pending``, and ``cmfb_startup`` and the crossings.
   * - R17
     - The amplifier's noise was integrated from 1 MHz, four residues fitted four
       coefficients, the comparator's draw in its own decks was never compared with the
       converter's, and the 31.25 ns amplification window of the parameter run was
       written nowhere.
     - Minor
     - Each mended in the model's parameter runs, or written down beside them.
     - The tests of ``measure/model_params.py`` and its printout.
   * - R18
     - At ff, 85 C and 1.14 V the top plate drifts 0.8 mV over 30 ns after a bit moves,
       which may be the off sampling switch's leakage from the input.
     - Minor
     - Each top-plate device's current printed at that crossing, and the source mended
       if it is the input.
     - ``bit_settling`` prints each top-plate device's current. The off sampling switch
       carries picoamperes, so the drift is no leakage from the input. With the 3.4 fF
       kick capacitor and CFD 14 the crossing reads 0.247 LSB, met by 0.003 LSB.
   * - R19
     - A residue run of 13 frames is twice a ramp, so merging the ramps alone still left
       CI at about 37 minutes.
     - Serious
     - The residue frames are split into benches that run side by side, and the sum is
       redone from measured run times at CI's job count.
     - The wall time of ``.ci/run`` on a clean clone.
   * - R20
     - The boost plate's discharge shares its enable with the gate discharge, so for 0.1
       to 0.2 ns the plate divides the input to ground during the sampling edge.
     - Serious
     - The plate's discharge driven from the sense output.
     - ``switch_ron_spread``, the model's switch fit, and x at the sampling instant
       printed by ``switch_stress``.
   * - R21
     - The model's decks wired their own front end, so a wire load added to the
       converter would reach the transistors but not the model's charge steps.
     - Serious
     - One front-end file, ``netlist/front_end.spice``, included by ``sar_adc.spice``
       and by the model's decks.
     - ``model_agreement``, ``model_agreement_mismatch`` and
       ``model_agreement_off_centre``.
   * - R22
     - Magic extracts no isolated-well junction, so a drawn switch with the isolated
       p-well would fail LVS or lose about 24 fF of junction.
     - Minor
     - The switch's extracted netlist gets the kit's isolbox junctions from its layout
       script.
     - Not built yet. The switch is not drawn.
   * - R23
     - With the bulk on the boost plate the PMOS helper would skew the on-resistance the
       other way.
     - Minor
     - The helper goes with the bulk tie.
     - ``switch_ron_spread``.
   * - R24
     - At slow each conversion remembered the one before: the same held level
       converted twice gave two codes in 20 of 32 pairs, and the top plate moved by up to
       0.1 % of the previous step while the preamplifier turned on.
     - Serious
     - The state that carried the previous conversion is reset during sampling, and the
       model carries what remains as a parameter from a short run.
     - Own row ``memory_topplate`` at every corner (``tb/memory.sp``),
       ``model_agreement_off_centre`` and ``sndr``.
   * - R33
     - After one 1.0 V over-range conversion at ss, 1.14 V, 85 C the amplifier cycled
       between the rails in reset, and the residue gain read 7.78.
     - Serious
     - A Miller capacitor switched in during reset.
     - ``residue_gain_after_overrange``, ``output_cm_after_overrange``, at the crossings too.
   * - R34
     - Only the amplifying state's loops were measured; in reset they had 4 and 35 deg at fast.
     - Serious
     - The reset Miller capacitor (R33); a loop bench of the reset state.
     - Own rows ``ota_pm_main_reset``, ``ota_pm_cmfb_reset`` (``tb/ota_reset_loops.sp``).
