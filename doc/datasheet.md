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
| VCM | input | 0.5 V reference, 1 kohm source or lower, equal to VREF/2 within 0.5 mV |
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
| VCM | 0.5 V through 1 kohm, 2.95 pF on chip, no outside decoupling |
| Input | each pin through 1 kohm, common mode VCM plus or minus 50 mV |
| CLK | 16 MHz, 200 ps edges through 50 ohm |
| Full scale | plus or minus alpha VREF, alpha 0.963 to 0.968 (section 7) |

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

C128 and C64 of both arrays carry a bank of three cap_cmim elements of about 0.30, 0.56 and 1.0 Cu (extracted at typ), and each is drawn one unit short, so code 4 is nominal. A disabled element keeps its bottom plate at ground and adds only to the top node. TRIM128 and TRIM64 each drive the banks of their capacitor on both sides, because a code-density test cannot tell the two sides' words apart. The trim corrects the systematic error of C128 and C64 against the smaller capacitors, which the extracted wiring sets, and the random error of a part.

The trim is run on the tester as follows.

1. Set TRIM128 = TRIM64 = 4 and discard the first conversion.
2. Convert a slow differential ramp from -1.02 to +1.02 V with at least 256 hits per code, and build the code-density histogram of 1024 codes.
3. Refuse the part if the histogram holds a code from 1 to 1022 with no hit (a missing code, which is how two transitions in the wrong order appear) or no hit at code 0 or 1023 (a ramp that did not reach full scale).
4. Fit the transition levels by least squares to the switching sequence of both halves of the range, and predict the largest |DNL| for each of the 64 pairs of words from the extracted element values.
5. Write the pair with the smallest predicted largest |DNL|. Predictions within 0.001 LSB count as equal, and among equal pairs the one with the smaller |DNL| on the codes the words move wins, then the one nearest code 4, then the lower TRIM128 and the lower TRIM64.
6. Discard the first conversion after the write, then measure the histogram again for the DNL after trim.
7. Convert a coherent sine of 4093 cycles in 8192 samples (499.6 kHz at 1 MS/s), set 0.5 dB below the end transitions that the histogram measured and centred between them, and take SNDR from its spectrum with a rectangular window, DC excluded. The sine record must hold no end code.

A trim word must not change during a conversion. The procedure is `model/trim.py`, and its pytest cases cover converters with known weight errors of both signs on both sides, swapped and truncated histograms, noise at 256 hits per code and a clipping tone.

## 7. Electrical characteristics

Every figure in this section comes from one clean-clone run of `.ci/run` on commit 79f3c15 (`signoff run` on `signoff/escmerge.toml` and `signoff/cap_array.toml`), at the four corners of section 3 unless a row names fewer. The source column says whether a figure comes from the transistors with the extracted array (extracted), from the transistor schematics of blocks that are not drawn (schematic), from the model of section 9, or from the logic flow.

The rows of the specification are listed below with their worst figure.

