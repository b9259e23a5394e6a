# escmerge

escmerge is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 for a general-purpose microcontroller. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C), takes VREF = 1.0 V and VCM = 0.5 V from outside through their source impedance, and converts a differential input of nominally 2 Vpp. A static pin selects 10-bit or 8-bit conversions.

The converter uses merged sub-DAC switching with a dummy LSB capacitor, after the letter "Variable resolution SAR ADC architecture with 99.6% reduction in switching energy over conventional scheme" (IEICE Electronics Express, vol. 12, no. 5). The first two comparisons switch no capacitor from VREF. Each array is split into a main DAC of 252 Cu and a sub-DAC of 4 Cu. The sub-DAC is split from the top plate when tracking ends, takes its step 2 level from decision 1 with the rest of its side, and merges before the third comparison. Every later move raises the comparator node that was found lower, so the common mode returns toward VCM.

The analog blocks are hand-written SPICE subcircuits on sg13_lv MOS and cap_cmim. The DAC array (cap_array, with its two trim banks, the MERGE buffer and the merging switch) is drawn, and every testbench simulates its extracted netlist, capacitance only. The other blocks are simulated from the schematic with estimated junction and wire loads. The conversion control is synthesisable SystemVerilog, run inside ngspice through d_cosim and Verilator.

## 1. Block diagram

The signal path and the control are shown below. Each side has its own switch, array and nine plate drivers, and one comparator compares the two top plates.

```
             VREF  VCM (both through the pins, 3 pF on-chip VCM decoupling)
               |    |
INP --[sample_switch]--TOPP--[cap_array P: 128 64 32 16 8 4 | 2 1 1 + trim]--[9 x plate_driver]<--+
                        |                                                                       |
                        +--[preamp]--[latch]--CMPP/CMPN--> [sar_logic, d_cosim] --plate codes---+
                        |                                   ^    |    |
INN --[sample_switch]--TOPN--[cap_array N: same]--[9 x plate_driver]<--+    |
                                                            |    |    +--> DOUT[9:0], DRDY
CLK, RST_N, RES8 -------------------------------------------+    +--> SAMPLE, MERGE
TRIM128[2:0], TRIM64[2:0] --> trim banks of both arrays
```

## 2. Results

The figures below come from one clean-clone run of `.ci/run` on commit 3307edc (`signoff run signoff/escmerge.toml` and `signoff run signoff/cap_array.toml`) at the four corners of the locked limits: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V, 105 C). Every converter figure comes from the extracted DAC array with the schematics of the other blocks, and sfdr, hold and settle hold the extracted array too. No figure comes from a model. Rows marked with a plus are the project's own.

