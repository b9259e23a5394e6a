* ----------------------------------------------------------------------------
* dcsteps.inc  eight DC inputs in rising equal steps
* ----------------------------------------------------------------------------
* The including deck sets tclk, vfirst and vstep.

.param v1={vfirst} v2={v1+vstep} v3={v1+2*vstep} v4={v1+3*vstep}
.param v5={v1+4*vstep} v6={v1+5*vstep} v7={v1+6*vstep} v8={v1+7*vstep}
.include dcsequence.inc
