.. ----------------------------------------------------------------------------
.. design_review.rst  design review findings and their tests
.. ----------------------------------------------------------------------------

==========================
escmerge design review
==========================

1. Findings
===========

The plan was reviewed before any circuit existed, and again after its first
revision. Each finding below gives the failing case, its severity, the fix
taken and the test or run that covers it. Where a part is not built yet the
finding is marked open, and the part stands on the pending list of
``signoff/pending``.

The table below holds the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The letter's merging order compares on part of the array, so with
       Cp = 15 fF the second threshold falls near 0.26 V instead of 0.5 V.
     - blocking
     - 4 Cu sub-DAC, split after sampling and merged before comparison 3.
     - ``ramp`` prints each comparison's threshold error at full scale for the
       order built here and for the letter's, and converts a fine ramp in the
       letter's order, both on the extracted Cp (``threshold_error``,
       ``letter_threshold_error``, ``letter_codes``, reported).
   * - R2
     - No circuit held the merged sub-DAC, so no row would notice its loss.
     - blocking
     - Sub-DAC (C2, D1, D0) with a transmission-gate merging switch per side.
     - ``convert`` and ``dc10`` run the extracted array with its merging
       switch, which the array's LVS matches; the logic testbench checks the
       split and merge periods.
   * - R3
     - Full scale is alpha VREF, so a 1.0 V tone clips and the gain error at
       0.6 V nears the first convert limit.
     - serious
     - convert judged against the ideal 2 Vpp line at inputs of 0.25 V or
       less; SNDR tone 0.5 dB below the measured end transitions.
     - ``convert``; ``dc10`` prints the gain error; ``trim`` prints the tone in
       dBFS and the count of end codes; the trim pytest with a 1.0 V tone.
   * - R4
     - A misread bit index leaves 248 to 256 codes missing, which the DC rows
       pass.
     - serious
     - Every step names its decision and DOUT bit.
     - Logic testbench ramp: each of the 1024 codes (256 in 8-bit mode)
       exactly once, against the threshold equations.
   * - R5
     - A sign exchange can read -0.3 V as 511 and -0.6 V as 0.
     - serious
     - One rule for both signs: each move raises the lower node.
     - Logic testbench ramp over both signs; ``convert`` at -0.25 V and
       ``dc10`` at -0.9 and -0.64 V.
   * - R6
     - Separate P and N trim words cannot be told apart by a histogram.
     - serious
     - One trim word per capacitor drives the banks of both sides.
     - The top level wires TRIM128 and TRIM64 to both arrays. The trim pytest
       with weight errors of both signs on both sides returns its exact words.
   * - R7
     - Repeating the long runs per trim sample breaks the CI time budget.
     - serious
     - Short block runs per trim sample; faults on short benches.
     - CI logs the elapsed time of each testbench run and the CPU time of its
       ngspice runs. At reltol 1e-4 convert, dc10, dc8, dc10_2msps and power
       run over their budgets, and the ngspice runs of a trim sample take 23
       to 40 s of CPU against 20 s with the model, though the whole CI took
       23.7 minutes on 8 cores (run on commit 0cfee2f).
   * - R8
     - A PMOS pair with a saturated tail does not fit under 1.08 V at 0.5 V
       common mode at slow_cold.
     - blocking
     - Comparator judged by measured offset shift and noise at slow_cold.
     - ``offset_cm_shift`` (``offset`` at slow_cold with mismatch samples);
       ``comparator_noise`` at every corner.
   * - R9
     - A minimum-length gate cannot pass VCM at slow_cold.
     - serious
     - VCM switches 0.2 um long, with a width for each capacitor from 8 um
       for C128 down to a floor of 2 um (first 10 um at 0.5 um for every
       plate, then 8 um down to 0.3 um after R29, then the floor after R36).
     - ``convert`` prints the settled error of C128's bottom plate at every
       corner; ``settle_residue``, and ``settle_residue_mismatch`` and
       ``settle_fraction`` with ten mismatch samples at slow_cold.
   * - R10
     - Large VCM decoupling recovers too slowly; three 3 ns poles overrun
       the half period.
     - serious
     - VCM carries no on-chip decoupling. The 3 pF first placed there was
       removed after R36, because its pole behind the 1 kohm source still
       left about 4e-4 of each move at the latch edge at slow_cold.
     - ``vcm_deviation`` (``convert``, every latch edge, every corner);
       ``settle_residue`` and ``settle_fraction``.
   * - R11
     - Gate to bulk of a bootstrap exceeds the supply, and an uncascoded
       pull-down sees 2.32 V.
     - serious
     - Rule on |Vgs|, |Vgd|, |Vds| with junctions reverse-biased; cascoded
       pull-downs.
     - ``stress_margin`` (``sfdr`` prints the margin).
   * - R12
     - Cp is not linear and mostly lies outside the array.
     - serious
     - The model takes the top node's charge against both top-node voltages
       from a transistor walk of switch, preamp and latch at its corner.
     - ``model_agreement`` (``dc10``, every corner).
   * - R13
     - A 6 um switch leaks up to 1.7 LSB over a hold at fast_hot.
     - serious
     - Switch of 0.65 um; hold leakage term in the model.
     - ``hold_droop`` (``hold`` bench); the model's leakage term from a DC
       sweep of the open switch, and ``model_agreement`` at fast_hot.
   * - R14
     - The period map left the return of the plates to VCM undefined.
     - minor
     - Plates return to VCM in period 16, before the switches close.
     - Logic testbench period map.
   * - R15
     - A saturated tail and 15 fF of Cp cannot both be met at slow_cold.
     - serious
     - Comparator sized at slow_cold first, its capacitance carried into the
       gain budget.
     - ``convert`` and ``dc10`` at slow_cold; README results give Cp and its
       gain cost. Open: the model's Cp sweep.
   * - R16
     - Reset in track leaves the boost capacitor empty and the first result
       invalid with DRDY high.
     - serious
     - Reset holds the switches open with the plates at VCM; DRDY only after a
       full track. The unused code 11 first decoded to VCM; the plate driver
       now gives it to VREF alone, which saves eight devices a driver and still
       turns no two switches on together.
     - ``startup_convert`` and ``startup_drdy`` (``startup``); the Icarus reset
       test.
   * - R17
     - Top-plate sampling passes the input common mode to the comparator.
     - serious
     - Common-mode range VCM +- 50 mV; offset measured to 0.55 V.
     - ``convert_cm`` and ``offset_cm_shift``. Open: the model's offset at two
       common modes.
   * - R18
     - The corner crossings were not planned.
     - serious
     - Crossings run outside CI by ``make crossings``, results recorded. Two
       testbenches found no operating point at ff, 1.32 V, -40 C and were
       mended with initial conditions on the held top plate and on the
       sub-DAC nodes; the case is kept as rows at fast_hot at -40 C.
     - The corner crossings document (``make crossings``, extracted array);
       ``hold_droop_cold`` and ``convert_cold``. Open: ``stress_margin``,
       missed at every crossing as at every locked corner.
   * - R19
     - A trim word or RES8 changing mid-conversion corrupts it.
     - minor
     - RES8 registered at track start; DOUT[1:0] reads 0 in 8-bit mode.
     - Logic testbench toggles RES8 at every cycle offset. The trim procedure
       discards the first conversion after each write, which a trim pytest
       checks with a converter that corrupts that conversion.
   * - R20
     - The stress figure was printed but held by nothing.
     - minor
     - Stress margin held at 0 or above for inputs from -0.1 V to VDD.
     - ``stress_margin``. Open: the margin is still negative, -0.69 to
       -0.76 V on the schematic in the sign-off run of ``.ci/run``, across
       the boost's gate pull-down at turn-off, and stands on the pending
       list.
   * - R21
     - The noise estimate depends fivefold on the upper frequency limit.
     - serious
     - Whole-band output noise over the low-frequency gain, plus the latch.
     - ``comparator_noise``, method stated in the testbench.
   * - R22
     - 16 hits per code read up to 0.5 LSB of DNL from noise alone.
     - serious
     - Tester ramp of at least 256 hits per code.
     - ``trim_dnl`` at 256 hits per code or more; the trim pytest of an ideal
       converter with 400 uV of comparator noise.
   * - R23
     - Tracking that ends on the latch edge leaves the preamp 9 mV behind.
     - serious
     - Tracking ends on a falling edge, half a period before the first latch
       edge.
     - Logic testbench checks the edge.
   * - R24
     - A trim step of 5.5 sigma returns the nominal code; the kit's 2.2 um
       cap_cmim draws TopMetal1 too narrow.
     - minor
     - 3-bit banks of 0.28, 0.54 and 1 Cu, code 4 nominal; TopMetal1 of at
       least 1.64 um.
     - ``trim_bank`` as built (smallest element 1.15 um, for MIM.f); the drawn
       array's DRC, with 2.0 um TopMetal1 stripes at a 4.0 um pitch. Open: the
       trim pytests.

