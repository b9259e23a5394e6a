# Testbench parameters overrode the corner supply

The first testbenches set `.param vdd=1.2 vref=1.0 vcm=0.5` for stand-alone runs. signoff writes the corner's parameters ahead of the deck, and ngspice keeps the last definition of a parameter, so every corner would have run at 1.2 V and the nominal references. A scratch deck with two definitions of `vdd` read 1.2 V.

The testbenches now take `vdd`, `vref` and `vcm` from signoff alone and define no default.
