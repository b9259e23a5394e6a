# escmerge datasheet

## 1. Description

escmerge is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 for a general-purpose microcontroller. It runs from one 1.2 V supply, takes VREF = 1.0 V and VCM = 0.5 V from outside, and converts a differential input of nominally 2 Vpp. A static pin selects 10-bit or 8-bit conversions, and two static 3-bit trim words set the weights of the two largest capacitors.

The input is sampled on the top plates of two capacitor arrays by a pair of bootstrapped switches. Each array holds a main DAC of 252 Cu and a sub-DAC of 4 Cu, which is split from the top plate when tracking ends and merges back before the third comparison. The first comparison switches no capacitor. Before the second, the main DAC of the side that was higher drops from VCM to ground as a whole, so neither reference delivers charge. Every later decision raises the comparator node that was found lower, and one dummy capacitor resolves the LSB. The scheme follows the letter "Variable resolution SAR ADC architecture with 99.6% reduction in switching energy over conventional scheme" (IEICE Electronics Express, vol. 12, no. 5), with the sub-DAC reduced to 4 Cu for the reason given in section 9.

Every figure in this datasheet names its source. The transistor figures come from ngspice on the schematics of the switch, drivers, preamp and latch, with the DAC array as extracted from its drawn layout, and the SAR logic running as SystemVerilog through d_cosim. The figures after trim come from the Python model of section 9, whose parameters are simulated at the same corner and mismatch seed.

## 2. Pins

The macro pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground, analog and logic |
| VREF | input | 1.0 V reference, 100 ohm source or lower |
| VCM | input | 0.5 V reference, 1 kohm source or lower, from VREF/2 to 0.5 mV above it (section 7) |
| INP, INN | input | Differential input, 0 to 1.0 V each, common mode within VCM plus or minus 50 mV |
| CLK | input | Conversion clock, 16 times the sample rate (16 MHz at 1 MS/s) |
| RST_N | input | Synchronous reset, active low |
| RES8 | input | High selects 8-bit conversions, registered at the start of each track |
| TRIM128[2:0] | input | Static trim word of C128, driving the banks of both arrays, code 4 nominal |
| TRIM64[2:0] | input | Static trim word of C64, driving the banks of both arrays, code 4 nominal |
| DOUT[9:0] | output | Result, offset binary. In 8-bit mode the result is in DOUT[9:2] and DOUT[1:0] reads 0. |
| DRDY | output | High for one CLK period when DOUT is new |

## 3. Operating conditions

The converter is specified and simulated over the conditions below.

| Parameter | Condition |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Process corners | typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C), fast_hot (ff, 1.32 V, 105 C), passives at their matching corner |
| VREF | 1.0 V through 100 ohm, no outside decoupling |
| VCM | 0.5 V through 1 kohm, no decoupling on chip or outside |
| Input | each pin through 1 kohm, common mode VCM plus or minus 50 mV |
| CLK | 16 MHz, 200 ps edges through 50 ohm |
| Full scale | plus or minus alpha VREF, alpha 0.959 to 0.964 (section 7) |

The second comparison tests the input against VCM itself, so an error of VCM from VREF/2 moves the transitions near codes 256 and 768 by the whole of that error. Top-plate sampling passes the input common mode to the comparator, which is why the common-mode range is held to 50 mV.

## 4. Timing

A conversion takes 16 CLK periods. Period p starts at its rising edge R_p and ends on its falling edge F_p. The latch evaluates while CLK is high, and the logic registers each decision on the falling edge, so the drivers and the array settle in the low half. The H side is the side that was higher at the MSB decision, and the L side is the other. The sequence is given in the table below.

| Edge | Action |
|---|---|
| Reset | Switches open, every bottom plate at VCM, sub-DAC merged, DRDY low. Reset loads period 16. |
| R_1 | Switches close and the top plates track the inputs. RES8 is registered. |
| F_4 | Switches open and the sub-DAC (C2, D1, D0) is split from the top plate, half a period before the first latch edge. |
| F_5 | Decision 1 (DOUT[9]). Every capacitor of the H side goes from VCM to ground. |
| F_6 | Decision 2 (DOUT[8]). The sub-DAC merges, and C128 moves by decision 2. |
| F_7 to F_11 | Decisions 3 to 7. C64, C32, C16, C8 and C4 move by each decision in turn. |
| F_12, F_13 | Decisions 8 and 9. C2 and then D1 move (10-bit mode). |
| F_14 | Decision 10 (DOUT[0]). |
| F_15 | DOUT is registered and DRDY rises (10-bit mode). |
| F_16 | DRDY falls and every bottom plate returns to VCM before the switches close at R_1. |

A move raises the node that the comparator found lower. A capacitor of the H side returns from ground to VCM, and a capacitor of the L side goes from VCM to VREF. D0 moves only at F_5. The plate controls are two bits per capacitor (10 selects VREF, 01 ground, 00 VCM), and the driver gives the unused code 11 to VREF alone, so no code turns two switches on together. DRDY rises only after a conversion that followed a full track, so the first result after reset is valid.

