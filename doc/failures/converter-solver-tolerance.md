# Decisions near mid-scale followed the solver at reltol 1e-3

The converter fixture set reltol=1e-3 for every whole-converter testbench, which halved their CPU time. The check behind it compared the top-plate difference at every latch edge with a run at 1e-4 and found under 8 uV of change. It did not look at decisions. At 1e-3 the solver's error on a 0.5 V node is 0.5 mV, a quarter LSB, so a comparison on a small residue follows the solver rather than the circuit. The design review (R28) converted eight inputs 0.6 mV apart through mid-scale and read 509 511 511 512 511 513 512 514 at typ, with -0.3 mV reading 512 and +0.3 mV reading 511. The same inputs at 1e-4 read in order.

The fixture no longer sets reltol, so every whole-converter testbench runs at the sign-off setting of 1e-4. Two testbenches convert eight fine steps and count the neighbours whose codes fall back or skip a code, and a project row holds each count at zero at every corner. dc_mid steps 0.6 LSB (1.172 mV) through mid-scale and dc_768 steps 1.4 mV through codes 767/768, where the second comparison tests the input against VCM itself. Their post-processing fails a run whose codes do not cross the transition it is meant to test.

| Run (`signoff sim`, schematic) | Codes | order_errors |
|---|---|---|
| dc_mid at typ | 509 510 511 511 512 512 513 514 | 0 |
| dc_768 at fast_hot | 766 766 767 768 769 769 770 771 | 0 |

The time this costs is won back in part by a leaner plate driver, as the note on the whole-converter CPU budget records.
