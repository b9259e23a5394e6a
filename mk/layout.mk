# ----------------------------------------------------------------------------
# layout.mk  drawn DAC array and its plot
# ----------------------------------------------------------------------------

KLAYOUT_PATH   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CAP_ARRAY_GDS  := build/gds/cap_array.gds
CAP_ARRAY_PNG  := doc/cap_array.png

export KLAYOUT_PATH

.PHONY: layout layout-plot

layout: $(CAP_ARRAY_GDS)

$(CAP_ARRAY_GDS): tools/draw_cap_array.py
	mkdir -p $(dir $@)
	klayout -zz -r tools/draw_cap_array.py -rd out=$@

layout-plot: $(CAP_ARRAY_GDS)
	klayout -zz -r tools/plot_cap_array.py -rd gds=$(CAP_ARRAY_GDS) -rd png=$(CAP_ARRAY_PNG)