The logic's timing constraints, with which it was placed and routed (section 11), are listed below.

| Constraint | Value |
|---|---|
| CLK period | 62.5 ns, both edges used |
| Comparator outputs CMPP, CMPN | valid 0 to 5 ns after the rising edge |
| Plate controls, SAMPLE, MERGE, DOUT, DRDY | settled 2 ns after the falling edge |

## 5. Modes

In 10-bit mode (RES8 low) the converter makes ten comparisons and registers DOUT at F_15. In 8-bit mode (RES8 high) it makes comparisons 1 to 8, C4 moves by decision 7, DOUT[9:2] is registered at F_13 with DOUT[1:0] at 0, and DRDY is high from F_13 to F_14. The sample rate stays CLK/16 in both modes. RES8 may change at any time, because it is registered at R_1.

## 6. Production trim

C128 and C64 of both arrays carry a bank of three cap_cmim elements, and each is drawn one unit short, so code 4 is nominal. A disabled element keeps its bottom plate at ground and adds only to the top node. TRIM128 and TRIM64 each drive the banks of their capacitor on both sides, because a code-density test cannot tell the two sides' words apart. The trim corrects the systematic error of C128 and C64 against the smaller capacitors, which the extracted wiring sets, and the random error of a part.

The trim is run on the tester as follows.

1. Set TRIM128 = TRIM64 = 4 and discard the first conversion.
2. Convert a slow differential ramp from -1.02 to +1.02 V with at least 256 hits per code, and build the code-density histogram of 1024 codes.
3. Refuse the part if the histogram holds a code from 1 to 1022 with no hit (a missing code, which is how two transitions in the wrong order appear) or no hit at code 0 or 1023 (a ramp that did not reach full scale).
4. Fit the transition levels by least squares to the switching sequence of both halves of the range, with a term for the part of each move still settling at the next comparison and a linear bend on each side of codes 256, 512 and 768, and predict the largest |DNL| for each of the 64 pairs of words from the nominal element values below.
5. Write the pair with the smallest predicted largest |DNL|. Predictions within 0.001 LSB count as equal, and among equal pairs the one with the smaller |DNL| on the codes the words move wins, then the one nearest code 4, then the lower TRIM128 and the lower TRIM64.
6. Discard the first conversion after the write, then measure the histogram again for the DNL after trim.
7. Convert a coherent sine of 4093 cycles in 8192 samples (499.6 kHz at 1 MS/s), set 0.5 dB below the end transitions that the histogram measured and centred between them, and take SNDR from its spectrum with a rectangular window, DC excluded. The sine record must hold no end code.

The solver takes the trim elements and plate totals of the nominal extracted array at typ, which a tester knows, and never those of the part itself. The trim testbench simulates them with the weights deck at typ without mismatch on the same extracted array, and every sample of the run on commit a15ad7a (`make trim-seeds`) read the values below. The moving capacitance of a side at code 0 is 254.07 Cu, with a unit of 7.970 fF.

| Bank | T0 | T1 | T2 |
|---|---|---|---|
| TRIM128 | 0.303 Cu | 0.555 Cu | 1.007 Cu |
| TRIM64 | 0.312 Cu | 0.554 Cu | 0.990 Cu |

A trim word must not change during a conversion. The procedure is `model/trim.py`, and its pytest cases cover converters with known weight errors of both signs on both sides, swapped and truncated histograms, noise at 256 hits per code and a clipping tone.

## 7. Electrical characteristics

Every figure in this section comes from one clean-clone run of `.ci/run` on commit ec277a2 (`signoff run` on `signoff/escmerge.toml` and `signoff/cap_array.toml`, 23.6 minutes on 8 cores), at the four corners of section 3 unless a row names fewer. The source column says whether a figure comes from the transistors with the extracted array (extracted), from the transistor schematics of blocks that are not drawn (schematic), from the model of section 9, or from the logic flow.

The rows of the specification are listed below with their worst figure.

