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

The main figures are listed below. They come from one clean-clone run of `.ci/run` on commit 79f3c15 at the four corners of the locked limits: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V, 105 C). Transistor figures hold the extracted DAC array with the schematics of the other blocks, and the figures after trim come from the Python model, whose parameters are simulated at the same corner and seed. The datasheet (`doc/datasheet.md`) gives every row of the specification and of the project with its corner and source, and the pins, timing, modes, trim procedure, model, layout and curves.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| convert, three DC inputs, every corner | at most 16 LSB | 5.5 LSB at fast_hot | extracted | met |
| dc10_inl, eight DC inputs | at most 3 LSB | 0.584 LSB at slow_cold | extracted | met |
| dc8_inl, 8-bit mode | at most 1 LSB | 0.583 LSB at slow_cold | extracted | met |
| model_agreement | at most 1 LSB | 0 at every corner | model and extracted | met |
| switch_sfdr | at least 70 dB | 78.5 dB at slow_cold | schematic switch, extracted array | met |
| comparator_noise | at most 400 uV rms | 329 uV rms at slow_hot | schematic, estimate | met |
| power, typ, 1 MS/s | at most 80 uW | 21.7 uW | extracted | met |
| trim_sndr, 20 seeds at slow_cold and slow_hot | at least 57 dB | 58.61 dB at slow_hot | model | met |
| trim_dnl, 20 seeds at slow_cold and slow_hot | at most 0.5 LSB | 0.494 LSB at slow_cold | model | met |
| trim_sndr_59 (stretch) | at least 59 dB | 58.61 dB at slow_hot | model | not met |
| dc10_2msps (stretch) | at most 3 LSB | 1.083 LSB at slow_cold | extracted | met |
| logic_bench, logic_reset | 0 | 0 | logic | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.536 ns, 0.122 ns | logic flow | met |
| flow_violations | 0 | 0 | logic flow | met |
| stress_margin (project) | at least 0 V | -0.757 V at fast_hot | schematic | not met |

Every other row holds at every corner, as the datasheet lists. The noise figure is an estimate, because ngspice has no periodic noise analysis. The full scale is plus or minus alpha VREF with alpha 0.963 to 0.968, set by the 73 fF that the top node carries outside the moving capacitance.

## 3. Verification and sign-off

The project's sign-off tool is `signoff`, which this project needs and does not contain. It runs every testbench of `signoff/escmerge.toml` at the corners of the locked limits, which `signoff/escmerge.limits.toml` holds as an exact copy, and judges each figure. Only SIGNOFF PASS is signed off. While parts of the specification are not built, the run ends in SIGNOFF OPEN, and `signoff/pending` lists every row, cell and planted fault that is not met or not built, with its reason.

On a fresh machine with the tools below, two commands do the set-up. The first runs the main job and the second passes the tests.

    make signoff
    make test

Both first make a Python venv in `build/venv` with the packages of `requirements.txt` and build the d_cosim library from the RTL. `make signoff` then draws the array and runs `signoff run signoff/escmerge.toml`, and `make test` runs the pytest cases of the measurement scripts and the logic testbenches. `.ci/run` installs what it uses, draws the array, runs the project's own check of two layout rules on it (`make layout-rules`), runs `make test` and then `signoff run` on every configuration in `signoff/`, and logs the elapsed time of each testbench run with the CPU time of its ngspice runs.

The drawn array has a configuration of its own, `signoff/cap_array.toml` (kind analog, corners tt, slow_cold and fast_hot), which requires zero DRC errors and an LVS match and holds two rows on the array alone. It has no locked limits file, so weight_error and merge_step are the project's own rows. LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) are also measured by `tools/check_layout_rules.py`, which the layout rules document describes.

The corner crossings run outside sign-off with `make crossings` from `bench/crossings.toml`, which adds five corners to the sign-off configuration. Their results are in the corner crossings document (`doc/crossings.rst`).

The testbenches are listed below. Each feeds the inputs through 1 kohm, VREF through 100 ohm, VCM through 1 kohm and CLK through 50 ohm with 200 ps edges.