| Row | Limit | Worst figure | Over the corners | Status |
|---|---|---|---|---|
| convert_typ | at most 16 LSB | 4.5 LSB at typ | typ only | met |
| convert | at most 16 LSB | 5.5 LSB at fast_hot | 4.5 to 5.5 | met |
| dc10_inl (eight DC inputs) | at most 3 LSB | 0.584 LSB at slow_cold | 0.405 to 0.584 | met |
| dc10_offset (stretch) | none | 0 LSB | 0 at every corner | measured |
| dc10_gain (stretch) | none | 19.7 LSB at fast_hot | 16.2 to 19.7 (17.6 at typ) | measured |
| dc8_inl (eight DC inputs) | at most 1 LSB | 0.583 LSB at slow_cold | 0.405 to 0.583 | met |
| dc10_2msps (stretch) | at most 3 LSB | none at slow_cold and slow_hot | | not measured (time step too small) |
| model_agreement | at most 1 LSB | none | | not built (model) |
| switch_sfdr | at least 70 dB | 78.5 dB at slow_cold | 78.5 to 98.7 | met |
| comparator_noise | at most 400 uV rms | 329 uV rms at slow_hot | 274 to 329 | met (estimate, see noise) |
| power | at most 80 uW | 21.7 uW at typ | typ only | met |
| trim_sndr, trim_dnl, trim_sndr_59 | 57 dB, 0.5 LSB, 59 dB | none | | not built (model and trim) |
| logic_bench | 0 failures | 0 | typ only | met |
| logic_reset | 0 unknown outputs | 0 | typ only | met |
| flow_setup_slack | at least 0 ns | 0.536 ns at slow | worst of slow and fast | met |
| flow_hold_slack | at least 0 ns | 0.122 ns at fast | worst of slow and fast | met |
| flow_violations | 0 | 0 | one routed layout | met |
| flow_area (stretch) | none | 7004 um2 placed | one routed layout | measured |
| settle_residue + | at most 0.25 LSB | 0.111 LSB at fast_hot | 0.010 to 0.111 | met |
| convert_cm + | at most 16 LSB | 5.5 LSB at fast_hot | 4.5 to 5.5 | met |
| order_mid + | 0 order errors | 0 | 0 at every corner | met |
| order_768 + | 0 order errors | 1 at typ | 0 to 1 | not met (before trim) |
| vcm_deviation + | at most 0.5 mV | 0.248 mV at fast_hot | 0.049 to 0.248 | met |
| hold_droop + | at most 0.25 LSB | 0.170 LSB at fast_hot | 0.003 to 0.170 | met |
| hold_droop_cold + | at most 0.25 LSB | 0.004 LSB | ff, 1.32 V, -40 C only | met |
| convert_cold + | at most 16 LSB | 5.5 LSB | ff, 1.32 V, -40 C only | met |
| stress_margin + | at least 0 V | -0.757 V at fast_hot | -0.757 to -0.692 | not met |
| offset_cm_shift + | at most 0.5 mV | 0.107 mV at slow_cold | 0.010 to 0.107 (5 samples) | met |
| preamp_loop_gain + | at most 1 | 0.478 at slow_cold | 0.392 to 0.478 (5 samples a corner) | met |
| preamp_hysteresis + | at most 0.01 mV | 0 | 0 in every sample | met |
| offset_lo, offset_hi + (stretch) | none | -5.16 mV | -5.16 to 3.22 mV (5 samples a corner) | measured |
| startup_convert + | at most 16 LSB | 5.9 LSB at fast_hot | 4.9 to 5.9 | met |
| startup_drdy + | 0 | 0 | 0 at every corner | met |

The four flow rows come from a later `signoff sim signoff/escmerge.toml flow` run, not from that CI run.

The array's own configuration (corners tt, slow_cold and fast_hot) passes DRC with no error and LVS with a match, and holds two project rows on the extracted array alone.

| Row | Limit | Worst figure | Over the corners | Status |
|---|---|---|---|---|
| weight_error + | at most 0.5 LSB | 0.157 LSB at tt | 0.077 to 0.157 (10 samples at tt) | met |
| merge_step + | at most 0.25 LSB | 0.128 LSB at fast_hot | 0.093 to 0.128 | met |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise testbench takes the preamp's whole-band output noise at its decision point over its low-frequency gain and adds the latch's kT/C over its DP capacitance through that gain. The DC rows fit a line through eight inputs, so they do not show missing codes. The logic testbench and the fine-step rows order_mid and order_768 do.

The full scale is plus or minus alpha VREF, with alpha set by the top node's capacitance outside the moving array (Cp). On the extracted array the array's own load on the top node is 50 to 52 fF over the corners (weights testbench, the disabled trim elements of code 4 included). With the preamp's 22 fF and the switch's 0.8 fF, Cp is about 73 fF, and with the extracted unit of 7.96 fF at tt alpha = 2038 / (2038 + 73) = 0.965 by the equation. The measured gain error of dc10 at typ, 17.6 LSB, corresponds to alpha = 512 / (512 + 17.6) = 0.967, a full scale of plus or minus 0.967 V (0.963 to 0.969 V over the corners).

## 3. Pins

The macro pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground, analog and logic |
| VREF | input | 1.0 V reference, 100 ohm source or lower |
| VCM | input | 0.5 V reference, 1 kohm source or lower. It must equal VREF/2 within 0.5 mV (0.25 LSB). |
| INP, INN | input | Differential input, 0 to 1.0 V each. The input common mode must lie within VCM plus or minus 50 mV. |
| CLK | input | Conversion clock, 16 times the sample rate (16 MHz at 1 MS/s) |
| RST_N | input | Synchronous reset, active low |
| RES8 | input | High selects 8-bit conversions, registered at the start of each track |
| TRIM128[2:0], TRIM64[2:0] | input | Static trim words, each driving the bank of that capacitor on both sides. Code 4 is nominal. |
| DOUT[9:0] | output | Result, offset binary. In 8-bit mode the result is in DOUT[9:2] and DOUT[1:0] reads 0. |
| DRDY | output | High for one CLK period when DOUT is new |