| Row | Limit | Worst figure | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| convert_typ, three DC inputs, error to the ideal 2 Vpp line | at most 16 LSB | 5.5 LSB | typ | typ only | extracted |
| convert, the same at every corner | at most 16 LSB | 5.5 LSB | typ, fast_hot | 4.5 to 5.5 | extracted |
| dc10_inl, eight DC inputs over 90% of full scale, from the best-fit line | at most 3 LSB | 0.845 LSB | fast_hot | 0.310 to 0.845 | extracted |
| dc10_offset (reported) | none | 0 LSB | every corner | 0 | extracted |
| dc10_gain (reported) | none | 22.0 LSB | fast_hot | 17.6 to 22.0 (19.7 at typ) | extracted |
| dc8_inl, the same in 8-bit mode, in 8-bit LSB | at most 1 LSB | 0.405 LSB | typ | 0.393 to 0.405 | extracted |
| model_agreement, model against transistors on the DC-input set | at most 1 LSB | 1 LSB | slow_hot | 0 to 1 | model and extracted |
| dc10_2msps (stretch), the DC-input set at 2 MS/s | at most 3 LSB | 0.845 LSB | fast_hot | 0.310 to 0.845 | extracted |
| switch_sfdr, switch pair on the arrays, 64 coherent samples | at least 70 dB | 83.2 dB | slow_cold | 83.2 to 97.3 | schematic switch, extracted array |
| comparator_noise, input-referred, estimated | at most 400 uV rms | 329 uV rms | slow_hot | 274 to 329 | schematic, .noise estimate |
| power, analog, VREF and VCM included | at most 80 uW | 21.8 uW | typ | typ only | extracted |
| trim_sndr, after trim, 20 seeds at slow_cold, slow_hot and fast_hot | at least 57 dB | 58.15 dB | fast_hot seed 10 | 58.15 to 59.77 | model |
| trim_dnl, largest DNL after trim, the same seeds | at most 0.5 LSB | 0.365 LSB | slow_cold seed 8 | 0.141 to 0.365 | model |
| trim_sndr_59 (stretch) | at least 59 dB | 58.15 dB | fast_hot seed 10 | 17 of 60 below 59 dB | model |
| logic_bench, self-checking testbench | 0 failures | 0 | typ | | logic |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | typ | | logic |
| flow_setup_slack, slow and fast with 5% derate | at least 0 ns | 0.536 ns | slow | | logic flow, routed |
| flow_hold_slack, slow and fast with 5% derate | at least 0 ns | 0.122 ns | fast | | logic flow, routed |
| flow_violations, routing, DRC and antenna | 0 | 0 | | | logic flow, routed |
| flow_area (reported) | none | 7004 um2 placed | | | logic flow |

The DC-input sets run in alternating order, so every conversion follows a jump across the range. At slow_hot the model read one code apart from the transistors at +0.6429 and -0.6429 V, which lie 0.02 LSB from a transition of the model, and it read the transistors' code for every other input at every corner. The other inputs lay 0.01 to 0.48 LSB from a model transition. dc10_offset reads 0 because the testbench holds nominal devices on a symmetric input set. The offset of a part comes from the comparator's mismatch, and over the offset testbench's 20 samples (five at each corner) it read -5.16 to +3.22 mV, about -2.6 to +1.6 LSB at the input.

The trim rows of the specification run at slow_cold, slow_hot and fast_hot, with mismatch on the array, the switches and the comparator at each of 20 fixed seeds. Over the 60 samples the sine read -0.51 to -0.52 dBFS in codes (against a sine of 512 codes peak), no sample held an end code, the full scale read plus or minus 0.951 to 0.970 V, and the trim chose (4, 3) in 43 samples, (5, 4) in 16 and (5, 3) in 1. The largest DNL before trim read 0.15 to 0.41 LSB, and the largest INL after trim 0.39 to 0.76 LSB (endpoint). The SNDR after trim is lowest at fast_hot, 58.15 to 59.19 dB with 13 of 20 samples below 59 dB, where the largest DNL after trim reads 0.300 LSB (seed 9) and the INL after trim 0.51 to 0.76 LSB. The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise testbench takes the preamp's whole-band output noise at its decision point over its low-frequency gain and adds the latch's kT/C over its integrating capacitance through that gain.

The project's own rows on the whole converter and its blocks are listed below. Its trim rows hold 20 seeds at slow_cold and slow_hot.

