# escmerge

escmerge is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 for a general-purpose microcontroller. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C), takes VREF = 1.0 V and VCM = 0.5 V from outside through their source impedance, and converts a differential input of nominally 2 Vpp. A static pin selects 10-bit or 8-bit conversions.

The converter uses merged sub-DAC switching with a dummy LSB capacitor, after the letter "Variable resolution SAR ADC architecture with 99.6% reduction in switching energy over conventional scheme" (IEICE Electronics Express, vol. 12, no. 5). The first two comparisons switch no capacitor from VREF. Each array is split into a main DAC of 252 Cu and a sub-DAC of 4 Cu. The sub-DAC is split from the top plate when tracking ends, takes its step 2 level from decision 1 with the rest of its side, and merges before the third comparison. Every later move raises the comparator node that was found lower, so the common mode returns toward VCM.

The analog blocks are hand-written SPICE subcircuits on sg13_lv MOS and cap_cmim with estimated junction and wire loads. The conversion control is synthesisable SystemVerilog, run inside ngspice through d_cosim and Verilator. Nothing is drawn yet, so every figure in this datasheet comes from the schematic.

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

The figures below come from the sign-off run of `.ci/run` (`signoff run signoff/escmerge.toml`), on the schematic with estimated junction and wire loads, at the four corners of the locked limits: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V, 105 C). Rows marked with a plus are the project's own.

| Row | Limit | Worst figure | Over the corners | Status |
|---|---|---|---|---|
| convert_typ | at most 16 LSB | 3.5 LSB at typ | typ only | met |
| convert | at most 16 LSB | 4.5 LSB at slow_cold | 3.5 to 4.5 | met |
| dc10_inl (eight DC inputs) | at most 3 LSB | 1.06 LSB at fast_hot | 0 to 1.06 | met |
| dc10_offset (stretch) | none | -0.25 LSB at typ | -0.25 to 0 | measured |
| dc10_gain (stretch) | none | 14.85 LSB at fast_hot | 13.0 to 14.85 (13.8 at typ) | measured |
| dc8_inl (eight DC inputs) | at most 1 LSB | 0.607 LSB at typ | 0.405 to 0.607 | met |
| dc10_2msps (stretch) | at most 3 LSB | 1.107 LSB at fast_hot | 0.822 to 1.107 | met |
| model_agreement | at most 1 LSB | none | | not built (model) |
| switch_sfdr | at least 70 dB | 86.4 dB at fast_hot | 86.4 to 96.8 | met |
| comparator_noise | at most 400 uV rms | 318 uV rms at slow_hot | 264 to 318 | met (estimate, see noise) |
| power | at most 80 uW | 23.7 uW at typ | typ only | met |
| trim_sndr, trim_dnl, trim_sndr_59 | 57 dB, 0.5 LSB, 59 dB | none | | not built (model and trim) |
| logic_bench | 0 failures | 0 | typ only | met |
| logic_reset | 0 unknown outputs | 0 | typ only | met |
| flow_setup_slack, flow_hold_slack, flow_violations, flow_area | 0 ns, 0 ns, 0, none | none | | not built (flow) |
| settle_residue + | at most 0.25 LSB | 0.034 LSB at slow_hot | 0.009 to 0.034 | met |
| convert_cm + | at most 16 LSB | 4.5 LSB at slow_hot | 3.5 to 4.5 | met |
| hold_droop + | at most 0.25 LSB | 0.217 LSB at fast_hot | 0.011 to 0.217 | met |
| stress_margin + | at least 0 V | -0.757 V at fast_hot | -0.757 to -0.691 | not met |
| offset_cm_shift + | at most 0.5 mV | 0.107 mV at slow_cold | 0.010 to 0.107 (5 samples) | met |
| startup_convert + | at most 16 LSB | 4.9 LSB at typ | 3.9 to 4.9 | met |
| startup_drdy + | 0 | 0 | 0 at every corner | met |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise testbench takes the preamp's whole-band output noise at its decision point over its low-frequency gain and adds the latch's kT/C through that gain. The DC rows fit a line through eight inputs, so they do not show missing codes; the logic testbench does.