The second comparison tests the input against VCM itself, so an error of VCM from VREF/2 moves the transitions near codes 256 and 768 by the whole of that error. A trim word must not change during a conversion, and the first result after a change is discarded.

## 4. Conversion sequence

A conversion takes 16 CLK periods. Period p starts at its rising edge R_p and has its falling edge F_p. The latch evaluates while CLK is high, and the logic registers each decision on the falling edge, so the drivers and the array settle in the low half. The H side is the side that was higher at the MSB decision.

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

A move raises the node that the comparator found lower. A capacitor of the H side returns from ground to VCM, and a capacitor of the L side goes from VCM to VREF. D0 moves only at F_5. In 8-bit mode comparisons 1 to 8 are made, C4 moves by decision 7, DOUT is registered at F_13 and DRDY is high from F_13 to F_14. The plate controls are two bits per capacitor (10 selects VREF, 01 ground, 00 VCM). The logic never sends the unused code 11, and the driver gives it to VREF alone, so no code turns two switches on together.

The letter merges each part of the sub-DAC only at its own bit. With a fixed parasitic on the comparator node that moves the second threshold by a large fraction of full scale, so the sub-DAC here is only 4 Cu, and it merges before comparison 3 so that every move after step 2 divides by the whole 256 Cu.

The split changes no code. Between the split at F_4 and the merge at F_6 the only plate move is step 2, which moves the main DAC and the sub-DAC of the H side alike, and the merge then moves the top plate only by the charge that the merging switch injects. The array's merge testbench reads 0.09 to 0.13 LSB for the H side's step less the L side's on the extracted array (merge_step). With a real Cp and no redundant step no other order works: a comparison made after a main-DAC move while the sub-DAC is still split sees that move 256/252 too large, 2 LSB for C128. A redundant step that would let the sub-DAC stay split through later comparisons is later work.

## 5. Blocks

The leaf blocks are listed below with the sizes that set their performance.

| Cell | Contents |
|---|---|
| sample_switch | Bootstrapped NMOS switch of 0.65/0.13 um with a 216 fF boost capacitor, cascoded gate pull-down |
| cap_array | 254 units of 2.2 x 2.2 um cap_cmim at a 4.0 um pitch (7.96 fF each with their extracted wiring at tt), C128 and C64 one unit short, a ring of 68 shorted dummies, MERGE buffer, merging transmission gate of 0.3/0.6 um |
| trim_bank | 0.29, 0.54 and 1 Cu elements (1.15, 1.6 and 2.2 um), a disabled element held at ground |
| plate_driver | Break-before-make decode of 15 devices, 4 um PMOS to VREF, 2 um NMOS to ground, NMOS of 0.2 um length to VCM whose width follows its capacitor (8 um for C128 down to 0.3 um) |
| preamp | PMOS pair of 10/0.2 um, resistor-biased tail, diode loads with cross-coupled pair, gain about 6 |
| latch | PMOS-input StrongARM with a NAND SR stage |
| sar_logic | Period counter, plate control registers and result register (rtl/sar_logic.sv) |

The comparator was sized at slow_cold first. Each preamp input adds about 22 fF to the top node (21 to 25 fF over the corners, from an AC run of the preamp alone), which costs 1.1 to 1.3% of gain. The rest of Cp is the drawn array's own load of 50 to 52 fF (extracted, the disabled trim elements of code 4 included) and the switch's own 0.8 fF.

No block needs a start-up circuit. The preamp's tail current is set by a resistor through a plain mirror with no self-biased loop, and its cross-coupled load keeps a loop gain under one (preamp_loop_gain), so the preamp has one operating point. The latch resets every clock period, and the logic and the switch's boost capacitor start from reset.

The array is drawn by `tools/draw_cap_array.py` (`make layout`) as one cell of 86.9 x 89.5 um, shown in the figure below (`make layout-plot`, from the drawn GDS). Each row and its point mirror hold the same capacitor, so every centroid lies at the array's centre, and the sub-DAC is a 2 x 2 block at the centre. Top plates join on 2.0 um TopMetal1 stripes. Bottom plates leave on Metal4 tracks under their own row to nine Metal3 buses. The trim banks and the MERGE buffer sit in one device row below the array with their substrate and well ties, and the merging switch sits under the sub-DAC, so the sub-DAC node carries 1.2 fF of fixed load against its 32 fF.

