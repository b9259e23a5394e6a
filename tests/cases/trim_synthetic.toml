# ----------------------------------------------------------------------------
# trim_synthetic.toml  synthetic converters with known trim codes
# ----------------------------------------------------------------------------
#
# Plates are exact units (C128 = 127 Cu and C64 = 63 Cu with the banks at code
# 0), except for the errors below, which are in Cu at code 4. Both top nodes
# hold the same total capacitance, so 1 Cu is 1 LSB to within the small gain
# change of the errors. The elements are 0.28, 0.54 and 1.0 Cu, so the change
# from code 4 of the enabled capacitance, d(t), is
#
#   t      0      1      2      3      4      5      6      7
#   d(t)  -1.00  -0.72  -0.46  -0.18   0     +0.28  +0.54  +0.82
#
# With x = d128 - d64, the only codes whose DNL moves with the words are
#
#   codes 255, 767            C128_P - C64_N + x
#   codes 256, 768            C128_N - C64_P + x
#   codes 127, 383, 639, 895  C64_P + d64
#   codes 128, 384, 640, 896  C64_N + d64
#
# and every other code reads 0. The expected words make the largest of the
# four the smallest. The runner-up is given to show the margin.

total = 265.0
elements = [0.28, 0.54, 1.0]

# Words above 4. At (5, 6), x = 0.28 - 0.54 = -0.26, so the four terms are
# 0.2 + 0.3 - 0.26 = 0.24, -0.8 + 0.8 - 0.26 = -0.26, -0.8 + 0.54 = -0.26 and
# -0.3 + 0.54 = 0.24, largest 0.26. At (6, 6), x = 0, giving 0.5, and at
# (5, 5), x = 0, giving 0.52. At (4, 4) the largest is 0.8.
[[converter]]
name = "above"
c128_p = 0.2
c128_n = -0.8
c64_p = -0.8
c64_n = -0.3
words = [5, 6]
largest_dnl = 0.26

# Words below 4. At (3, 2), x = -0.18 + 0.46 = 0.28, so the terms are
# 0.7 - 0.7 + 0.28 = 0.28, -0.3 - 0.2 + 0.28 = -0.22, 0.2 - 0.46 = -0.26 and
# 0.7 - 0.46 = 0.24, largest 0.28. The runner-up (4, 2) has x = 0.46 and
# reads 0.46. At (4, 4) the largest is 0.7.
[[converter]]
name = "below"
c128_p = 0.7
c128_n = -0.3
c64_p = 0.2
c64_n = 0.7
words = [3, 2]
largest_dnl = 0.28

# TRIM64 alone moves. At (4, 6), x = -0.54, so the terms are 0.4 + 0.5 - 0.54
# = 0.36, -0.1 + 0.3 - 0.54 = -0.34, -0.3 + 0.54 = 0.24 and -0.5 + 0.54 =
# 0.04, largest 0.36. The runner-up (3, 5) has x = -0.46 and reads 0.44.
[[converter]]
name = "mixed"
c128_p = 0.4
c128_n = -0.1
c64_p = -0.3
c64_n = -0.5
words = [4, 6]
largest_dnl = 0.36

# Not monotonic. Codes 127, 383, 639 and 895 are C64_P - (C32 + ... + D1 of
# N) = 62.5 - 63 = -0.5 LSB wide at code 4, so the ramp never reads them and
# the solver must refuse.
[[nonmonotonic]]
name = "c64_short"
c128_p = 0.0
c128_n = 0.0
c64_p = -1.5
c64_n = 0.0
