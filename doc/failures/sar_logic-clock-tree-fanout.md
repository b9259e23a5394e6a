# Clock tree root over the fanout limit of 8

The first routed run of the SAR logic met setup and hold but reported one max fanout violation at the finish: the root buffer of the clock tree (clkbuf_0_clk, sg13g2_buf_4) drove 16 leaf buffers against the Liberty limit of 8. The tree had been built with leaf clusters of 8 and a buffer distance of 100 um. The 63 sinks (every negedge register gets its own clock inverter) formed 16 clusters, and on a core of about 110 um the H-tree's branching points lie so close together that the stock arguments put no buffer between the root and the leaves.

A larger sink clustering diameter (100 um) changed nothing, since the clusters are bounded by their size. Buffers at every branching point more than 5 um apart (`-branching_point_buffers_distance 5`, given through CTS_ARGS with the flow's other arguments) gave a tree of five levels with a fanout of 2 above the leaves and no violation. It costs about 430 um2 of placed area (7004 instead of 6575 um2) and about 0.2 ns of setup slack on the SAMPLE output, which then had 0.54 ns left.