![cap_array layout](doc/cap_array.png)

The SAR logic is synthesised, placed and routed by OpenROAD-flow-scripts on its ihp-sg13g2 platform (`make flow`, with the settings and constraints in `flow/sar_logic`). The flow loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together, repairs setup and hold against both after the clock tree is built, and times the routed block on its extracted parasitics with 5% early and late derates. The constraints are listed in the table below.

| Constraint | Value | Reason |
|---|---|---|
| CLK | 62.5 ns (16 MHz) | Registers on both edges, so paths between edges have 31.25 ns |
| CMPP, CMPN | 0 to 5 ns after the rising edge | The latch decides while CLK is high and its SR stage holds to the next rising edge |
| RST_N, RES8 | 0 to 5 ns after the rising edge | Static pins, timed as register outputs |
| Outputs | settled 2 ns after the falling edge | The logic and drivers may take 3 ns of the half period |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | |
| Input driver, output load | sg13g2_buf_1, 10 fF | |

The routed block is 148.6 x 148.6 um with a core of 12418 um2, and holds 490 cells of 7004 um2 (63 registers, 95 clock buffers and inverters) besides fill. The whole flow takes about 100 s on two threads.

The extracted loads of the array at tt are listed below (pex of `signoff run signoff/cap_array.toml`, nominal extraction, before the merging switch was narrowed).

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

## 6. Verification and sign-off

The project's sign-off tool is `signoff`, which this project needs and does not contain. It runs every testbench of `signoff/escmerge.toml` at the corners of the locked limits, which `signoff/escmerge.limits.toml` holds as an exact copy, and judges each figure. Only SIGNOFF PASS is signed off. While parts of the specification are not built, the run ends in SIGNOFF OPEN, and `signoff/pending` lists every row, cell and planted fault that is not met or not built, with its reason.

On a fresh machine with the tools below, two commands do the set-up. The first runs the main job and the second passes the tests.

    make signoff
    make test

Both first make a Python venv in `build/venv` with the packages of `requirements.txt` and build the d_cosim library from the RTL. `make signoff` then draws the array and runs `signoff run signoff/escmerge.toml`, and `make test` runs the pytest cases of the measurement scripts and the logic testbenches. `.ci/run` installs what it uses, draws the array, runs the project's own check of two layout rules on it (`make layout-rules`), runs `make test` and then `signoff run` on every configuration in `signoff/`, and logs the elapsed and CPU time of each testbench run.

The drawn array has a configuration of its own, `signoff/cap_array.toml` (kind analog, corners tt, slow_cold and fast_hot), which requires zero DRC errors and an LVS match and holds two rows on the array alone. It has no locked limits file, so weight_error and merge_step are the project's own rows. LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) are also measured by `tools/check_layout_rules.py`, which the layout rules document describes.

The corner crossings run outside sign-off with `make crossings` from `bench/crossings.toml`, which adds five corners to the sign-off configuration. Their results are in the corner crossings document (`doc/crossings.rst`).

The testbenches are listed below. Each feeds the inputs through 1 kohm, VREF through 100 ohm, VCM through 1 kohm and CLK through 50 ohm with 200 ps edges.

