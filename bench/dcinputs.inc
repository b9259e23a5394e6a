* ----------------------------------------------------------------------------
* dcinputs.inc  eight DC inputs over 90% of full scale
* ----------------------------------------------------------------------------
* Included ahead of dcsteps.inc, which makes the inputs from these two values.

.param vfirst={-0.9} vstep={1.8/7}