The full scale is plus or minus alpha VREF, with alpha set by the top node's capacitance outside the array (Cp). The preamp adds about 22 fF to each top node, and with 21 fF of wiring and the switch's 0.8 fF, Cp is about 43 fF, so alpha = 256 / (256 + 1.6 + 43/7.6) = 0.972 by the equation. The measured gain error of dc10 at typ, 13.8 LSB, corresponds to alpha = 1 - 13.8/512 = 0.973, a full scale of plus or minus 0.973 V (0.971 to 0.975 V over the corners).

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

A move raises the node that the comparator found lower. A capacitor of the H side returns from ground to VCM, and a capacitor of the L side goes from VCM to VREF. D0 moves only at F_5. In 8-bit mode comparisons 1 to 8 are made, C4 moves by decision 7, DOUT is registered at F_13 and DRDY is high from F_13 to F_14. The plate controls are two bits per capacitor (10 selects VREF, 01 ground, 00 VCM), and the driver decodes the unused code 11 to VCM.

The letter merges each part of the sub-DAC only at its own bit. With a fixed parasitic on the comparator node that moves the second threshold by a large fraction of full scale, so the sub-DAC here is only 4 Cu, and it merges before comparison 3 so that every move after step 2 divides by the whole 256 Cu.

The split changes no code. Between the split at F_4 and the merge at F_6 the only plate move is step 2, which moves the main DAC and the sub-DAC of the H side alike, and the merge then moves the top node by about 0.12 mV (0.06 LSB, by the charge model of finding R30 in the review of the first landing). With a real Cp and no redundant step no other order works: a comparison made after a main-DAC move while the sub-DAC is still split sees that move 256/252 too large, 2 LSB for C128. A redundant step that would let the sub-DAC stay split through later comparisons is later work.

## 5. Blocks

The leaf blocks are listed below with the sizes that set their performance.

| Cell | Contents |
|---|---|
| sample_switch | Bootstrapped NMOS switch of 0.65/0.13 um with a 216 fF boost capacitor, cascoded gate pull-down |
| cap_array | 254 units of 2.2 x 2.2 um cap_cmim (7.6 fF), C128 and C64 one unit short, merging transmission gate |
| trim_bank | 0.28, 0.54 and 1 Cu elements, a disabled element held at ground |
| plate_driver | Break-before-make decode, 4 um PMOS to VREF, 2 um NMOS to ground, 10/0.5 um NMOS to VCM |
| preamp | PMOS pair of 10/0.2 um, resistor-biased tail, diode loads with cross-coupled pair, gain about 6 |
| latch | PMOS-input StrongARM with a NAND SR stage |
| sar_logic | Period counter, plate control registers and result register (rtl/sar_logic.sv) |

The comparator was sized at slow_cold first. Each preamp input adds about 22 fF to the top node (21 to 25 fF over the corners, from an AC run of the preamp alone), which costs 1.1 to 1.3% of gain. The rest of Cp is the estimated top-plate wiring of 21 fF and the switch's own 0.8 fF.

## 6. Verification and sign-off

The project's sign-off tool is `signoff`, which this project needs and does not contain. It runs every testbench of `signoff/escmerge.toml` at the corners of the locked limits, which `signoff/escmerge.limits.toml` holds as an exact copy, and judges each figure. Only SIGNOFF PASS is signed off. While parts of the specification are not built, the run ends in SIGNOFF OPEN, and `signoff/pending` lists every row, cell and planted fault that is not met or not built, with its reason.

On a fresh machine with the tools below, two commands do the set-up. The first runs the main job and the second passes the tests.

    make signoff
    make test

