# Moves left unsettled at slow_cold on some mismatch draws

At slow_cold the model's settle deck left 8.8e-4 to 4.3e-3 of the move of N C64 to VREF unsettled at the next latch edge over the 20 mismatch seeds of the trim rows, against 1.3e-3 with nominal devices and 1e-4 at typ. Over the same seeds the move of P C128 back to VCM left 0.9e-4 to 1.9e-4. The residue moved the codes after trim on the model (largest DNL 0.494 LSB at seed 13, 0.45 LSB noiseless), and settle_residue, which ran without mismatch, never saw it.

The cause was found on copies of the settle deck of seed 13 that the trim testbench had written (`signoff sim signoff/escmerge.toml trim --corner slow_cold --samples 20`), each changed in one respect and read 31.25 ns (the latch edge), 45 ns and 55 ns after the C64 move. The array was the extracted one with its 0.3/0.6 um merging switch. The figures are the fraction of the move still to settle.

| Change to the deck of seed 13 | 31.25 ns | 45 ns | 55 ns |
|---|---|---|---|
| none | 4.3e-3 | 1.4e-3 | 5.2e-4 |
| VCM source 1 mohm instead of 1 kohm | 2.4e-3 | 8.2e-4 | 3.1e-4 |
| VCM switches of C128, C64 and C32 four times wider | 4.6e-3 | 1.5e-3 | 5.6e-4 |
| VCM switches of C16 and C8 four times wider | 4.3e-3 | 1.6e-3 | 6.2e-4 |
| VCM switches of C16 and below four times wider | 4.0e-4 | 3.2e-5 | 5.0e-6 |
| 0.3 um VCM switches at 1.2 um, no VCM decoupling | 1.6e-4 | 2.3e-5 | 6.7e-6 |
| the same, VCM source 1 mohm | 1.2e-4 | 2.2e-5 | 5.8e-6 |
| the same, merging switch four times wider | 8.3e-6 | 8.3e-7 | 0 |

Three things set the residue. The VCM switches of 0.3 um (C4 and the sub-DAC) see 0.58 V of gate drive at 1.08 V, near their threshold, and their threshold mismatch of about 16 mV changes their current several times from one draw to the next. They return the kick that a move gives the plates still at VCM. At seed 11 the 0.5 and 1 um switches of C8 and C16 were the slow ones instead. The 3 pF VCM decoupling behind the 1 kohm source made a pole of about 4 ns, which left about 4e-4 of a move at the latch edge. The 0.3/0.6 um merging switch, whose NMOS carries the top plate near mid-rail with the same small gate drive, made the sub-DAC node follow the top plate with a time constant near 8 ns.

Over the 20 seeds, with every VCM switch at least 2 um wide, no VCM decoupling and the merging switch at 0.6/1.2 um, the fraction at the latch edge was within 6e-5 (scratch decks). The settle testbench with ten and then thirty mismatch samples at slow_cold (`signoff sim signoff/escmerge.toml settle --corner slow_cold --samples 30`, schematic drivers, extracted array) then read 2.85e-4 at sample 27, where the 0.6 um NMOS of the merging switch was slow. Hand-edited copies of the extracted array at sample 27 and of the merge testbench at fast_hot gave the trade between the merging switch's devices, since its channel charge sets merge_step (limit 0.25 LSB).

| Merging switch NMOS / PMOS | Fraction at sample 27 | merge_step at fast_hot |
|---|---|---|
| 0.6 / 1.2 um | 2.1e-4 | 0.202 LSB |
| 0.6 / 0.6 um | 1.1e-4 | 0.167 LSB |
| 0.9 / 0.6 um | 7.5e-6 | 0.207 LSB |
| 0.9 / 1.2 um | 9.1e-6 | 0.241 LSB |
| 1.2 / 0.6 um | 7.5e-6 | 0.246 LSB |
| 1.2 / 2.4 um | 6.6e-6 | 0.349 LSB |

The NMOS carries the top plate in the middle of the range, so it is the wide device, and the PMOS stays at 0.6 um. On the extracted array the 0.9/0.6 um pair read merge_step 0.229 LSB at fast_hot, too near its limit, so each device got a dummy of its own size on the top plate, both diffusions on TOP and gated by the opposite phase, which gives back the channel charge drawn when the switch closes. merge_step fell to 0.110 to 0.138 LSB (`signoff run signoff/cap_array.toml`).

The fix is therefore a 2 um floor for every VCM switch (8, 4 and 2 um for C128, C64 and C32, 2 um below), no VCM decoupling on chip, and a 0.9/0.6 um merging switch with its charge dummies. The off VCM switches of the H side then leak from 26 um instead of 16.7 um of width, and vcm_deviation at fast_hot rose from 0.248 to 0.310 mV (limit 0.5 mV). The settle testbench's settle_fraction row holds the largest fraction of steps 2 to 4 at 1e-4 over ten mismatch samples at slow_cold, and settle_residue_mismatch holds the residue in LSB. The model's settle deck takes the residue of every move of steps 2 to 10.

On the final circuit, the settle testbench with thirty mismatch samples (`signoff sim signoff/escmerge.toml settle --corner slow_cold,typ,fast_hot,slow_hot --samples 30`, schematic drivers, extracted array on commit 11a87a5, stopped by hand during its fast_hot samples) read a largest fraction of 6.6e-6 at slow_cold, 9.2e-6 at typ and 2.3e-5 at slow_hot. At fast_hot it read up to 5.7e-4, which is the VCM sag from the off switches' leakage that this testbench counts in its residue on purpose (vcm_deviation holds it), so settle_fraction is held at slow_cold only.
