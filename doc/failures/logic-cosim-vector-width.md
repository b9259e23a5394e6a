# SAR logic cosimulation reads wide output vectors wrong

The first cosimulation wrapper had one 49-bit output vector. In an ngspice run with an ideal comparator, SAMPLE, MERGE and the plate codes were right, but DRDY never rose and the DOUT nets followed plate controls. The vlnggen shim tests each output bit with an int-wide mask (`1 << i`), so in a 64-bit port bit 31 reads as the OR of bits 31 to 63 and bits 32 and above read as bits 0 to 16.

The wrapper now has two output vectors of at most 32 bits, `out_hi[16:0]` declared before `out_lo[31:0]`. Verilator keeps declaration order within one port width class, so the instance still lists out[48] down to out[0] as one vector would. The same scratch run then gave the ideal code for ten DC inputs in both modes.