| Row | Limit | Worst figure | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| settle_residue, DAC residue at the latch edge | at most 0.25 LSB | 0.134 LSB | fast_hot | 0.0002 to 0.134 | schematic drivers, extracted array |
| settle_residue_mismatch, the same over 10 seeds | at most 0.25 LSB | 0.0004 LSB | slow_cold | slow_cold only | schematic drivers, extracted array |
| settle_fraction, unsettled part of a move at the latch edge, 10 seeds | at most 1e-4 | 5.0e-6 | slow_cold seed 4 | 1.2e-6 to 5.0e-6 | schematic drivers, extracted array |
| convert_cm, +0.25 V at a common mode 50 mV above VCM | at most 16 LSB | 5.5 LSB | typ, fast_hot | 4.5 to 5.5 | extracted |
| order_mid, 0.6 LSB steps through mid-scale at trim code 4 | 0 order errors | 0 | every corner | 0 | extracted |
| order_768, 0.7 LSB steps through code 768 at the trimmed words | 0 order errors | 0 | every corner | 0 | model trim, then extracted |
| vcm_deviation, at every latch edge | at most 0.5 mV | 0.312 mV | fast_hot | 0.068 to 0.312 | extracted |
| hold_droop, near each end and at mid-scale after step 2 | at most 0.25 LSB | 0.197 LSB | fast_hot | 0.003 to 0.197 | schematic switch, extracted array |
| hold_droop_cold, ff, 1.32 V, -40 C | at most 0.25 LSB | 0.018 LSB | ff, -40 C | | schematic switch, extracted array |
| convert_cold, ff, 1.32 V, -40 C | at most 16 LSB | 5.5 LSB | ff, -40 C | | extracted |
| untrimmed_missing_codes, tester ramp at trim code 4 | 0 | 0 | every corner | 0 | model |
| untrimmed_dnl (reported) | none | 0.223 LSB | typ | 0.200 to 0.223 | model |
| threshold_error (reported), the split's worst comparison at full scale | none | 0.333 LSB | fast_hot | 0.289 to 0.333 | model, linear node |
| trim_dnl_noiseless, noiseless ramp at the written words | at most 0.35 LSB | 0.300 LSB | slow_cold seed 8 | 0.097 to 0.300 | model |
| trim_dnl_vcm_low, whole trim with VCM at 0.4995 V | at most 0.5 LSB | 0.377 LSB | slow_hot seed 18 | 0.232 to 0.377 | model |
| trim_dnl_vcm_high, whole trim with VCM at 0.5005 V | at most 0.5 LSB | 0.498 LSB | slow_hot seed 18 | 0.274 to 0.498 | model |
| trim_sndr_vcm_low, the same, SNDR | at least 57 dB | 58.70 dB | slow_hot seed 14 | 58.70 to 59.76 | model |
| trim_sndr_vcm_high, the same, SNDR | at least 57 dB | 58.77 dB | slow_hot seed 14 | 58.77 to 59.84 | model |
| stress_margin, supply less the largest device voltage of the switch | at least 0 V | -0.758 V | fast_hot | -0.758 to -0.692 | schematic |
| offset_cm_shift, 0.25 to 0.55 V common mode, 5 seeds | at most 0.5 mV | 0.107 mV | slow_cold | 0.010 to 0.107 | schematic |
| preamp_loop_gain, 5 seeds a corner | at most 1 | 0.478 | slow_cold | 0.392 to 0.478 | schematic |
| preamp_hysteresis, 5 seeds a corner | at most 0.01 mV | 0 | every corner | 0 | schematic |
| offset_lo, offset_hi (reported), 5 seeds a corner | none | -5.16 mV | | -5.16 to 3.22 | schematic |
| startup_convert, first conversion after reset | at most 16 LSB | 6.9 LSB | fast_hot | 5.9 to 6.9 | extracted |
| startup_drdy, DRDY before a full track | 0 | 0 | every corner | 0 | extracted |

trim_dnl_vcm_high holds with 0.002 LSB to spare at slow_hot seed 18, and at 40 seeds it misses at slow_hot seed 25 (0.508 LSB), as the document on the trim over many seeds records. The VCM error of 0.5 mV moves codes 256 and 768 by 0.25 LSB in opposite directions, which no trim word undoes, on top of the narrowest of codes 255 and 767.

The trim testbench prints the same figures at fast_hot, where the project's trim rows are not held. They are listed below beside the worst figure of the two slow corners.

| Figure | Limit | slow_cold and slow_hot | fast_hot |
|---|---|---|---|
| Noiseless DNL at the written words | at most 0.35 LSB | 0.300 LSB, slow_cold seed 8 | 0.267 LSB, seed 9 |
| DNL after trim, VCM at 0.4995 V | at most 0.5 LSB | 0.377 LSB, slow_hot seed 18 | 0.518 LSB, seed 18, over 0.5 LSB at seeds 13, 15 and 18 |
| DNL after trim, VCM at 0.5005 V | at most 0.5 LSB | 0.498 LSB, slow_hot seed 18 | 0.423 LSB, seed 18 |
| SNDR after trim, VCM at 0.4995 V | at least 57 dB | 58.70 dB, slow_hot seed 14 | 58.08 dB, seed 13 |
| SNDR after trim, VCM at 0.5005 V | at least 57 dB | 58.77 dB, slow_hot seed 14 | 58.11 dB, seed 13 |

With VCM 0.5 mV below VREF/2 the DNL after trim at fast_hot exceeds 0.5 LSB at three of the 20 seeds, and section 13 lists that case as failing. The leakage of the off VCM switches lowers VCM by up to 0.31 mV at fast_hot (vcm_deviation), on top of the error at the pin. The pin table therefore allows VCM from VREF/2 to 0.5 mV above it. Every corner holds 0.5 LSB at both ends of that window (0.5000 and 0.5005 V), and no VCM inside it was run.

The array's own configuration (corners tt, slow_cold and fast_hot) passes DRC with no error and LVS with a match, and holds the rows below on the extracted array alone. Its mismatch samples run at tt.

| Row | Limit | Worst figure | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| weight_error, C128 to C4 against the binary ratio at trim code 4, 10 seeds | at most 0.5 LSB | 0.152 LSB | tt | 0.058 to 0.152 | extracted |
| carry_error, C32 to D1 against every plate below, 10 seeds | at most 0.2 LSB | 0.172 LSB | tt seed 5 | 0.087 to 0.172 | extracted |
| carry_c128, carry_c64 (reported) | none | -0.306 LSB | tt seed 10 | -0.306 to +0.146 | extracted |
| merge_step, top-plate step at the merge, H side less L side | at most 0.25 LSB | 0.064 LSB | fast_hot | 0.045 to 0.064 | extracted |