| Testbench | What it runs |
|---|---|
| convert | Whole converter, -0.25, +0.01 and +0.25 V, then +0.25 V at a common mode 50 mV above VCM. Prints the code error against the ideal 2 Vpp line, the settled error of C128's bottom plate and the VCM deviation at every latch edge. |
| dc10 | Whole converter, eight DC inputs over 90% of full scale, best-fit INL, offset and gain error, then the model's blocks and the model on the same inputs (agreement) |
| dc8, dc10_2msps | Whole converter, eight DC inputs over 90% of full scale in 8-bit mode and at 2 MS/s, best-fit INL |
| dc_mid | Whole converter, eight DC inputs 0.6 LSB apart through mid-scale at trim code 4, counting neighbours whose codes fall back or skip a code |
| dc_768 | The model's blocks and production trim at the corner, then the whole converter at the words chosen, eight DC inputs 1.4 mV apart through codes 767/768, counting neighbours whose codes fall back or skip a code |
| sfdr | Switch pair loaded by both arrays, 31/64 fs tone, 64 held samples, and the stress margin for inputs from -0.1 V to VDD |
| noise | .noise on the preamp at its decision point, whole-band output noise over the low-frequency gain, plus the latch's kT/C over its DP capacitance through that gain. ngspice has no periodic noise analysis, so this is an estimate. |
| offset | Offset of preamp and latch at 0.25 and 0.55 V common mode, and the preamp's threshold approached from both sides with the loop gain of its load, five mismatch samples at every corner |
| power | Whole converter, eight conversions, power per source with VCM by the magnitude of its current |
| hold | Droop of a held top plate near each end and at mid-scale after step 2 |
| startup | First conversion after reset from an uncharged start |
| settle | Both arrays and drivers, residue at the latch edge against the settled value of a second run with VCM held at its source, VREF and VCM loaded |
| weights (cap_array) | The extracted array alone at trim code 4, weight errors of C128 to C4 against the binary ratio, the unit and the top node's own load, ten mismatch samples at tt |
| merge (cap_array) | Two extracted arrays loaded with 22 fF each, the H side's plates stepped from VCM to ground while the sub-DAC is split, then MERGE; the H side's top-plate step less the L side's |
| ramp | The model's blocks at the corner, then the model at trim code 4: a tester ramp of 256 hits per code (missing codes, DNL, INL, full scale), each comparison's threshold error, and the letter's merging order on the extracted Cp |
| trim | The model's blocks at the corner and mismatch seed, then the production trim of the datasheet's section 6, 20 seeds at slow_cold and slow_hot |
| logic | Verilator testbench against the threshold equations, and the Icarus reset test |
| flow | The SAR logic through the OpenROAD flow to routing and the KLayout deck. Prints the worst setup and hold slack over the slow and fast corners, the violations and the placed cell area. The violations add the detailed router's DRC errors, the antenna nets after its repair, the max slew, capacitance and fanout violations at the finish and the KLayout minimal deck's errors. The deck's 15 density rules are left out, because the macro's fill sets those densities. |

## 4. Tools

The project needs `signoff`, ngspice 45 with d_cosim and its vlnggen script, Verilator 5, Icarus Verilog 12 or later, Yosys, KLayout with the PDK's klayout folder (SG13_dev PCells) for the array script, Magic and Netgen (which signoff runs for LVS and extraction), OpenROAD-flow-scripts with OpenROAD under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, Matplotlib (for the datasheet's curves), pytest and the klayout package.

## 5. Open items

The items below are open. `signoff/pending` lists the rows among them with their reasons, and the sign-off run ends in SIGNOFF OPEN while any stands.

- Not met: stress_margin, -0.69 to -0.76 V over the locked corners and -0.83 V at the crossing ff, 1.32 V, -40 C. The cascoded gate pull-down of the sampling switch sees 1.8 to 2.1 V for about 100 ps at turn-off. Six versions were tried, as the design failure note on the switch's discharge stress records.
- Not met: trim_sndr_59 (stretch), 58.61 dB at worst, with 26 of 40 samples below 59 dB.
- Not built: the planted fault with the merging switch's gates swapped, which the design review names for R30.
- Not run: mismatch of the array and comparator inside the whole converter on transistors (it runs on the model and on the array alone), the DC-input sets and power at the corner crossings, a transistor linearity record of more than eight DC inputs, the flow's own LVS and the routed logic's timing at 32 MHz.
- CPU time runs over the architecture's budget for convert, dc10_2msps, power, sfdr at slow_cold, dc10 and dc8 at some corners, and the trim samples (17 to 32 s of ngspice CPU each against 20 s with the model). The whole `.ci/run` took 20.6 minutes on 8 cores (147 CPU-minutes), and it lists the elapsed time of every testbench run with the CPU time of its ngspice runs.

Design failures met on the way are kept in `doc/failures/`, and the design review with the test that covers each finding is in `doc/design_review.rst`.