| Row | Limit | Worst figure | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| convert_typ, three DC inputs, error to the ideal 2 Vpp line | at most 16 LSB | 4.5 LSB | typ | typ only | extracted |
| convert, the same at every corner | at most 16 LSB | 5.5 LSB | fast_hot | 4.5 to 5.5 | extracted |
| dc10_inl, eight DC inputs over 90% of full scale, from the best-fit line | at most 3 LSB | 0.584 LSB | slow_cold | 0.405 to 0.584 | extracted |
| dc10_offset (reported) | none | 0 LSB | every corner | 0 | extracted |
| dc10_gain (reported) | none | 19.7 LSB | fast_hot | 16.2 to 19.7 (17.6 at typ) | extracted |
| dc8_inl, the same in 8-bit mode, in 8-bit LSB | at most 1 LSB | 0.583 LSB | slow_cold | 0.405 to 0.583 | extracted |
| model_agreement, model against transistors on the DC-input set | at most 1 LSB | 0 LSB | every corner | 0 | model and extracted |
| dc10_2msps (stretch), the DC-input set at 2 MS/s | at most 3 LSB | 1.083 LSB | slow_cold | 0.405 to 1.083 | extracted |
| switch_sfdr, switch pair on the arrays, 64 coherent samples | at least 70 dB | 78.5 dB | slow_cold | 78.5 to 98.7 | schematic switch, extracted array |
| comparator_noise, input-referred, estimated | at most 400 uV rms | 329 uV rms | slow_hot | 274 to 329 | schematic, .noise estimate |
| power, analog, VREF and VCM included | at most 80 uW | 21.7 uW | typ | typ only | extracted |
| trim_sndr, after trim, 20 seeds | at least 57 dB | 58.61 dB | slow_hot seed 8 | 58.61 to 59.97 | model |
| trim_dnl, largest DNL after trim, 20 seeds | at most 0.5 LSB | 0.494 LSB | slow_cold seed 13 | 0.212 to 0.494 | model |
| trim_sndr_59 (stretch) | at least 59 dB | 58.61 dB | slow_hot seed 8 | 26 of 40 below 59 dB | model |
| logic_bench, self-checking testbench | 0 failures | 0 | typ | | logic |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | typ | | logic |
| flow_setup_slack, slow and fast with 5% derate | at least 0 ns | 0.536 ns | slow | | logic flow, routed |
| flow_hold_slack, slow and fast with 5% derate | at least 0 ns | 0.122 ns | fast | | logic flow, routed |
| flow_violations, routing, DRC and antenna | 0 | 0 | | | logic flow, routed |
| flow_area (reported) | none | 7004 um2 placed | | | logic flow |

The trim rows run at slow_cold and slow_hot, with mismatch on the array, the switches and the comparator at each of 20 fixed seeds. Over the 40 samples the sine read -0.51 dBFS in codes (against a sine of 512 codes peak), no sample held an end code, the full scale read plus or minus 0.963 to 0.976 V, and the trim chose (6, 5) in 30 samples, (5, 4) in 7 and (4, 4) in 3. The largest DNL before trim read 0.28 to 0.50 LSB, and the largest INL after trim 0.42 to 0.70 LSB (endpoint). The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise testbench takes the preamp's whole-band output noise at its decision point over its low-frequency gain and adds the latch's kT/C over its integrating capacitance through that gain.

The project's own rows on the whole converter and its blocks are listed below.

| Row | Limit | Worst figure | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| settle_residue, DAC residue at the latch edge | at most 0.25 LSB | 0.111 LSB | fast_hot | 0.010 to 0.111 | schematic drivers, extracted array |
| convert_cm, +0.25 V at a common mode 50 mV above VCM | at most 16 LSB | 5.5 LSB | fast_hot | 4.5 to 5.5 | extracted |
| order_mid, 0.6 LSB steps through mid-scale at trim code 4 | 0 order errors | 0 | every corner | 0 | extracted |
| order_768, 0.7 LSB steps through code 768 at the trimmed words | 0 order errors | 0 | every corner | 0, at words (6, 5) | model trim, then extracted |
| vcm_deviation, at every latch edge | at most 0.5 mV | 0.248 mV | fast_hot | 0.049 to 0.248 | extracted |
| hold_droop, near each end and at mid-scale after step 2 | at most 0.25 LSB | 0.170 LSB | fast_hot | 0.003 to 0.170 | schematic switch, extracted array |
| hold_droop_cold, ff, 1.32 V, -40 C | at most 0.25 LSB | 0.004 LSB | ff, -40 C | | schematic switch, extracted array |
| convert_cold, ff, 1.32 V, -40 C | at most 16 LSB | 5.5 LSB | ff, -40 C | | extracted |
| untrimmed_missing_codes, tester ramp at trim code 4 | 0 | 0 | every corner | 0 | model |
| untrimmed_dnl (reported) | none | 0.444 LSB | typ | 0.365 to 0.444 | model |
| threshold_error (reported), the split's worst comparison at full scale | none | 0.301 LSB | fast_hot | 0.259 to 0.301 | model, linear node |
| stress_margin, supply less the largest device voltage of the switch | at least 0 V | -0.757 V | fast_hot | -0.757 to -0.692 | schematic |
| offset_cm_shift, 0.25 to 0.55 V common mode, 5 seeds | at most 0.5 mV | 0.107 mV | slow_cold | 0.010 to 0.107 | schematic |
| preamp_loop_gain, 5 seeds a corner | at most 1 | 0.478 | slow_cold | 0.392 to 0.478 | schematic |
| preamp_hysteresis, 5 seeds a corner | at most 0.01 mV | 0 | every corner | 0 | schematic |
| offset_lo, offset_hi (reported), 5 seeds a corner | none | -5.16 mV | | -5.16 to 3.22 | schematic |
| startup_convert, first conversion after reset | at most 16 LSB | 5.9 LSB | fast_hot | 4.9 to 5.9 | extracted |
| startup_drdy, DRDY before a full track | 0 | 0 | every corner | 0 | extracted |

