# ----------------------------------------------------------------------------
# layout.mk   Magic build and extraction of shrink_line
# ----------------------------------------------------------------------------
# Use from the project root: make -f layout/layout.mk layout

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout

.PHONY: layout layout_png

layout: $(LAYOUT)/shrink_line.gds $(LAYOUT)/shrink_line_lvs.sp $(LAYOUT)/shrink_line.spice

# Magic stops a failed script at the prompt, so stdin is closed and a GDS
# that is left over from an earlier run is removed first.
$(LAYOUT)/shrink_line.gds: layout/shrink_line.tcl
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/shrink_line.tcl < /dev/null > shrink_line.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT)/shrink_line.log >&2; exit 1; }

# The LVS schematic leaves out the estimated wire loads (cw_*), which are
# ideal capacitors that no layout can match.
$(LAYOUT)/shrink_line_lvs.sp: circuits/shrink_line.sp
	@mkdir -p $(LAYOUT)
	grep -v '^cw_' $< > $@

# Extracted netlist, capacitance only, in the schematic's port order
$(LAYOUT)/shrink_line.spice: $(LAYOUT)/shrink_line.gds $(LAYOUT)/shrink_line_lvs.sp \
                             signoff/shrink_line.toml circuits/shrink_stage.sp \
                             circuits/tap_latch.sp circuits/tap_latch_last.sp
	signoff extract signoff/shrink_line.toml shrink_line --to $(LAYOUT)

layout_png: $(LAYOUT)/shrink_line.gds
	$(PYTHON_EXE) layout/shrink_line_png.py $< doc/shrink_line_layout.png