The second review worked three cases through the revised plan. All three
held, and the table below gives their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - With the sub-DAC split until comparison 9, comparisons 3 to 8 divide
       by 252 Cu, so an input of +1 mV reads 516 and codes 508 to 515 never
       occur.
     - serious
     - The sub-DAC merges at its step 2 levels before comparison 3 in both
       modes, so every later move divides by 256 Cu.
     - Logic testbench ramp with the split charge model.
   * - R26
     - A slow VCM path leaves 1.9 LSB of residue at comparison 3 and a
       missing code that the DC rows and the model cannot see.
     - serious
     - Project row on the residue at the latch edge against its settled
       value, VCM and VREF loaded, at every corner.
     - ``settle_residue``. The model takes the residue of each move at its
       latch edge from a short run of both arrays and all plate drivers at its
       corner.
   * - R27
     - VCM 1% above VREF/2 moves the second threshold by 5 mV, so codes 768,
       769, 254 and 255 never occur, and every testbench uses exactly 0.5 V.
     - serious
     - VCM must equal VREF/2 within 0.5 mV (0.25 LSB), stated in the pin
       table and the datasheet.
     - Logic testbench case at VCM = VREF/2 +- 0.5 mV near codes 768 and 256.


A review of the first whole converter worked DC inputs that the project had
never used through the landed netlist, and read its testbenches, logic and
sign-off run. The table below holds its findings with the fixes taken. R34 is
the project's own finding on the preamplifier's load.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - At reltol=1e-3 eight inputs 0.6 mV apart through mid-scale read
       509 511 511 512 511 513 512 514 at typ, so the MSB followed the solver.
     - blocking
     - The converter fixture sets no reltol of its own, so every
       whole-converter testbench runs at the sign-off setting of 1e-4. The
       plate driver went from 23 to 15 devices to win back part of the time.
     - ``order_mid`` (``dc_mid``, 0.6 LSB steps through mid-scale) and
       ``order_768`` (``dc_768``, 0.7 LSB steps through codes 767/768 at the
       words that the model's production trim chooses at that corner) at
       every corner.
   * - R29
     - At fast_hot each off 10/0.5 um VCM switch leaked 0.3 uA, VCM sagged
       2.8 mV after step 2 and code 767 never occurred.
     - serious
     - VCM switches 0.2 um long with a width for each capacitor (8 um for C128
       down to 0.3 um), so the leaking width of a side fell from 90 um to
       16.7 um. The 2 um floor of R36 raised it to 26 um. The settle testbench takes its reference from a run with VCM
       held at its source.
     - ``vcm_deviation`` (0.5 mV at every latch edge, every corner),
       ``order_768`` and ``settle_residue``. The model's VCM-sag term takes
       each driver's leakage from a DC run at its corner.
   * - R30
     - The split sub-DAC changes no code, and the datasheet said that it took
       its level from the first two decisions.
     - serious
     - The datasheet states that the sub-DAC takes its step 2 level from
       decision 1, merges before comparison 3 and changes no code. A redundant
       step that would let it stay split longer is later work. The merging
       switch was narrowed to 0.3/0.6 um to cut the charge it injects at the
       merge, and its NMOS was widened again to 0.9 um after R36 for settling.
     - ``merge_step`` on the extracted array in the array's own configuration,
       and the planted fault ``layout_merge_gates_swapped``, which swaps the
       switch's gate lines in the drawing and the netlist alike. merge_step
       does not see it, and ``carry_error`` catches it (3.6 LSB), because
       the weight testbenches hold MERGE high and the swapped switch then
       leaves the sub-DAC split.
   * - R31
     - The latch noise term divided 2kT by the DP and RP capacitance
       together.
     - minor
     - 2kT over the DP capacitance alone.
     - ``comparator_noise``.
   * - R32
     - The pending row of ``stress_margin`` gave its best figure at typ.
     - minor
     - Corrected to slow_hot.
     - ``signoff/pending``.
   * - R33
     - MERGE drove the merging switch straight from the logic bridge.
     - minor
     - MERGE passes two inverters inside cap_array.
     - LVS of the drawn array, and ``merge_step``.
   * - R34
     - The preamplifier's cross-coupled load is positive feedback, which
       could latch or hold a previous decision.
     - serious
     - The cross-coupled pair is 0.76 of the diode width, so the loop gain of
       the load stays below one.
     - ``preamp_loop_gain`` and ``preamp_hysteresis`` with five mismatch
       samples at every corner, and the planted fault
       ``preamp_load_swapped``, which swaps the two pairs' widths.

A review of the landed model, production trim and drawn array reran the trim
at the ends of the VCM tolerance and at mismatch seeds that CI does not run,
and converted DC inputs in an order that jumps across the range. The table
below holds its findings R35 to R43 with the fixes taken, and R44 from the
sign-off of the trim at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - With VCM at 0.4995 or 0.5005 V, which the pin table allows, 4 and 7 of
       the 20 trim samples at slow_cold read a DNL after trim over 0.5 LSB.
       A VCM error moves codes 256 and 768 apart, which no trim word undoes.
     - serious
     - Margin in the DNL (R36). The trim testbench runs the whole trim again
       on the model with VCM at each end of the tolerance, from the same
       block simulations.
     - ``trim_dnl_vcm_low``, ``trim_dnl_vcm_high`` (0.5 LSB),
       ``trim_sndr_vcm_low`` and ``trim_sndr_vcm_high`` (57 dB), 20 seeds at
       slow_cold and slow_hot, model.
   * - R36
     - The DNL after trim sat on codes 64, 320, 576 and 832 (and 191, 447,
       703, 959), 0.444 LSB noiseless at slow_cold seed 13 and up to 0.61 LSB
       on other seeds, mostly from moves still settling at the latch edge.
     - serious
     - Every VCM switch at least 2 um wide, no VCM decoupling on chip, a
       0.9/0.6 um merging switch with charge dummies, as the failure note on
       the moves left unsettled records. The model reads the residue of every
       move of steps 2 to 10. The small capacitors left the rows beside the
       via sites, so each bottom net's wiring follows its unit count. The
       solver's fit carries a settling term for each decision and a bend
       near codes 256, 512 and 768.
     - ``settle_residue_mismatch`` and ``settle_fraction`` (1e-4 of a move,
       ten samples at slow_cold), ``trim_dnl_noiseless`` (0.35 LSB, 20 seeds
       at slow_cold and slow_hot), ``carry_error`` in the array's
       configuration, and the record of ``make trim-seeds`` (40 seeds).
   * - R37
     - The solver took the trim elements and plate totals from the part's own
       mismatch draw, which a tester never knows.
     - minor
     - The trim testbench and dc_768 run the weights deck once more on the
       same extracted array at typ without mismatch, and the solver takes
       those values, which the datasheet states.
     - The trim pytests (the nominal header case) and the trim rows.
   * - R38
     - The hold testbench's end cases left the top plate on its input, so
       the open switch held no voltage, and the model's leakage table
       clamped inputs below 0 V.
     - minor
     - Hold cases with the L side's top plate 0.48 V above a 0.05 V input and
       25 mV below ground above a -0.05 V input; the leakage table starts at
       -0.1 V.
     - ``hold_droop`` at every corner and ``hold_droop_cold``.
   * - R39
     - The model merged the two nodes' charges with no term for the merging
       switch's own charge (merge_step 0.09 to 0.13 LSB).
     - minor
     - A merge deck measures the charge that the switch puts on the merged
       node against its voltage on the extracted array, and the model adds
       it at the merge.
     - ``model_agreement``, ``order_mid`` and ``order_768``.
   * - R40
     - dc10_offset reads 0 LSB with nominal devices, while a part's offset
       from mismatch is several millivolts.
     - minor
     - The datasheet states the offset range from the offset testbench's
       mismatch samples beside the nominal figure.
     - The datasheet's electrical characteristics.
   * - R41
     - R9 named a VCM switch of 10 um at 0.5 um, and the datasheet's
       extracted loads predated the narrowed merging switch.
     - minor
     - R9 and the loads table brought up to the drawn array.
     - This table and the datasheet's layout section.
   * - R42
     - A DC set with a jump between conversions stopped on a time step too
       small at typ, and the model's switch deck stopped at slow_cold seed 33.
     - serious
     - The DC-input sets of dc10, dc8 and dc10_2msps run in alternating
       order, each conversion after a jump across the range. The stop after a
       jump is the solver's, as its failure note shows, and a command
       testbench repeats a stopped run once with its step under 0.5 ns. The
       switch deck's opening pair has its input wire load.
     - ``dc10_inl``, ``dc8_inl`` and ``dc10_2msps`` at every corner; the
       trim rows (a sample that stops gives no figure and fails).
   * - R43
     - convert and sfdr reached their operating point only through ngspice's
       transient fallback.
     - minor
     - The fixture and sfdr start both top plates at VCM, because the open
       switches leave them no DC path but leakage.
     - The sign-off notes of convert and sfdr.
   * - R44
     - The SNDR after trim is lowest at fast_hot, where no trim row ran.
     - serious
     - The specification's trim rows run at fast_hot too, and the pin table
       narrows VCM to what holds there.
     - ``trim_sndr``, ``trim_dnl``, ``trim_sndr_59`` at three corners.