The array's own configuration (corners tt, slow_cold and fast_hot) passes DRC with no error and LVS with a match, and holds the two rows below on the extracted array alone.

| Row | Limit | Worst figure | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| weight_error, C128 to C4 against the binary ratio at trim code 4, 10 seeds | at most 0.5 LSB | 0.157 LSB | tt | 0.077 to 0.157 | extracted |
| merge_step, top-plate step at the merge, H side less L side | at most 0.25 LSB | 0.128 LSB | fast_hot | 0.093 to 0.128 | extracted |

The full scale is plus or minus alpha VREF. The top node carries 73 fF outside the moving capacitance at typ (the array's own wiring and disabled trim elements, the preamp, the switch and the top-level wiring, from the model's weights and charge decks), so alpha = 0.965 at typ and 0.963 to 0.968 over the corners. dc10's gain error of 17.6 LSB at typ gives the same alpha from the transistors.

## 8. Curves

The curves below come from the trim testbench's record of slow_hot seed 8, the sample with the lowest SNDR after trim in the CI run of section 7 (`make trim-plots`, `tools/plot_trim.py`). They are model figures. The first figure gives the transfer through code 768 and the DNL and INL over every code before trim (trim code 4) and after it, from the tester's histograms.

![linearity before and after trim](trim_linearity.png)

The second figure gives the spectrum of the coherent sine after trim, 4093 cycles in 8192 samples.

![spectrum after trim](trim_spectrum.png)

## 9. Model

The model (`model/converter.py`) repeats a conversion in charge. Each side keeps the charge of its top node as sampled, and after every plate move solves

    sum_k C_k (V - B_k) + C_fixed V + Qx(V, V_other) = Q

for the node voltage V, where C_k is the capacitance of plate k to the top node, B_k its bottom-plate level and Qx the charge of the switch, preamp and wiring outside the array. From the end of track until the merge the sub-DAC is a node of its own, coupled to every bottom plate and to the main top node as extracted. The model is vectorised with NumPy, and a million conversions take about 7 s of CPU on one thread.

Each term and the block simulation it comes from are listed below. Every command testbench that uses the model (dc10, dc_768, ramp and trim) runs these seven short decks itself at its own corner and mismatch seed, through the header and netlist that signoff gives it, in 17 to 32 s of ngspice CPU in the CI run of section 7. Nothing is shared between testbenches or kept between runs.

| Term | How the model carries it | Deck |
|---|---|---|
| Capacitor weights | C_k of each plate and side, the trim elements, the split sub-DAC's couplings and both nodes' fixed capacitance, from AC on the top and sub-DAC nodes at trim codes 0, 1, 2 and 4 | weights, extracted array |
| Top node's charge | Qx against both top-node voltages on a 0.1 V grid from -0.2 to 1.2 V, from a transient walk of the grid less the DC current, the mean of both sides | charge, schematic switch, preamp and latch |
| Sampling-switch distortion | The held value lags a moving input by (1 kohm + Ron(vin)) times the node capacitance | switch, Ron against the input |
| Charge at opening | Charge that the opening switch leaves on the node, against the input | switch |
| Hold leakage | Current into the held node against input and node voltage, integrated between latch edges | switch, DC sweep with the switch open |
| kT/C | Each side's sampled value carries noise of kT/C of its whole node | equation |
| Comparator offset | Offset at 0.25 and 0.55 V common mode, taken at the common mode of each comparison | offset, binary search to 20 uV |
| Comparator noise | Gaussian noise on each decision, of the noise testbench's estimate | noise, .noise estimate |
| Settling residue | The fraction of each move still to settle at the next latch edge, for steps 2 to 4, and C64's fraction for the smaller moves | settle, both arrays and all drivers |
| VCM sag | 1 kohm times the current that the off VCM switches draw with their plates at ground or VREF, on every plate still at VCM | vcm_leak, DC |

