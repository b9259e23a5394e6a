# escmerge

escmerge is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 for a general-purpose microcontroller. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C), takes VREF = 1.0 V and VCM = 0.5 V from outside through their source impedance, and converts a differential input of nominally 2 Vpp. A static pin selects 10-bit or 8-bit conversions, and two static 3-bit words trim the two largest capacitors.

The converter uses merged sub-DAC switching with a dummy LSB capacitor, after the letter "Variable resolution SAR ADC architecture with 99.6% reduction in switching energy over conventional scheme" (IEICE Electronics Express, vol. 12, no. 5). The first two comparisons switch no capacitor from VREF. Each array is split into a main DAC of 252 Cu and a sub-DAC of 4 Cu. The sub-DAC is split from the top plate when tracking ends, takes its step 2 level from decision 1 with the rest of its side, and merges before the third comparison. Every later move raises the comparator node that was found lower, so the common mode returns toward VCM.

The analog blocks are hand-written SPICE subcircuits on sg13_lv MOS and cap_cmim. The DAC array (cap_array, with its two trim banks, the MERGE buffer and the merging switch) is drawn, and every testbench simulates its extracted netlist, capacitance only. The sampling switches, plate drivers, preamp and latch are simulated from their schematics with estimated junction and wire loads. The conversion control is synthesisable SystemVerilog, run inside ngspice through d_cosim and Verilator, and taken through the OpenROAD flow. A Python model, whose parameters come from block simulations at the same corner and mismatch seed, carries the production trim. The datasheet (`doc/datasheet.md`) holds the pins, timing, trim procedure, electrical characteristics, model, layout, testbenches and open items.

## 1. Block diagram

The signal path and the control are shown below. Each side has its own switch, array and nine plate drivers, and one comparator compares the two top plates.

```
             VREF  VCM (both through the pins, no on-chip decoupling)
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

The main figures are listed below. They come from one clean-clone run of `.ci/run` on commit ec277a2 at the four corners of the locked limits: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V, 105 C). Transistor figures hold the extracted DAC array with the schematics of the other blocks, and the figures after trim come from the model. The datasheet gives every row with its corner and source.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| convert, three DC inputs, every corner | at most 16 LSB | 5.5 LSB at typ and fast_hot | extracted | met |
| dc10_inl, eight DC inputs | at most 3 LSB | 0.845 LSB at fast_hot | extracted | met |
| dc8_inl, 8-bit mode | at most 1 LSB | 0.405 LSB | extracted | met |
| model_agreement | at most 1 LSB | 1 LSB at slow_hot | model and extracted | met |
| switch_sfdr | at least 70 dB | 83.2 dB at slow_cold | schematic switch, extracted array | met |
| comparator_noise | at most 400 uV rms | 329 uV rms at slow_hot | schematic, estimate | met |
| power, typ, 1 MS/s | at most 80 uW | 21.8 uW | extracted | met |
| trim_sndr, 20 seeds at slow_cold, slow_hot and fast_hot | at least 57 dB | 58.15 dB at fast_hot seed 10 | model | met |
| trim_dnl, 20 seeds at slow_cold, slow_hot and fast_hot | at most 0.5 LSB | 0.365 LSB at slow_cold seed 8 | model | met |
| trim_dnl_noiseless (project), the same seeds at slow_cold and slow_hot | at most 0.35 LSB | 0.300 LSB at slow_cold seed 8 | model | met |
| trim_dnl_vcm_low, trim_dnl_vcm_high (project), VCM at 0.4995 and 0.5005 V, slow_cold and slow_hot | at most 0.5 LSB | 0.377 and 0.498 LSB at slow_hot seed 18 | model | met |
| DNL after trim at fast_hot with VCM at 0.4995 V, printed by the trim testbench | at most 0.5 LSB | 0.518 LSB at fast_hot seed 18, 3 of 20 seeds over | model | not met |
| settle_fraction (project), 10 seeds at slow_cold | at most 1e-4 of a move | 5.0e-6 | schematic drivers, extracted array | met |
| trim_sndr_59 (stretch) | at least 59 dB | 58.15 dB at fast_hot seed 10 | model | not met |
| dc10_2msps (stretch) | at most 3 LSB | 0.845 LSB at fast_hot | extracted | met |
| logic_bench, logic_reset | 0 | 0 | logic | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.536 ns, 0.122 ns | logic flow | met |
| flow_violations | 0 | 0 | logic flow | met |
| stress_margin (project) | at least 0 V | -0.758 V at fast_hot | schematic | not met |

Every other row holds at every corner, as the datasheet lists. The noise figure is an estimate, because ngspice has no periodic noise analysis. The full scale is plus or minus alpha VREF with alpha 0.959 to 0.964, set by the 81 fF that the top node carries outside the moving capacitance. With VCM 0.5 mV below VREF/2 the DNL after trim misses at fast_hot, so the pin table holds VCM from VREF/2 to 0.5 mV above it. The datasheet's last section lists the limits not met, the rows with little to spare and what was not run.

## 3. Sign-off and use

The project's sign-off tool is `signoff`, which this project needs and does not contain. It runs every testbench of `signoff/escmerge.toml` at the corners of the locked limits, which `signoff/escmerge.limits.toml` holds as an exact copy, and the drawn array's own configuration `signoff/cap_array.toml`. Only SIGNOFF PASS is signed off. While a row is not met, the run ends in SIGNOFF OPEN, and `signoff/pending` lists every row, cell and planted fault that is not met or not built, with its reason.

On a fresh machine with the tools below, two commands do the set-up. The first runs the main job and the second passes the tests.

    make signoff
    make test

Both first make a Python venv in `build/venv` with the packages of `requirements.txt` and build the d_cosim library from the RTL. `make signoff` then draws the array and runs `signoff run signoff/escmerge.toml`, and `make test` runs the pytest cases of the measurement scripts and the logic testbenches. `.ci/run` installs what it uses, draws the array, runs the project's own check of two layout rules on it (`make layout-rules`), runs `make test` and then `signoff run` on every configuration in `signoff/`, and logs the elapsed time of each testbench run with the CPU time of its ngspice runs.

The targets below run outside sign-off, and their results are recorded in `doc/`.

| Target | What it runs |
|---|---|
| `make crossings` | Each block's shortest testbench at the five corner crossings that the locked corners leave out |
| `make trim-seeds` | The trim testbench at 40 mismatch seeds at slow_cold and slow_hot |
| `make layout-plot`, `make trim-plots` | The datasheet's layout picture and trim curves |

## 4. Tools

The project needs `signoff`, ngspice 45 with d_cosim and its vlnggen script, Verilator 5, Icarus Verilog 12 or later, Yosys, KLayout with the PDK's klayout folder (SG13_dev PCells) for the array script, Magic and Netgen (which signoff runs for LVS and extraction), OpenROAD-flow-scripts with OpenROAD under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, Matplotlib (for the datasheet's curves), pytest and the klayout package.

Design failures met on the way are kept in `doc/failures/`, and the design review with the test that covers each finding is in `doc/design_review.rst`.