| Testbench | What it runs |
|---|---|
| convert | Whole converter, -0.25, +0.01 and +0.25 V, then +0.25 V at a common mode 50 mV above VCM. Prints the code error against the ideal 2 Vpp line, the settled error of C128's bottom plate and the VCM deviation at every latch edge. |
| dc10, dc8, dc10_2msps | Whole converter, eight DC inputs over 90% of full scale, best-fit INL, offset and gain error |
| dc_mid, dc_768 | Whole converter, eight DC inputs in fine steps (0.6 LSB through mid-scale, 1.4 mV through codes 767/768), counting neighbours whose codes fall back or skip a code |
| sfdr | Switch pair loaded by both arrays, 31/64 fs tone, 64 held samples, and the stress margin for inputs from -0.1 V to VDD |
| noise | .noise on the preamp at its decision point, whole-band output noise over the low-frequency gain, plus the latch's kT/C over its DP capacitance through that gain. ngspice has no periodic noise analysis, so this is an estimate. |
| offset | Offset of preamp and latch at 0.25 and 0.55 V common mode, and the preamp's threshold approached from both sides with the loop gain of its load, five mismatch samples at every corner |
| power | Whole converter, eight conversions, power per source with VCM by the magnitude of its current |
| hold | Droop of a held top plate near each end and at mid-scale after step 2 |
| startup | First conversion after reset from an uncharged start |
| settle | Both arrays and drivers, residue at the latch edge against the settled value of a second run with VCM held at its source, VREF and VCM loaded |
| weights (cap_array) | The extracted array alone at trim code 4, weight errors of C128 to C4 against the binary ratio, the unit and the top node's own load, ten mismatch samples at tt |
| merge (cap_array) | Two extracted arrays loaded with 22 fF each, the H side's plates stepped from VCM to ground while the sub-DAC is split, then MERGE; the H side's top-plate step less the L side's |
| logic | Verilator testbench against the threshold equations, and the Icarus reset test |
| flow | The SAR logic through the OpenROAD flow to routing and the KLayout deck. Prints the worst setup and hold slack over the slow and fast corners, the violations and the placed cell area. The violations add the detailed router's DRC errors, the antenna nets after its repair, the max slew, capacitance and fanout violations at the finish and the KLayout minimal deck's errors. The deck's 15 density rules are left out, because the macro's fill sets those densities. |

## 7. Tools

The project needs `signoff`, ngspice 45 with d_cosim and its vlnggen script, Verilator 5, Icarus Verilog 12 or later, Yosys, KLayout with the PDK's klayout folder (SG13_dev PCells) for the array script, Magic and Netgen (which signoff runs for LVS and extraction), OpenROAD-flow-scripts with OpenROAD under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, pytest and the klayout package.

## 8. Open items

The items below are open. `signoff/pending` lists the rows, cells and planted faults among them with their reasons, and the sign-off run ends in SIGNOFF OPEN until they close.

- Not built: the Python model (model_agreement; its Cp sweep, hold leakage, settling residue and VCM-sag terms), the production trim (trim_sndr, trim_dnl, trim_sndr_59), and the planted circuit fault that moves a figure of the model. The logic fault (C2 and D1 swapped), the circuit fault on a short testbench (the preamp's diode and cross-coupled widths swapped, caught by preamp_hysteresis) and the layout fault (a C64 unit on the C128 track, caught by LVS) are built and caught. The planted fault with the merging switch's gates swapped, which the design review names for R30, is not built.
- Not met: stress_margin, -0.69 to -0.76 V over the locked corners and -0.83 V at the crossing ff, 1.32 V, -40 C. The cascoded gate pull-down of the sampling switch sees 1.8 to 2.1 V for about 100 ps at turn-off; six versions were tried, as the design failure note on the switch's discharge stress records. The margin covers the sampling switches' devices only.
- Not met: order_768 at typ, one order error. Code 768 is about half an LSB wide at trim code 4 on the extracted array, because C128 reads light against the smaller capacitors and the merge moves the top plate by about 0.1 LSB. TRIM128 is there to correct it, and the production trim is not built. One attempt (the narrower merging switch) is recorded in the design failure note on the width of code 768.
- dc10_2msps (stretch) has no value at slow_cold and slow_hot: its transient stopped on a time step too small (at 2.61 us at slow_cold, at node vref). It is a stretch row and gates nothing; no mend was tried.
- CPU time over the budget of the architecture: in the clean-clone CI run above, with all eight cores busy, convert took 154 to 171 s of CPU against 1 min, dc10_2msps 97 to 284 s against 2 min, dc10 292 to 310 s and dc8 about 300 s against 4 min, power 304 s against 3 min and sfdr 187 to 261 s against 3 min. Run alone, convert took 111 to 120 s (the design failure note on the whole-converter CPU budget). The whole `.ci/run` took 19.3 minutes on 8 cores (140 CPU-minutes), and it lists the elapsed and CPU time of every testbench run.
- Not run on the SAR logic: the flow's own LVS and any timing of the routed block at 32 MHz (2 MS/s) through the flow. The routed block's density against the KLayout deck is left to the macro's fill.
- Not run: mismatch of the array inside the converter (the array's own weights testbench has ten seeds at tt), mismatch of the switches, the DC-input sets and power at the corner crossings, and a linearity record with more than eight DC inputs.

Design failures met on the way are kept in `doc/failures/`, and the design review with the test that covers each finding is in `doc/design_review.rst`.
