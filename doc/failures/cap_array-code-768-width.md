# Code 768 narrow on the extracted array at typ

On the extracted array, dc_768 at typ read 764 765 766 766 767 769 769 770 for inputs 1.4 mV apart from 0.4776 V (`signoff sim signoff/escmerge.toml dc_768 --corner typ`), so code 768 was skipped and order_768 missed its limit of 0. slow_cold, slow_hot and fast_hot read in order. A scratch copy of that deck with eight inputs 0.25 mV apart from 0.4828 V read 767 767 767 768 768 768 768 769, so code 768 is 0.75 to 1.25 mV wide at typ, about half an LSB of the 2.02 mV that one code spans at this full scale.

The width of code 768 is the last comparison's step after decision 2 is 1 and every later decision is 0. It equals C128 of the L side less C64 to D1 of the H side, plus any step of the top plate between comparison 2 and the last comparison. Three scratch copies of the 0.25 mV deck each changed one thing:

| Change (scratch deck, typ, extracted array) | Codes from 0.4828 V in 0.25 mV steps |
|---|---|
| none | 767 767 767 768 768 768 768 769 |
| MERGE held high, so the sub-DAC is never split | 767 767 768 768 768 768 768 769 |
| VCM through 1 ohm instead of 1 kohm | 767 767 767 768 768 768 768 769 |

The merge costs about 0.25 mV (0.12 LSB), and VCM's source costs nothing measurable here. The rest comes from the weights. The array's weights testbench at tt (`signoff sim signoff/cap_array.toml weights --corner tt`) reads C128 0.08 to 0.16 LSB light against the binary ratio at trim code 4 over its ten samples, while C8, C4 and the sub-DAC each read 0.04 to 0.09 LSB heavy, because their small groups of units carry more bottom-plate wiring to the top plate for their size.

Attempt 1: the merging switch was narrowed from 0.5/1 um to 0.3/0.6 um, the smallest that the array's device row draws. The merge step of the array alone (merge_step) fell from 0.169 to 0.109 LSB at tt, and from 0.196 to 0.128 LSB at fast_hot, but code 768 is still skipped at typ. A narrower switch of 0.2/0.4 um read 0.023 LSB on the schematic, but the row's gate contact is not drawn for it (Gat.b and Gat.e).

The rest is the systematic error of C128 against the smaller capacitors that TRIM128 is there to correct (one step of 0.29 Cu widens code 768 by 0.29 LSB). The production trim is not built yet, so order_768 at typ stays on the pending list.

Attempt 2: the row now runs at the words that the production trim chooses. The dc_768 testbench first runs the blocks and the production trim on the model at its own corner, then steps the transistors through code 768 with TRIM128 and TRIM64 at those words. At typ the model chose (6, 5), and the transistors read 764 764 765 766 767 767 768 769 (`signoff sim signoff/escmerge.toml dc_768 --corner typ`), so order_768 reads 0. The model's ramp testbench prints the widths of codes 255, 256, 767 and 768 at trim code 4 at every corner, which is the untrimmed state that attempt 1 left.