The full scale is plus or minus alpha VREF. The top node carries 81 fF outside the moving capacitance at typ (the array's own wiring, the disabled trim elements and the charge dummies of the merging switch, the preamp, the sampling switch and the top-level wiring, from the model's weights and charge decks), so alpha = 0.962 at typ and 0.959 to 0.964 over the corners (ramp testbench, model). dc10's gain error of 19.7 LSB at typ gives the same alpha from the transistors.

## 8. Curves

The curves below come from the trim testbench's record of fast_hot seed 10, the sample with the lowest SNDR after trim in the CI run of section 7 (`make trim-plots`, `tools/plot_trim.py`). They are model figures. The first figure gives the transfer through code 768 and the DNL and INL over every code before trim (trim code 4) and after it, from the tester's histograms. At this sample the solver wrote (5, 4), whose largest DNL is lower than that of (4, 4) but whose INL is higher, because it weighs the DNL alone.

![linearity before and after trim](trim_linearity.png)

The second figure gives the spectrum of the coherent sine after trim, 4093 cycles in 8192 samples.

![spectrum after trim](trim_spectrum.png)

## 9. Model

The model (`model/converter.py`) repeats a conversion in charge. Each side keeps the charge of its top node as sampled, and after every plate move solves

    sum_k C_k (V - B_k) + C_fixed V + Qx(V, V_other) = Q

for the node voltage V, where C_k is the capacitance of plate k to the top node, B_k its bottom-plate level and Qx the charge of the switch, preamp and wiring outside the array. From the end of track until the merge the sub-DAC is a node of its own, coupled to every bottom plate and to the main top node as extracted. The model is vectorised with NumPy, and a million conversions take about 7 s of CPU on one thread.

Each term and the block simulation it comes from are listed below. Every command testbench that uses the model (dc10, dc_768, ramp and trim) runs these eight short decks itself at its own corner and mismatch seed, through the header and netlist that signoff gives it. The decks are plain ngspice decks in `model/decks` (the noise deck is `bench/noise.sp`), which `model/blocks.py` runs with the run's header, cells and plate widths put in beside them. Nothing is shared between testbenches or kept between runs.

| Term | How the model carries it | Deck |
|---|---|---|
| Capacitor weights | C_k of each plate and side, the trim elements, the split sub-DAC's couplings and both nodes' fixed capacitance, from AC on the top and sub-DAC nodes at trim codes 0, 1, 2 and 4 | weights, extracted array |
| Top node's charge | Qx against both top-node voltages on a 0.1 V grid from -0.2 to 1.2 V, from a transient walk of the grid less the DC current, the mean of both sides | charge, schematic switch, preamp and latch |
| Sampling-switch distortion | The held value lags a moving input by (1 kohm + Ron(vin)) times the node capacitance | switch, Ron against the input |
| Charge at opening | Charge that the opening switch leaves on the node, against the input | switch |
| Hold leakage | Current into the held node against input (-0.1 to 1.0 V) and node voltage (-0.1 to 1.1 V), integrated between latch edges | switch, DC sweep with the switch open |
| kT/C | Each side's sampled value carries noise of kT/C of its whole node | equation |
| Comparator offset | Offset at 0.25 and 0.55 V common mode, taken at the common mode of each comparison | offset, binary search to 20 uV |
| Comparator noise | Gaussian noise on each decision, of the noise testbench's estimate | noise, .noise estimate |
| Settling residue | The fraction of each move still to settle at the next latch edge, each of steps 2 to 10 from its own move, sides alternating as in a conversion near code 682 | settle, both arrays and all drivers |
| Merge charge | Charge that the merging switch puts on the merged node when MERGE rises, against the node's voltage, added at the merge | merge, extracted array |
| VCM sag | 1 kohm times the current that the off VCM switches draw with their plates at ground or VREF, on every plate still at VCM | vcm_leak, DC |

The model's noise figures (kT/C and comparator) are drawn from a seeded generator, so a sample repeats. ngspice devices are silent in transient, so the transistor testbenches are noiseless, and the model is compared with them without noise.

The model was compared with the transistors on the DC-input set of dc10 (eight inputs from -0.9 to +0.9 V, in alternating order). In the CI run of section 7 it read the transistors' code for every input at every corner except two at slow_hot, +0.6429 and -0.6429 V, which lay 0.02 LSB from a transition of the model and read one code apart (model_agreement 1). dc10 prints how near each input lies to a transition of the model, which was 0.01 to 0.48 LSB. The model has not been compared with the transistors on any other record.

The ramp testbench repeats the letter's merging order on the same node. In the letter the comparator node holds a 2 Cu main DAC, and sub-DACs of 2 to 128 Cu join it one before each of comparisons 3 to 9. A comparison on C_conn with a fixed Cp sees its threshold at C_conn / (C_conn + Cp) of its value instead of C_all / (C_all + Cp). The table below compares the two orders on the extracted Cp of 81 fF (10.2 Cu) at typ, in the CI run of section 7, on a linear node.

