# Latch SR stage metastable in the operating point

In the .noise bench the symmetric operating point left the NAND SR stage with both outputs near mid-supply, which drew about 16 uA through the gates and would have been read as supply current. The noise bench now sets a .nodeset on the latch outputs, and supply currents are taken from a transient with a 16 MHz clock.