The model's noise figures (kT/C and comparator) are drawn from a seeded generator, so a sample repeats. ngspice devices are silent in transient, so the transistor testbenches are noiseless, and the model is compared with them without noise.

The model was compared with the transistors on the DC-input set of dc10 (eight inputs from -0.9 to +0.9 V). It read the transistors' code for every input at every corner in the CI run of section 7 (model_agreement 0). dc10 also prints how near each input lies to a transition of the model, which was 0.05 to 0.45 LSB, so a model error of that size would have shown. The model has not been compared with the transistors on any other record.

The ramp testbench repeats the letter's merging order on the same node. In the letter the comparator node holds a 2 Cu main DAC, and sub-DACs of 2 to 128 Cu join it one before each of comparisons 3 to 9. A comparison on C_conn with a fixed Cp sees its threshold at C_conn / (C_conn + Cp) of its value instead of C_all / (C_all + Cp). The table below compares the two orders on the extracted Cp of 73 fF (9.2 Cu) at typ, in the CI run of section 7, on a linear node.

| Figure | Order built here | Letter's order |
|---|---|---|
| Threshold error of the worst comparison at full scale | 0.28 LSB (comparison 2) | 417 LSB (comparison 2) |
| Codes reached by a ramp of 262144 inputs | 1024 | 64 |

The sub-DAC here takes only the step 2 level (decision 1) while it is split, so the split changes no code and costs 0.1 LSB at the merge (merge_step). A redundant step that would let the sub-DAC stay split through later comparisons is later work.

## 10. Layout

The array is drawn by `tools/draw_cap_array.py` (`make layout`) as one cell of 86.9 x 89.5 um, shown in the figure below (`make layout-plot`, from the drawn GDS). Each row and its point mirror hold the same capacitor, so every centroid lies at the array's centre, and the sub-DAC is a 2 x 2 block at the centre. A ring of 68 shorted dummy units surrounds the 254 units. Top plates join on 2.0 um TopMetal1 stripes. Bottom plates leave on Metal4 tracks under their own row to nine Metal3 buses. The trim banks and the MERGE buffer sit in one device row below the array with their substrate and well ties, and the merging switch sits under the sub-DAC. The drawn array passes the kit's DRC with no error and matches its netlist in LVS, and its extracted netlist, capacitance only, replaces the schematic in every testbench.

![cap_array layout](cap_array.png)

The leaf blocks are listed below with the sizes that set their performance.

| Cell | Contents |
|---|---|
| sample_switch | Bootstrapped NMOS switch of 0.65/0.13 um with a 216 fF boost capacitor, cascoded gate pull-down |
| cap_array | 254 units of 2.2 x 2.2 um cap_cmim at a 4.0 um pitch (7.9 fF each with their extracted wiring at typ), C128 and C64 one unit short, MERGE buffer, merging transmission gate of 0.3/0.6 um |
| trim_bank | 0.30, 0.56 and 1.0 Cu elements (1.15, 1.6 and 2.2 um), a disabled element held at ground |
| plate_driver | Break-before-make decode of 15 devices, 4 um PMOS to VREF, 2 um NMOS to ground, NMOS of 0.2 um length to VCM whose width follows its capacitor (8 um for C128 down to 0.3 um) |
| preamp | PMOS pair of 10/0.2 um, resistor-biased tail, diode loads with cross-coupled pair, gain about 6 |
| latch | PMOS-input StrongARM with a NAND SR stage |
| sar_logic | Period counter, plate control registers and result register |

