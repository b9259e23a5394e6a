.. ----------------------------------------------------------------------------
.. trim_seeds.rst  production trim over many mismatch seeds
.. ----------------------------------------------------------------------------

========================================
escmerge production trim over many seeds
========================================

1. Run
======

The trim rows of sign-off hold 20 mismatch seeds, the specification's at
slow_cold, slow_hot and fast_hot and the project's at slow_cold and slow_hot.
``make trim-seeds`` runs the trim testbench outside sign-off at 40 seeds at
slow_cold and slow_hot::

   signoff sim signoff/escmerge.toml trim --samples 40 --corner slow_cold,slow_hot -j 4 --out build/trim_seeds

It then writes a table of every sample with ``tools/trim_seeds.py`` to
``build/trim_seeds.rst``, beside the log ``build/trim_seeds.log``. The
variables TRIM_SEEDS, TRIM_SEEDS_JOBS and TRIM_SEEDS_RUN set the count, the
parallel runs and the folder. The target fails after the table is written when
a sample misses a binding trim row or gives no figures.

Each sample simulates the model's blocks at its corner and seed on the
extracted array and runs the weights deck once more on the nominal extracted
array at typ, whose trim elements and plate totals the solver takes. The whole
trim then runs on the model three times, with VCM at 0.5000, 0.4995 and
0.5005 V as the model's reference and input common mode, and a noiseless ramp
is taken at the words written at 0.5000 V. Every figure of the table comes
from the model. The limits are those of the trim rows of the sign-off
configuration.

The table has one row per sample with the columns below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Column
     - Figure
     - What it is
   * - T128, T64
     - trim128, trim64
     - Words written at VCM = 0.5000 V
   * - DNL, SNDR
     - dnl_lsb, sndr_db
     - Largest DNL and SNDR after trim, with the tester's noise
   * - DNL noiseless
     - dnl_noiseless_lsb
     - Largest DNL of a noiseless ramp at the written words
   * - DNL, VCM low and high
     - dnl_vcm_low_lsb, dnl_vcm_high_lsb
     - Largest DNL after the whole trim at 0.4995 and 0.5005 V
   * - SNDR, VCM low and high
     - sndr_vcm_low_db, sndr_vcm_high_db
     - SNDR after the whole trim at 0.4995 and 0.5005 V
   * - Missed
     - none
     - The binding rows that the sample misses

2. Results
==========

The run below was made on commit a15ad7a with
``make trim-seeds TRIM_SEEDS_JOBS=8`` (80 samples, model, block parameters
simulated on the extracted array and the schematics of the other blocks). Its
table is copied here from ``build/trim_seeds.rst``.

