# ----------------------------------------------------------------------------
# model_ideal.toml  linear array for the converter model's known answers
# ----------------------------------------------------------------------------
# Units of 8 fF. C128 and C64 are drawn one unit short and their bank's
# element T2 is one unit, so trim code 4 makes the binary array exact. T0 and
# T1 are zero, so no disabled element loads the node.

unit       = 8e-15
plates     = [127, 63, 32, 16, 8, 4, 2, 1, 1]
elements   = [0, 0, 1]
vref       = 1.0
vcm        = 0.5
temp       = 27
