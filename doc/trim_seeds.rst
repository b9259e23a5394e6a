.. ----------------------------------------------------------------------------
.. trim_seeds.rst  production trim over many mismatch seeds
.. ----------------------------------------------------------------------------

========================================
escmerge production trim over many seeds
========================================

1. Run
======

The trim rows of sign-off hold 20 mismatch seeds at slow_cold and slow_hot.
``make trim-seeds`` runs the trim testbench outside sign-off at 40 seeds at
both corners::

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

2.1 Forty seeds
---------------

The run at 40 seeds has not been made on the present design. It waits for the
settling fix of the plate drivers, which changes the residue that the model
takes at slow_cold.

2.2 Eight seeds
---------------

Eight seeds at each corner were run on commit 0403109 with
``signoff sim signoff/escmerge.toml trim --corner slow_cold,slow_hot --samples 8 -j 2 --out build/sim_t5``.
The table below was written by ``tools/trim_seeds.py`` from that run.

========= ====== ==== === ===== ============= ====== ============ ============= ============= ============== ==================
Corner    Sample T128 T64 DNL   DNL noiseless SNDR   DNL, VCM low SNDR, VCM low DNL, VCM high SNDR, VCM high Missed
========= ====== ==== === ===== ============= ====== ============ ============= ============= ============== ==================
slow_cold 1      4    3   0.267 0.249         59.728 0.351        59.669        0.474         59.830         none
slow_cold 2      4    3   0.372 0.354         59.214 0.434        59.109        0.491         59.149         trim_dnl_noiseless
slow_cold 3      4    3   0.296 0.267         59.526 0.325        59.530        0.391         59.533         none
slow_cold 4      4    3   0.271 0.238         59.513 0.318        59.537        0.358         59.575         none
slow_cold 5      4    3   0.213 0.166         59.474 0.249        59.376        0.380         59.441         none
slow_cold 6      4    3   0.205 0.180         59.381 0.271        59.344        0.441         59.332         none
slow_cold 7      4    3   0.391 0.372         59.452 0.445        59.377        0.478         59.468         trim_dnl_noiseless
slow_cold 8      4    3   0.195 0.184         59.187 0.237        59.125        0.310         59.298         none
slow_hot  1      5    4   0.178 0.206         58.788 0.281        59.492        0.442         58.968         none
slow_hot  2      4    3   0.212 0.179         59.112 0.299        58.963        0.437         59.080         none
slow_hot  3      4    3   0.195 0.140         59.295 0.238        59.266        0.332         59.338         none
slow_hot  4      4    3   0.195 0.155         59.226 0.260        59.278        0.343         59.231         none
slow_hot  5      4    3   0.173 0.140         59.332 0.253        59.218        0.329         59.345         none
slow_hot  6      4    3   0.213 0.176         59.296 0.271        59.222        0.459         59.315         none
slow_hot  7      4    3   0.194 0.147         59.340 0.274        59.312        0.394         59.261         none
slow_hot  8      4    3   0.198 0.158         59.065 0.288        59.052        0.401         58.957         none
========= ====== ==== === ===== ============= ====== ============ ============= ============= ============== ==================

The worst figure of each row over the samples, and the samples that miss it,
are listed below (written by the same script).

================== ========= ==================== ====== ======
Row                Corner    Limit                Worst  Missed
================== ========= ==================== ====== ======
trim_dnl_noiseless slow_cold at most 0.35         0.372  2
trim_dnl_noiseless slow_hot  at most 0.35         0.206  0
trim_dnl_vcm_low   slow_cold at most 0.5          0.445  0
trim_dnl_vcm_low   slow_hot  at most 0.5          0.299  0
trim_dnl_vcm_high  slow_cold at most 0.5          0.491  0
trim_dnl_vcm_high  slow_hot  at most 0.5          0.459  0
trim_sndr_vcm_low  slow_cold at least 57          59.109 0
trim_sndr_vcm_low  slow_hot  at least 57          58.963 0
trim_sndr_vcm_high slow_cold at least 57          59.149 0
trim_sndr_vcm_high slow_hot  at least 57          58.957 0
trim_sndr          slow_cold at least 57          59.187 0
trim_sndr          slow_hot  at least 57          58.788 0
trim_sndr_59       slow_cold at least 59, stretch 59.187 0
trim_sndr_59       slow_hot  at least 59, stretch 58.788 1
trim_dnl           slow_cold at most 0.5          0.391  0
trim_dnl           slow_hot  at most 0.5          0.213  0
================== ========= ==================== ====== ======

trim_dnl_noiseless misses at slow_cold samples 2 and 7 (0.354 and 0.372 LSB).
Both misses lie on codes 64, 320, 576 and 832 or 191, 447, 703 and 959, which
no trim word moves, and come from the residue of the C64 move at the next
latch edge (3.2e-3 and 4.5e-3 of the move), which the settling fix is to
remove.

At slow_hot sample 1 the solver wrote (5, 4). On a noiseless ramp its DNL is
within 0.01 LSB of that of (4, 3), but its INL is 0.55 LSB against 0.36, so
its SNDR reads 0.8 dB lower. The solver weighs the DNL alone.

The same draws run with the solver before its bend terms (commit e7aaf53,
``--out build/sim_t4``) missed trim_dnl_vcm_high at slow_hot samples 3 and 8
(0.503 and 0.510 LSB). There the solver wrote TRIM64 = 4, while 3 gives
0.336 and 0.364 LSB on a noiseless ramp. With the bend terms the solver writes
3 and both samples hold.

Mismatch draws follow the order of the devices in the netlists. A seed of a
run on another drawing of the array is therefore another part, and only sets
of samples compare across drawings.