| Figure | Order built here | Letter's order |
|---|---|---|
| Threshold error of the worst comparison at full scale | 0.31 LSB (comparison 2) | 424 LSB (comparison 2) |
| Codes reached by a ramp of 262144 inputs | 1024 | 62 |

The sub-DAC here takes only the step 2 level (decision 1) while it is split, so the split changes no code and costs at most 0.06 LSB at the merge (merge_step). A redundant step that would let the sub-DAC stay split through later comparisons is later work.

## 10. Layout

The array is drawn by `tools/draw_cap_array.py` (`make layout`) as one cell of 86.9 x 89.5 um, shown in the figure below (`make layout-plot`, from the drawn GDS). Whole row pairs hold C128, C64 or C32, the small capacitors C16, C8 and C4 share one row pair, and the sub-DAC is a 2 x 2 block at the centre between units of C128 and C64. Every unit has its partner at the point mirror through the centre, so every centroid lies at the array's centre. A ring of 68 shorted dummy units surrounds the 254 units. Top plates join on 2.0 um TopMetal1 stripes. Bottom plates leave on Metal4 tracks under their own row to nine Metal3 buses, and the sub-DAC units of the upper middle row take theirs from the row below through Metal4 jogs in their own column. The two via sites beside the sub-DAC take the top plate and the sub-DAC node down to the merging switch. Each carries a plate like a unit's, notched round its via stack and tied to C128 or C64, so the units beside it see the same surroundings as every other unit. The small capacitors sit away from the via sites, so the wiring of each bottom net to the top plate follows its unit count within 0.02 fF per unit from C128 to C16. The trim banks and the MERGE buffer sit in one device row below the array with their substrate and well ties. The merging switch sits under the sub-DAC as a 0.9 um NMOS and a 0.6 um PMOS of two fingers each, whose shared middle diffusions are the sub-DAC node, and beside each device a charge dummy of its size sits on the top plate with the opposite gate. The drawn array passes the kit's DRC with no error and matches its netlist in LVS, and its extracted netlist, capacitance only, replaces the schematic in every testbench.

![cap_array layout](cap_array.png)

The leaf blocks are listed below with the sizes that set their performance.

| Cell | Contents |
|---|---|
| sample_switch | Bootstrapped NMOS switch of 0.65/0.13 um with a 216 fF boost capacitor, cascoded gate pull-down |
| cap_array | 254 units of 2.2 x 2.2 um cap_cmim at a 4.0 um pitch (7.97 fF each with their extracted wiring at typ), C128 and C64 one unit short, MERGE buffer, merging transmission gate of 0.9/0.6 um with its charge dummies |
| trim_bank | 0.30, 0.56 and 1.0 Cu elements (1.15, 1.6 and 2.2 um), a disabled element held at ground |
| plate_driver | Break-before-make decode of 15 devices, 4 um PMOS to VREF, 2 um NMOS to ground, NMOS of 0.2 um length to VCM, 8 um for C128, 4 um for C64 and 2 um for every other plate |
| preamp | PMOS pair of 10/0.2 um, resistor-biased tail, diode loads with cross-coupled pair, gain about 6 |
| latch | PMOS-input StrongARM with a NAND SR stage |
| sar_logic | Period counter, plate control registers and result register |

No block needs a start-up circuit. The preamp's tail current is set by a resistor through a plain mirror with no self-biased loop, and its cross-coupled load keeps a loop gain under one (preamp_loop_gain), so the preamp has one operating point. The latch resets every clock period, and the logic and the switch's boost capacitor start from reset.

The wiring loads that the extraction adds to each net of the array are listed below (pex of `signoff run signoff/cap_array.toml` in the clean-clone CI run on commit 0cfee2f, capacitance only, whose drawing is that of section 7). The plates' own cap_cmim capacitance and the devices' junctions are not in this table.

| Net | Wiring in all (fF) | To VSS and VDD | To TOP | To the sub-DAC node | To other bottom plates |
|---|---|---|---|---|---|
| TOP | 127.9 | 33.2 |  | 3.9 | 88.3 |
| sub-DAC node | 7.9 | 0.7 | 3.9 |  | 3.1 |
| B128 | 230.4 | 61.7 | 43.4 | 1.6 | 118.8 |
| B64 | 177.5 | 26.3 | 23.2 | 0.1 | 114.5 |
| B32 | 54.9 | 10.0 | 11.1 | 0.0 | 33.5 |
| B16 | 54.9 | 5.3 | 5.6 | 0.0 | 44.0 |
| B8 | 46.1 | 3.1 | 2.9 | 0.0 | 40.0 |
| B4 | 45.0 | 5.3 | 1.6 | 0.0 | 37.9 |
| B2 | 25.2 | 2.1 | 0.2 | 0.7 | 22.1 |
| BD1 | 19.4 | 2.2 | 0.1 | 0.5 | 16.5 |
| BD0 | 22.4 | 5.0 | 0.1 | 0.3 | 16.9 |

## 11. Logic implementation

