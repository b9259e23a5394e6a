* ----------------------------------------------------------------------------
* setup.inc  typical corner and schematic cells for hand runs
* ----------------------------------------------------------------------------
* model/blocks.py writes its own setup.inc beside each deck it runs, with the
* signoff header and cells of that run. This one lets a deck run here by hand
* (ngspice -b weights.sp) under the kit's .spiceinit, which finds the model
* libraries below and loads the OSDI models (PDK_ROOT and PDK set).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2 vref=1.0 vcm=0.5

.include ../../circuit/sample_switch.spice
.include ../../circuit/cap_array.spice
.include ../../circuit/plate_driver.spice
.include ../../circuit/preamp.spice
.include ../../circuit/latch.spice
.include ../../bench/plate_widths.inc
