# Sub-DAC node too heavily loaded for its size

With the merging switch in the device row below the array, the sub-DAC node ran 44 um on TopMetal2 from the middle of the array to the switch. Magic gives TopMetal2 about 31 aF/um of fringe to substrate along each edge, and it did not count the plates below as a shield, so the node carried 4.2 fF to VSS against its own 32 fF (13%, where the top plate carries about 1.5% of the main DAC's capacitance). At step 2 the split sub-DAC then followed its bottom plates by a smaller share than the top plate did, and the merge moved the H side's top plate against the L side's by 0.47 to 0.57 LSB over the three corners of the merge testbench (0.16 LSB on the schematic). Near mid-scale that shift changes sign with the MSB, so it opens a gap in the transfer curve.

Moving the TopMetal2 spine from the gap between two columns to the middle of a column gained only 0.3 fF. The switch now sits under the sub-DAC. The two spare core sites beside the sub-DAC hold no unit and carry the sub-DAC node and the top plate from TopMetal1 down to Metal2 on free Metal4 track positions, and MERGEB, MERGEBUF, VDD and VSS come up from the device row on Metal3. The node now carries 1.2 fF to VSS and VDD, and the merge step is 0.15 to 0.20 LSB, which the merge_step row of the array's own configuration holds at 0.25 LSB.
