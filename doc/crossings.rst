.. ----------------------------------------------------------------------------
.. crossings.rst  corner crossings outside the locked corners
.. ----------------------------------------------------------------------------

==========================
escmerge corner crossings
==========================

1. Corners
==========

The locked limits hold four corners: typ (tt, 1.20 V, 27 C), slow_cold (ss,
1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V,
105 C). The resistor, capacitor and HBT corners are wcs with ss and bcs with
ff. The supply range of 1.08 to 1.32 V and the temperature range of -40 to
105 C allow five more crossings, which are run once outside sign-off with the
shortest testbench of each block. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 12 14 40

   * - Corner
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
     - What it adds to the locked corners
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
     - Fast, leaking devices with the least gate drive
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - Fastest edges and the highest supply at the cold end
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow_cold with the opposite passive corner
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
     - slow_hot with the opposite passive corner
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs
     - fast_hot with the opposite passive corner

HBT is listed for completeness, since escmerge holds no HBT.

2. Running the crossings
========================

The corners are defined in ``bench/crossings.toml``, a configuration that
includes the sign-off configuration and adds the five corners. Every row
therefore keeps its locked limit. The file lies outside ``signoff/``, because
CI runs every configuration there. ``signoff validate`` accepts it. The whole
set is run by one command, which draws the array first and leaves its log in
``build/crossings.log`` and its run folders in ``build/crossings/spec``::

    make crossings

It calls ``signoff sim bench/crossings.toml hold noise offset settle startup
convert sfdr --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
-j 4 --out build/crossings``. The corners and testbenches can be narrowed
through ``CROSSING_CORNERS`` and ``CROSSING_BENCHES``. signoff exits non-zero
when a run gives no value or a row is missed, and the target then fails. Note
that stress_margin is missed at every corner, locked or crossed, so the target
fails today even when every run completes.

Supply and temperature alone can also be moved with ``at`` on a locked
corner. ff_cold_high is fast_hot at -40 C, and the project rows that run hold
and convert there (section 4) give the same figures as the crossing to the
last printed digit. The passive corners cannot be set that way, so the
configuration carries all five.

The testbenches of each block are listed below. The offset testbench runs the
five mismatch samples of its rows at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Block
     - Testbench
     - Rows
   * - sample_switch
     - hold, sfdr
     - hold_droop, switch_sfdr, stress_margin
   * - preamp, latch
     - noise, offset
     - comparator_noise, offset_cm_shift, preamp_loop_gain,
       preamp_hysteresis
   * - plate_driver, cap_array
     - settle
     - settle_residue
   * - whole converter
     - startup, convert
     - startup_convert, startup_drdy, convert, convert_cm, vcm_deviation

The DC-input sets, the fine DC sequences and power were not run at the
crossings.

3. Results
==========

Every figure below comes from one run of ``make crossings CROSSING_JOBS=8``
on commit 0cfee2f, the commit of the datasheet's electrical characteristics.
The preamp, latch, switch and plate drivers are simulated from their
schematics with estimated junction and wire loads. The array is simulated from
its extracted netlist (capacitance only) in hold, settle, sfdr, startup and
convert. noise and offset hold no array. The override of the corners gives the
rows with mismatch samples (offset and settle) their samples at every
crossing. Every run completed, and the results are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 11 10 10 10 10 10 17

   * - Row
     - Limit
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
     - Status
   * - hold_droop
     - 0.25 LSB
     - 0.167
     - 0.018
     - 0.007
     - 0.014
     - 0.171
     - met
   * - switch_sfdr
     - 70 dB
     - 87.31
     - 88.50
     - 86.90
     - 91.19
     - 87.73
     - met
   * - stress_margin
     - 0 V
     - -0.637
     - -0.826
     - -0.726
     - -0.679
     - -0.770
     - not met, as at every locked corner
   * - comparator_noise
     - 400 uV rms
     - 315.7
     - 257.6
     - 269.5
     - 322.9
     - 313.5
     - met
   * - offset_cm_shift, worst of 5 samples
     - 0.5 mV
     - 0.122
     - 0.137
     - 0.103
     - 0.103
     - 0.107
     - met
   * - preamp_loop_gain, worst of 5 samples
     - 1
     - 0.455
     - 0.481
     - 0.475
     - 0.451
     - 0.457
     - met
   * - preamp_hysteresis, worst of 5 samples
     - 0.01 mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - settle_residue
     - 0.25 LSB
     - 0.132
     - 0.003
     - 0.001
     - 0.005
     - 0.136
     - met
   * - settle_residue_mismatch, worst of 10 samples
     - 0.25 LSB
     - 0.143
     - 0.003
     - 0.001
     - 0.005
     - 0.146
     - met
   * - settle_fraction, worst of 10 samples
     - 1e-4
     - 5.8e-4
     - 1.4e-5
     - 5.0e-6
     - 2.2e-5
     - 5.9e-4
     - missed at the hot ff crossings, from the VCM sag (section 3.1)
   * - startup_convert
     - 16 LSB
     - 6.9
     - 6.9
     - 6.9
     - 6.9
     - 5.9
     - met
   * - startup_drdy
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - convert
     - 16 LSB
     - 5.5
     - 5.5
     - 5.5
     - 5.5
     - 4.5
     - met
   * - convert_cm
     - 16 LSB
     - 5.5
     - 5.5
     - 5.5
     - 5.5
     - 4.5
     - met
   * - vcm_deviation
     - 0.5 mV
     - 0.310
     - 0.055
     - 0.055
     - 0.079
     - 0.345
     - met