No block needs a start-up circuit. The preamp's tail current is set by a resistor through a plain mirror with no self-biased loop, and its cross-coupled load keeps a loop gain under one (preamp_loop_gain), so the preamp has one operating point. The latch resets every clock period, and the logic and the switch's boost capacitor start from reset.

The extracted loads of the array at tt are listed below (pex of `signoff run signoff/cap_array.toml` on commit 3307edc, nominal extraction, before the merging switch was narrowed to 0.3/0.6 um).

| Net | Wiring in all (fF) | To VSS and VDD | To TOP | To other bottom plates |
|---|---|---|---|---|
| TOP | 125.5 | 32.9 | | 87.3 |
| sub-DAC node | 6.7 | 1.2 | 3.0 | 2.4 |
| B128 | 192.3 | 61.1 | 43.5 | 83.1 |
| B64 | 147.1 | 24.8 | 22.1 | 86.8 |
| B32 | 54.8 | 9.9 | 11.0 | 33.4 |
| B16 | 51.3 | 6.8 | 5.6 | 38.7 |
| B8 | 49.3 | 3.2 | 3.0 | 42.8 |
| B4 | 51.9 | 4.5 | 1.5 | 45.5 |
| B2 | 35.8 | 2.3 | 0.2 | 32.5 |
| BD1 | 18.9 | 2.1 | 0.1 | 16.2 |
| BD0 | 18.7 | 5.4 | 0.2 | 12.7 |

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
| Run time | 108 s on two threads |

## 12. Limits not met and open items

The limits below are not met. `signoff/pending` lists them with their reasons, and the sign-off run ends in SIGNOFF OPEN while any stands.

| Row | Limit | Best or worst figure | Reason |
|---|---|---|---|
| stress_margin | at least 0 V | -0.69 V at slow_hot, -0.76 V at fast_hot, -0.83 V at the crossing ff, 1.32 V, -40 C | The sampling switch's cascoded gate pull-down sees 1.8 to 2.1 V for about 100 ps at turn-off. Six versions were tried, as the design failure note on the switch's discharge stress records. |
| trim_sndr_59 (stretch) | at least 59 dB | 58.61 dB at slow_hot seed 8, 26 of 40 samples below | Comparator noise of 274 to 329 uV rms (estimate) is the largest term after quantization. |

The items below were not run or not built, and no figure in this datasheet stands for them.

- The planted fault with the merging switch's gates swapped, which the design review names for R30, is not built. The planted faults that stand are the logic's C2 and D1 swapped (logic_bench), the preamp's load widths swapped (preamp_hysteresis), a C64 unit on the C128 track of the layout (LVS) and a C64 unit wired to the C32 plate in layout and netlist alike (untrimmed_missing_codes, on the model).
- The model is compared with the transistors on the eight DC inputs of dc10 only. Its top-node charge grid is 0.1 V, and it takes the mean of both sides' charge tables, the residue of C64 for the moves of C32 to D1, and the comparator noise as the .noise estimate.
- Mismatch of the array and comparator inside the whole converter on transistors is not run. It runs on the model (trim rows) and on the array alone (weight_error).
- The DC-input sets and power are not run at the corner crossings, and no transistor linearity record holds more than eight DC inputs.
- The flow's own LVS and any timing of the routed logic at 32 MHz are not run. The routed logic's metal density is left to the macro's fill.
- CPU time runs over the budget of the architecture in places. In the CI run of section 7, with all eight cores busy, the ngspice runs of one trim sample took 17 to 32 s of CPU (22.7 s on average) against 20 s with the model, and convert (123 to 130 s against 1 min), dc10_2msps (204 to 251 s against 2 min), power (278 s against 3 min), sfdr at slow_cold (223 s against 3 min) and dc10 and dc8 at some corners (up to 275 and 254 s against 4 min) ran over their budgets. The whole `.ci/run` took 20.6 minutes on 8 cores (147 CPU-minutes).