The SAR logic is synthesised, placed and routed by OpenROAD-flow-scripts on its ihp-sg13g2 platform (`make flow`, settings and constraints in `flow/sar_logic`). The flow loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together, repairs setup and hold against both after the clock tree is built, and times the routed block on its extracted parasitics with 5% early and late derates. The violations add the detailed router's DRC errors, the antenna nets after its repair, the slew, capacitance and fanout violations at the finish and the errors of the kit's KLayout minimal deck. The deck's 15 density rules are left out, because the macro's fill sets those densities.

The flow figures of the CI run of section 7 are listed below.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast, 5% derate | 0.536 ns (SAMPLE output at the slow corner) |
| Worst hold slack, slow and fast, 5% derate | 0.122 ns (a falling-edge register at the fast corner) |
| Violations | 0 |
| Placed cell area | 7004 um2 in 490 cells, besides fill |
| Core and die | 12418 um2 core, 148.6 x 148.6 um die |
| Run time | 96 s on two threads |

## 12. Verification

The sign-off tool `signoff` runs every testbench of `signoff/escmerge.toml` at the four corners of section 3, with the mismatch samples that a row names, and judges each figure against the locked limits, which `signoff/escmerge.limits.toml` holds as an exact copy. The drawn array has a configuration of its own, `signoff/cap_array.toml` (kind analog, corners tt, slow_cold and fast_hot), which requires zero DRC errors and an LVS match and holds its rows on the extracted array alone. The project measures two layout rules itself as well, LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR), with `tools/check_layout_rules.py`, which the layout rules document describes.

Every whole-converter testbench feeds the inputs through 1 kohm, VREF through 100 ohm, VCM through 1 kohm and CLK through 50 ohm with 200 ps edges, and runs at reltol 1e-4. The testbenches are listed below.

| Testbench | What it runs |
|---|---|
| convert | Whole converter, -0.25, +0.01 and +0.25 V, then +0.25 V at a common mode 50 mV above VCM. Prints the code error against the ideal 2 Vpp line, the settled error of C128's bottom plate and the VCM deviation at every latch edge. |
| dc10 | Whole converter, the eight DC inputs of 90% of full scale in alternating order (-0.9, +0.9, -0.64, +0.64 V and so on), so every conversion follows a jump across the range. Best-fit INL, offset and gain error, then the model's blocks and the model on the same inputs (agreement). |
| dc8, dc10_2msps | The same set in 8-bit mode and at 2 MS/s, best-fit INL. A run that stops on a time step too small is repeated once with its step under 0.5 ns and says so (dc10 and dc_768 as well). |
| dc_mid | Whole converter, eight DC inputs 0.6 LSB apart through mid-scale at trim code 4, counting neighbours whose codes fall back or skip a code |
| dc_768 | The model's blocks and production trim at the corner, then the whole converter at the words chosen, eight DC inputs 1.4 mV apart through codes 767/768, counting neighbours whose codes fall back or skip a code |
| sfdr | Switch pair loaded by both arrays, 31/64 fs tone, 64 held samples, and the stress margin for inputs from -0.1 V to VDD |
| noise | .noise on the preamp at its decision point, whole-band output noise over the low-frequency gain, plus the latch's kT/C over its DP capacitance through that gain. ngspice has no periodic noise analysis, so this is an estimate. |
| offset | Offset of preamp and latch at 0.25 and 0.55 V common mode, and the preamp's threshold approached from both sides with the loop gain of its load, five mismatch samples at every corner |
| power | Whole converter, eight conversions, power per source with VCM by the magnitude of its current |
| hold | Droop of a held top plate over a conversion near each end and at mid-scale after step 2, and with the voltages that the sequence puts across the open switch near an end (the L side 0.48 V above a 0.05 V input, and 25 mV below ground above a -0.05 V input) |
| startup | First conversion after reset from an uncharged start |
| settle | Both arrays and drivers, steps 2 to 4, residue at the latch edge against the settled value of a second run with VCM held at its source, VREF and VCM loaded, and each move's unsettled part as a fraction of the move. Ten mismatch samples at slow_cold. |
| ramp | The model's blocks at the corner, then the model at trim code 4: a tester ramp of 256 hits per code (missing codes, DNL, INL, full scale), each comparison's threshold error, and the letter's merging order on the extracted Cp |
| trim | The model's blocks at the corner and mismatch seed and the weights deck on the nominal array at typ, then the production trim of section 6 at VCM = 0.5000 V with the noiseless DNL at the written words, and the whole trim again at VCM = 0.4995 and 0.5005 V. 20 seeds at slow_cold, slow_hot and fast_hot. |
| logic | Verilator testbench against the threshold equations, and the Icarus reset test |
| flow | The SAR logic through the OpenROAD flow to routing and the KLayout deck (section 11) |
| weights (cap_array) | The extracted array alone at trim code 4, weight errors of C128 to C4 against the binary ratio, the unit and the top node's own load, ten mismatch samples at each corner |
| carry (cap_array) | The extracted array alone at trim code 4, each plate against the sum of every plate below it with D0, ten mismatch samples at each corner |
| merge (cap_array) | Two extracted arrays loaded with 22 fF each, the H side's plates stepped from VCM to ground while the sub-DAC is split, then MERGE; the H side's top-plate step less the L side's |