========= ====== ==== === ===== ============= ====== ============ ============= ============= ============== =================
Corner    Sample T128 T64 DNL   DNL noiseless SNDR   DNL, VCM low SNDR, VCM low DNL, VCM high SNDR, VCM high Missed
========= ====== ==== === ===== ============= ====== ============ ============= ============= ============== =================
slow_cold 1      4    3   0.170 0.170         59.676 0.323        59.643        0.425         59.787         none
slow_cold 2      4    3   0.181 0.137         59.476 0.283        59.459        0.348         59.458         none
slow_cold 3      4    3   0.163 0.130         59.703 0.232        59.681        0.370         59.738         none
slow_cold 4      4    3   0.174 0.116         59.736 0.261        59.759        0.367         59.758         none
slow_cold 5      4    3   0.155 0.137         59.571 0.297        59.479        0.356         59.505         none
slow_cold 6      4    3   0.174 0.150         59.017 0.318        58.972        0.456         59.003         none
slow_cold 7      5    4   0.175 0.121         59.074 0.232        59.055        0.395         59.109         none
slow_cold 8      4    3   0.365 0.299         58.740 0.354        58.775        0.358         58.910         none
slow_cold 9      4    3   0.154 0.116         59.347 0.239        59.256        0.348         59.387         none
slow_cold 10     4    3   0.217 0.188         59.739 0.287        59.584        0.370         59.723         none
slow_cold 11     4    3   0.163 0.137         59.771 0.268        59.649        0.385         59.679         none
slow_cold 12     5    4   0.164 0.145         59.116 0.305        59.164        0.396         59.084         none
slow_cold 13     4    3   0.167 0.130         59.366 0.283        59.291        0.345         59.347         none
slow_cold 14     5    4   0.211 0.174         59.063 0.319        58.951        0.479         59.096         none
slow_cold 15     4    3   0.141 0.134         59.483 0.341        59.480        0.392         59.412         none
slow_cold 16     4    3   0.181 0.152         59.577 0.316        59.682        0.359         59.844         none
slow_cold 17     4    3   0.141 0.123         59.639 0.294        59.713        0.428         59.708         none
slow_cold 18     4    3   0.163 0.188         59.703 0.330        59.676        0.490         59.692         none
slow_cold 19     4    3   0.143 0.097         59.473 0.239        59.429        0.372         59.509         none
slow_cold 20     4    3   0.188 0.152         59.492 0.265        59.490        0.327         59.552         none
slow_cold 21     4    3   0.214 0.148         59.515 0.265        59.467        0.352         59.504         none
slow_cold 22     4    3   0.188 0.130         59.344 0.286        59.308        0.354         59.397         none
slow_cold 23     4    3   0.163 0.134         59.258 0.287        59.271        0.385         59.227         none
slow_cold 24     4    3   0.181 0.130         59.672 0.265        59.589        0.370         59.664         none
slow_cold 25     4    3   0.225 0.210         59.828 0.363        59.763        0.490         59.810         none
slow_cold 26     4    3   0.165 0.134         59.473 0.278        59.395        0.318         59.437         none
slow_cold 27     4    3   0.163 0.123         59.482 0.254        59.563        0.352         59.441         none
slow_cold 28     5    4   0.120 0.141         59.274 0.323        59.305        0.359         59.415         none
slow_cold 29     4    3   0.177 0.156         59.778 0.345        59.841        0.418         59.766         none
slow_cold 30     4    3   0.196 0.148         59.647 0.283        59.618        0.338         59.636         none
slow_cold 31     4    3   0.134 0.132         59.404 0.307        59.384        0.383         59.470         none
slow_cold 32     4    3   0.196 0.141         59.710 0.327        59.753        0.414         59.747         none
slow_cold 33     4    3   0.185 0.165         59.315 0.340        59.231        0.442         59.353         none
slow_cold 34     4    3   0.159 0.145         59.864 0.305        59.747        0.472         59.830         none
slow_cold 35     4    3   0.170 0.144         59.601 0.286        59.589        0.399         59.628         none
slow_cold 36     4    3   0.157 0.136         59.466 0.281        59.407        0.387         59.402         none
slow_cold 37     4    4   0.156 0.131         59.240 0.295        59.125        0.344         59.360         none
slow_cold 38     4    4   0.185 0.152         59.484 0.311        59.114        0.347         59.176         none
slow_cold 39     4    3   0.152 0.116         59.755 0.268        59.697        0.389         59.720         none
slow_cold 40     4    3   0.144 0.105         59.479 0.243        59.530        0.374         59.585         none
slow_hot  1      4    3   0.188 0.155         59.528 0.293        59.476        0.428         59.600         none
slow_hot  2      4    3   0.206 0.144         59.338 0.304        59.131        0.330         59.321         none
slow_hot  3      4    3   0.166 0.144         59.401 0.268        59.379        0.374         59.447         none
slow_hot  4      4    3   0.155 0.119         59.403 0.275        59.434        0.345         59.392         none
slow_hot  5      4    3   0.155 0.137         59.374 0.308        59.240        0.388         59.365         none
slow_hot  6      4    3   0.195 0.154         59.008 0.318        58.856        0.453         58.905         none
slow_hot  7      5    4   0.146 0.117         58.956 0.244        58.935        0.378         58.951         none
slow_hot  8      4    3   0.148 0.122         59.257 0.290        59.226        0.399         59.123         none
slow_hot  9      4    3   0.159 0.115         59.279 0.279        59.298        0.377         59.340         none
slow_hot  10     4    3   0.217 0.184         59.416 0.294        59.277        0.377         59.405         none
slow_hot  11     4    3   0.152 0.119         59.464 0.312        59.387        0.374         59.496         none
slow_hot  12     5    4   0.157 0.123         58.941 0.316        58.902        0.407         58.967         none
slow_hot  13     4    3   0.199 0.137         59.155 0.290        59.198        0.363         59.281         none
slow_hot  14     5    4   0.200 0.178         58.680 0.345        58.700        0.400         58.770         none
slow_hot  15     4    3   0.181 0.141         59.181 0.337        59.114        0.366         59.168         none
slow_hot  16     4    3   0.210 0.152         59.465 0.319        59.362        0.399         59.535         none
slow_hot  17     4    3   0.148 0.126         59.370 0.286        59.400        0.359         59.341         none
slow_hot  18     4    3   0.166 0.206         59.475 0.377        59.449        0.497         59.402         none
slow_hot  19     4    3   0.159 0.097         59.175 0.235        59.132        0.274         59.236         none
slow_hot  20     4    3   0.195 0.159         59.297 0.316        59.170        0.337         59.279         none
slow_hot  21     4    3   0.203 0.152         59.331 0.268        59.177        0.363         59.213         none
slow_hot  22     4    3   0.203 0.130         59.168 0.254        59.087        0.363         59.127         none
slow_hot  23     4    3   0.170 0.141         59.134 0.305        59.181        0.388         59.167         none
slow_hot  24     4    3   0.170 0.130         59.437 0.283        59.415        0.366         59.377         none
slow_hot  25     4    3   0.199 0.206         59.554 0.366        59.661        0.508         59.616         trim_dnl_vcm_high
slow_hot  26     4    3   0.173 0.133         59.219 0.264        59.172        0.322         59.195         none
slow_hot  27     4    3   0.177 0.137         59.196 0.268        59.162        0.345         59.218         none
slow_hot  28     5    4   0.157 0.123         58.881 0.327        58.816        0.352         58.899         none
slow_hot  29     4    3   0.166 0.144         59.384 0.312        59.394        0.363         59.348         none
slow_hot  30     4    3   0.210 0.159         59.244 0.319        59.216        0.352         59.187         none
slow_hot  31     4    3   0.148 0.137         59.297 0.285        59.160        0.376         59.261         none
slow_hot  32     4    3   0.166 0.170         59.453 0.367        58.645        0.399         59.354         none
slow_hot  33     4    3   0.170 0.169         59.084 0.318        59.025        0.380         58.988         none
slow_hot  34     4    3   0.188 0.141         59.497 0.316        58.750        0.425         59.516         none
slow_hot  35     4    3   0.210 0.177         59.287 0.327        58.535        0.414         58.697         none
slow_hot  36     4    3   0.191 0.132         59.160 0.300        59.209        0.398         59.215         none
slow_hot  37     4    4   0.196 0.148         58.886 0.248        58.877        0.308         59.142         none
slow_hot  38     4    3   0.188 0.151         59.037 0.323        58.970        0.387         58.971         none
slow_hot  39     4    3   0.163 0.126         59.413 0.286        59.407        0.385         59.302         none
slow_hot  40     4    3   0.184 0.119         59.387 0.308        59.303        0.425         59.384         none
========= ====== ==== === ===== ============= ====== ============ ============= ============= ============== =================

