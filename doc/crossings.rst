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
CI runs every configuration there. ``signoff validate`` accepts it and
``signoff lock`` still passes. The whole set is run by one command, which
leaves its log in ``build/crossings.log`` and its run folders in
``build/crossings/spec``::

    make crossings

It calls ``signoff sim bench/crossings.toml hold noise offset settle startup
convert --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs -j 3
--out build/crossings``. The corners and testbenches can be narrowed through
``CROSSING_CORNERS`` and ``CROSSING_BENCHES``. signoff exits non-zero when a
run gives no value, and the target then fails.

Supply and temperature alone can also be moved with ``--at`` on a locked
corner. ``signoff sim signoff/escmerge.toml noise hold --corner fast_hot --at
vdd=1.08`` gave the same figures as ff_hot_low (302.07 uV rms and 0.196 LSB).
The passive corners cannot be set that way, so the configuration carries all
five.

The testbenches of each block are listed below. The offset testbench runs the
five mismatch samples of its row at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Block
     - Testbench
     - Rows
   * - sample_switch
     - hold
     - hold_droop
   * - preamp, latch
     - noise, offset
     - comparator_noise, offset_cm_shift
   * - plate_driver, cap_array
     - settle
     - settle_residue
   * - whole converter
     - startup, convert
     - startup_convert, startup_drdy, convert, convert_cm

The sfdr testbench (the switch's SFDR and stress margin) takes about 3 min a
corner, so it is left out of the default set. It was run at the two ff
crossings of highest and lowest supply (section 3.2). The DC-input sets and
power were not run at the crossings.

3. Results
==========

Every figure below comes from the schematic with estimated junction and wire
loads, from ``make crossings`` on the circuits of commit 460b1d9. The
testbench runs took 754 s in all, measured from the run folders, with two
convert runs stopped early.

.. list-table::
   :header-rows: 1
   :widths: 16 11 10 10 10 10 10 23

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
     - 0.196
     - no result
     - 0.043
     - 0.013
     - 0.179
     - No result at ff_cold_high, where the testbench finds no operating
       point (section 4). Met at the others.
   * - comparator_noise
     - 400 uV rms
     - 302.1
     - 245.6
     - 257.7
     - 309.7
     - 302.2
     - met
   * - offset_cm_shift, worst of 5 samples
     - 0.5 mV
     - 0.122
     - 0.137
     - 0.103
     - 0.103
     - 0.107
     - met
   * - settle_residue
     - 0.25 LSB
     - 0.011
     - 0.008
     - 0.010
     - 0.012
     - 0.026
     - met
   * - startup_convert
     - 16 LSB
     - 4.9
     - 4.9
     - 3.9
     - 5.9
     - 4.9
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
     - 3.5
     - no result
     - 3.5
     - 3.5
     - no result
     - Not met at ff_cold_high (no operating point) and ff_hot_wcs (time
       step too small), section 4.
   * - convert_cm
     - 16 LSB
     - 3.5
     - no result
     - 4.5
     - 3.5
     - no result
     - as convert

The testbenches also print figures that no row holds yet. They are given
below with the design target of finding R29 in the design review, a VCM
deviation of at most 0.5 mV at every latch edge.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
     - Against 0.5 mV
   * - convert.vcm_deviation_mv
     - 2.78
     - no result
     - 0.048
     - 0.27
     - no result
     - over at ff_hot_low
   * - settle.vcm_dev_c128_mv
     - -2.51
     - -0.030
     - -0.044
     - -0.27
     - -2.58
     - over at ff_hot_low and ff_hot_wcs
   * - convert.c128_settle_mv
     - 1.81
     - no result
     - 0.052
     - 0.18
     - no result
     - (C128's settled error)

The VCM sag at the two hot ff crossings is the leakage of the off VCM switches
that finding R29 describes at fast_hot. Neither the lower supply nor the
opposite passive corner changes it by more than 0.1 mV.

3.1 Whole converter at reltol=1e-4
----------------------------------

The converter fixture of commit 460b1d9 sets ``reltol=1e-3``, which finding
R28 of the design review rules out wherever the comparator decides. The
startup and convert runs were therefore repeated on scratch copies of the
decks that ``make crossings`` wrote, with only that option changed to
``reltol=1e-4`` and run by ngspice directly. Those figures are given below.
The ff_cold_high convert run also needed ``uic`` on its transient (section
4).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
     - Limit
   * - startup.error_lsb
     - 4.9
     - 4.9
     - 4.9
     - 4.9
     - 4.9
     - 16 LSB
   * - startup.early_drdy
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - convert.error_lsb
     - 4.5
     - 4.5 (uic)
     - 4.5
     - 4.5
     - 3.5
     - 16 LSB
   * - convert.cm_error_lsb
     - 4.5
     - 4.5 (uic)
     - 4.5
     - 4.5
     - 3.5
     - 16 LSB
   * - convert.vcm_deviation_mv
     - 2.77
     - 0.035 (uic)
     - 0.045
     - 0.27
     - 2.82
     - 0.5 mV (R29)
   * - convert.c128_settle_mv
     - 1.81
     - 0.049 (uic)
     - 0.053
     - 0.21
     - 1.88
     -

A convert run at reltol=1e-4 took 150 to 177 s of CPU and a startup run 49 to
63 s. The whole crossing set is therefore near 25 CPU-minutes once the fixture
runs at reltol=1e-4.

3.2 Sampling switch at two crossings
------------------------------------

The sfdr testbench was run on its own with ``signoff sim bench/crossings.toml
sfdr --corner ff_cold_high,ff_hot_low -j 2 --out build/crossings_sfdr``, on
the same circuits. ``make crossings CROSSING_BENCHES=sfdr
CROSSING_CORNERS=ff_cold_high,ff_hot_low`` repeats it. The runs took 181 and
165 s, and their results are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - ff_cold_high
     - ff_hot_low
     - Status
   * - switch_sfdr, at least 70 dB
     - 87.69 dB
     - 87.61 dB
     - met
   * - stress_margin, at least 0 V
     - -0.826 V
     - -0.636 V
     - not met, as at every locked corner

At ff_cold_high the stress margin is 0.07 V worse than at fast_hot
(-0.757 V), the worst locked corner.

4. Failures
===========

Two kinds of failure stopped runs at the crossings. Both are failures of the
testbenches' solution. Apart from stress_margin, which is missed at every
corner, no run that completed missed a row.

At ff_cold_high the hold testbench found no operating point for its 0.95 V
case and the convert testbench none at all. Both start with the sampling
switches open, so each top plate is held at DC only by the leakage of its off
switch, which is smallest at -40 C. On scratch copies an initial condition on
the held top plate let hold run (0.010 LSB), and ``uic`` let convert run
(section 3.1). The design failure note on the cold operating point gives the
runs. The testbenches in the project are unchanged, so ``make crossings``
still fails at this corner.

At ff_hot_wcs the convert run stopped on a time step too small at 418 ns with
the fixture's reltol=1e-3, and ran through at reltol=1e-4. The design failure
note on the time-step stop at ff_hot_wcs gives the details.