The planted faults are listed below. Each is a patch that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| logic_c2_d1_swapped | C2 and D1 move by each other's decision | logic_bench |
| preamp_load_swapped | The preamp's diode and cross-coupled load widths swapped | preamp_hysteresis |
| model_c64_unit_on_c32 | One unit of C64 wired to the C32 plate, in layout and netlist alike | untrimmed_missing_codes, on the model |
| layout_c64_unit_on_c128 | One C64 unit on the C128 track of the drawing | LVS of the array |
| layout_merge_gates_swapped | The merging switch's two gate lines swapped, in layout and netlist alike | carry_error of the array |

The corner crossings that the locked corners leave out run outside sign-off with `make crossings` from `bench/crossings.toml`, and their results are in the corner crossings document. The production trim at 40 seeds runs with `make trim-seeds`, and its results are in the document on the trim over many seeds.

## 13. Limits not met and open items

The limits below are not met. `signoff/pending` lists them with their reasons, and the sign-off run ends in SIGNOFF OPEN while any stands.

| Row | Limit | Best or worst figure | Reason |
|---|---|---|---|
| stress_margin | at least 0 V | -0.69 V at slow_hot, -0.76 V at fast_hot, -0.83 V at the crossing ff_cold_high (ff, 1.32 V, -40 C, `make crossings` on 0cfee2f) | The sampling switch's cascoded gate pull-down sees 1.8 to 2.1 V for about 100 ps at turn-off. Six versions were tried, as the design failure note on the switch's discharge stress records. |
| trim_sndr_59 (stretch) | at least 59 dB | 58.15 dB at fast_hot seed 10, 17 of 60 samples below (13 of them at fast_hot) | Comparator noise of 274 to 329 uV rms (estimate) is the largest term after quantization. The INL after trim is largest at fast_hot (0.51 to 0.76 LSB), where the hold leakage and the VCM sag are largest too. The solver weighs the DNL alone, and where it writes (5, 4) the INL after trim rises (section 8). |
| DNL after trim at fast_hot with VCM at 0.4995 V | at most 0.5 LSB | 0.518 LSB at fast_hot seed 18, over at seeds 13, 15 and 18 of 20 | The VCM sag of up to 0.31 mV at fast_hot adds to the error at the pin, and no trim word undoes a VCM error. The pin table's VCM window is narrowed to VREF/2 to 0.5 mV above it (section 7). |

The rows below are met in sign-off with little to spare, or miss on mismatch seeds that sign-off does not run.

| Row | Limit | Figure | Reason |
|---|---|---|---|
| trim_dnl_vcm_high | at most 0.5 LSB | 0.498 LSB at slow_hot seed 18 in sign-off, 0.508 LSB at slow_hot seed 25 of 40 (`make trim-seeds`, model) | A VCM error of 0.5 mV moves codes 256 and 768 by 0.25 LSB, which no trim word undoes, and codes 255 and 767 already differ by up to 0.2 LSB. About 0.4 LSB noiseless is the floor here, and the tester's noise adds the rest. |
| model_agreement | at most 1 LSB | 1 LSB at slow_hot | Two inputs lay 0.02 LSB from a transition of the model. |
| carry_error | at most 0.2 LSB | 0.172 LSB at tt seed 5 | C32 to C8 still read 0.08 to 0.10 LSB light with nominal devices, from the wiring of C4 and the sub-DAC, and the draw adds up to 0.07 LSB. |

The items below were not run or not built, and no figure in this datasheet stands for them.

- The model is compared with the transistors on the eight DC inputs of dc10 only. Its top-node charge grid is 0.1 V, it takes the mean of both sides' charge tables and the comparator noise as the .noise estimate, and it does not carry the merging switch's charge when the sub-DAC splits.
- Mismatch of the array and comparator inside the whole converter on transistors is not run. It runs on the model (trim rows), on the array alone (weight_error, carry_error) and on the drivers and arrays (settle_residue_mismatch, settle_fraction).
- The DC-input sets and power are not run at the corner crossings, and no transistor linearity record holds more than eight DC inputs.
- The trim testbench runs VCM at 0.4995, 0.5000 and 0.5005 V only, and the trim over 40 seeds (`make trim-seeds`) has not been run at fast_hot.
- The flow's own LVS and any timing of the routed logic at 32 MHz are not run. The routed logic's metal density is left to the macro's fill.
- CPU time runs over the budget of the architecture in places. In the CI run of section 7, with all eight cores busy, one trim sample took 31 to 49 s, of which its ngspice runs took 20 to 36 s of CPU, against 20 s with the model. convert (123 to 158 s against 1 min), dc10_2msps (190 to 215 s against 2 min), power (241 s against 3 min) and dc10 (up to 281 s against 4 min) ran over their budgets. The whole `.ci/run` took 23.6 minutes on 8 cores (169 CPU-minutes), with 60 trim samples.