Apart from stress_margin and settle_fraction, no row is missed at a crossing.
The stress margin is worst at ff_cold_high, 0.07 V below fast_hot (-0.758 V),
the worst locked corner. settle_fraction is held at slow_cold alone, because
the settle testbench counts the VCM sag from the off switches' leakage in its
residue on purpose. At the two hot ff crossings that sag is 0.31 to 0.35 mV,
5.8e-4 to 5.9e-4 of the 0.12 V move that the fraction is taken on, as at
fast_hot (5.7e-4), while the settling itself is done. vcm_deviation holds the
sag, and it is met.

The earlier run of these crossings, on commit b1f7cf4 before the VCM switches
got their 2 um floor, lost their VCM decoupling and the merging switch was
widened, read hold_droop and settle_residue within 0.03 LSB of this run,
vcm_deviation up to 0.1 mV lower, startup_convert 1 LSB lower, switch_sfdr
within 0.8 dB and the comparator rows within 0.01 mV.

3.1 VCM deviation at the hot ff crossings
-----------------------------------------

Leakage of the off VCM switches sags VCM most where the devices are fast and
hot. The row vcm_deviation holds convert's deviation at every latch edge at
0.5 mV (0.25 LSB), and the settle testbench prints VCM against its source at
the latch edges after the C128 and C64 moves. The figures at the two hot ff
crossings and at fast_hot are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ff_hot_low
     - ff_hot_wcs
     - fast_hot
     - Against 0.5 mV
   * - convert.vcm_deviation_mv
     - 0.310
     - 0.345
     - 0.312
     - met
   * - settle.vcm_dev_c128_mv
     - -0.208
     - -0.225
     - -0.225
     - met
   * - settle.vcm_dev_c64_mv
     - -0.186
     - -0.202
     - -0.202
     - met
   * - convert.c128_settle_mv
     - 0.306
     - 0.395
     - 0.293
     - (C128's settled error)

The fast_hot figures come from the same CI run on commit 0cfee2f. The sag at
the hot ff crossings stays under 70% of the limit, and neither the lower
supply nor the opposite passive corner moves it by more than 0.04 mV from
fast_hot. C128's settled error follows VCM, whose sag it carries since the
VCM decoupling was removed.

4. Failures
===========

The first crossing run, on commit 460b1d9 with the whole-converter fixture at
reltol=1e-3, had three runs that gave no value. Each was a failure of a
testbench's solution, and each is mended. The design failure notes on the
cold operating point and on the time-step stop at ff_hot_wcs give the runs.

.. list-table::
   :header-rows: 1
   :widths: 18 14 34 34

   * - Testbench
     - Crossing
     - Seen
     - Mended by
   * - hold
     - ff_cold_high
     - No operating point for the cases with the switch open.
     - An initial condition on the held top plate.
   * - convert
     - ff_cold_high
     - No operating point, at reltol=1e-3 and at 1e-4.
     - An initial condition on the two sub-DAC nodes, which float until
       the logic's first clock.
   * - convert
     - ff_hot_wcs
     - ``Timestep too small`` at 418 ns at reltol=1e-3.
     - reltol=1e-4 in the fixture. The run now completes.

Neither initial condition changes a code at the locked corners. The two mended
cases are kept as project rows on fast_hot with ``at = {temp = -40}``, which
is exactly ff_cold_high. They are listed below with the CPU time they add to
sign-off, measured from the run folders of ``signoff sim signoff/escmerge.toml
hold --corner fast_hot`` and ``signoff sim signoff/escmerge.toml convert
--corner fast_hot``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 28

   * - Row
     - Figure
     - Limit
     - Value
     - Added CPU time
   * - hold_droop_cold
     - hold.droop_lsb
     - 0.25 LSB
     - 0.009
     - 4 s
   * - convert_cold
     - convert.error_lsb
     - 16 LSB
     - 5.5
     - 110 s
