* ----------------------------------------------------------------------------
* dcjumps.inc  the DC-input set in alternating order
* ----------------------------------------------------------------------------
* The including deck sets tclk. The inputs of dcinputs.inc alternate from the
* outside in (-0.9, +0.9, -0.64, +0.64 V and so on), so the held top plates
* and the input pins swing across the range between conversions.

.include dcinputs.inc
.param v1={vfirst}          v2={vfirst+7*vstep} v3={vfirst+vstep}   v4={vfirst+6*vstep}
.param v5={vfirst+2*vstep}  v6={vfirst+5*vstep} v7={vfirst+3*vstep} v8={vfirst+4*vstep}
.include dcsequence.inc