Both first make a Python venv in `build/venv` with the packages of `requirements.txt` and build the d_cosim library from the RTL. `make signoff` then runs `signoff run signoff/escmerge.toml`, and `make test` runs the pytest cases of the measurement scripts and the logic testbenches. `.ci/run` installs what it uses, runs `make test` and then `signoff run` on every configuration in `signoff/`, and logs the time of each testbench run.

The testbenches are listed below. Each feeds the inputs through 1 kohm, VREF through 100 ohm, VCM through 1 kohm and CLK through 50 ohm with 200 ps edges.

| Testbench | What it runs |
|---|---|
| convert | Whole converter, -0.25, +0.01 and +0.25 V, then +0.25 V at a common mode 50 mV above VCM. Prints the code error against the ideal 2 Vpp line, the settled error of C128's bottom plate and the VCM deviation at every latch edge. |
| dc10, dc8, dc10_2msps | Whole converter, eight DC inputs over 90% of full scale, best-fit INL, offset and gain error |
| sfdr | Switch pair loaded by both arrays, 31/64 fs tone, 64 held samples, and the stress margin for inputs from -0.1 V to VDD |
| noise | .noise on the preamp at its decision point, whole-band output noise over the low-frequency gain, plus the latch's kT/C through that gain. ngspice has no periodic noise analysis, so this is an estimate. |
| offset | Offset of preamp and latch at 0.25 and 0.55 V common mode, with mismatch samples |
| power | Whole converter, eight conversions, power per source with VCM by the magnitude of its current |
| hold | Droop of a held top plate near each end and at mid-scale after step 2 |
| startup | First conversion after reset from an uncharged start |
| settle | Both arrays and drivers, residue at the latch edge against the settled value, VREF and VCM loaded |
| logic | Verilator testbench against the threshold equations, and the Icarus reset test |

## 7. Tools

The project needs `signoff`, ngspice 45 with d_cosim and its vlnggen script, Verilator 5, Icarus Verilog 12 or later, Yosys, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy and pytest.

## 8. Open items

The items below are open. `signoff/pending` lists the rows, cells and planted faults among them with their reasons, and the sign-off run ends in SIGNOFF OPEN until they close.

- Not built: the Python model (model_agreement; its Cp sweep, hold leakage and settling residue terms), the production trim (trim_sndr, trim_dnl, trim_sndr_59), the SAR logic through the OpenROAD flow (flow_setup_slack, flow_hold_slack, flow_violations, flow_area), the drawn and extracted DAC array, and three planted faults: a circuit fault that moves a figure of the model, a circuit fault on a short testbench and a layout fault. The logic fault (C2 and D1 swapped) is built and caught.
- Not met: stress_margin, -0.69 to -0.76 V. The cascoded gate pull-down of the sampling switch sees 1.8 to 2.1 V for about 100 ps at turn-off; six versions were tried, as the design failure note on the switch's discharge stress records. The margin covers the sampling switches' devices only; the merging switches and the rest of the converter are not checked for stress yet.
- CPU time over the budget of the architecture: over the corners and three CI runs of the same testbenches, convert took 76 to 106 s against 1 min, dc10_2msps 127 to 188 s against 2 min, and sfdr 163 to 302 s against 3 min. These are elapsed times, which vary from run to run because signoff runs testbenches in parallel on the eight cores of the machine; run alone, convert took 66 s at typ and 79 s at slow_cold, and dc10_2msps 129 s at slow_cold, as the design failure note on the whole-converter CPU budget records.
- signoff notes that the operating point of convert, dc8, dc10_2msps, sfdr and hold converged only through ngspice's transient fallback. Each of these runs resets or tracks before its first figure; no node set has been added.
- Not run: the corner crossings, mismatch of the array and the switches (only the comparator offset has mismatch samples, five at slow_cold), and a linearity record with more than eight DC inputs.

Design failures met on the way are kept in `doc/failures/`, and the design review with the test that covers each finding is in `doc/design_review.rst`.