The worst figure of each row and corner, and the count of samples that miss
its limit, are listed below.

================== ========= ==================== ====== ======
Row                Corner    Limit                Worst  Missed
================== ========= ==================== ====== ======
trim_dnl_noiseless slow_cold at most 0.35         0.299  0
trim_dnl_noiseless slow_hot  at most 0.35         0.206  0
trim_dnl_vcm_low   slow_cold at most 0.5          0.363  0
trim_dnl_vcm_low   slow_hot  at most 0.5          0.377  0
trim_dnl_vcm_high  slow_cold at most 0.5          0.490  0
trim_dnl_vcm_high  slow_hot  at most 0.5          0.508  1
trim_sndr_vcm_low  slow_cold at least 57          58.775 0
trim_sndr_vcm_low  slow_hot  at least 57          58.535 0
trim_sndr_vcm_high slow_cold at least 57          58.910 0
trim_sndr_vcm_high slow_hot  at least 57          58.697 0
trim_sndr          slow_cold at least 57          58.740 0
trim_sndr          slow_hot  at least 57          58.680 0
trim_sndr_59       slow_cold at least 59, stretch 58.740 1
trim_sndr_59       slow_hot  at least 59, stretch 58.680 5
trim_dnl           slow_cold at most 0.5          0.365  0
trim_dnl           slow_hot  at most 0.5          0.217  0
================== ========= ==================== ====== ======

One sample misses a binding row. At slow_hot sample 25 trim_dnl_vcm_high
reads 0.508 LSB with VCM at 0.5005 V, on code 255. With VCM at 0.5000 V the
same part reads 0.199 LSB after trim and 0.206 LSB on a noiseless ramp, and
with VCM at 0.4995 V 0.366 LSB. A noiseless ramp of the model of that sample
at its words (4, 3) reads code 255 at -0.199 LSB with VCM at 0.5000 V and at
-0.461 LSB with VCM at 0.5005 V, so the VCM error of 0.5 mV takes 0.26 LSB
from a code that is already the narrowest, and the tester's noise adds the
rest. Sign-off runs seeds 1 to 20, where every VCM row holds, so the miss
shows only here. trim_sndr_59 (stretch) misses in 6 of the 80 samples, down
to 58.68 dB at slow_hot sample 14.

Code 255 and code 767 differ by up to 0.2 LSB before any VCM error, and a
VCM error narrows one of them and widens the other. On the model of slow_hot
sample 25, taking 0.6 fF off both sub-DAC nodes turned the narrow code from
255 to 767, so the noiseless figure at the VCM ends moved from 0.461 and
0.374 LSB to 0.388 and 0.432 LSB. The sum stays near 0.82 LSB, so the fixed
load of the sub-DAC node sets which end is worse, not how bad the pair is. Over
all 80 samples at their written words (model, 32 hits a code), the worst
noiseless figure at either VCM end read 0.476 LSB as drawn and 0.447 LSB with
0.2 or 0.4 fF taken off both sub-DAC nodes, so the drawing was left as it is.

Mismatch draws follow the order of the devices in the netlists. A seed of a
run on another drawing of the array is therefore another part, and only sets
of samples compare across drawings.
