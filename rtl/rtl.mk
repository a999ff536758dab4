# ----------------------------------------------------------------------------
# rtl.mk   Icarus builds of the control and its testbench
# ----------------------------------------------------------------------------
# Use from the project root: make -f rtl/rtl.mk tb

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

CELL_DIR   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELLS      := $(CELL_DIR)/sg13g2_stdcell.v $(CELL_DIR)/sg13g2_udp.v
BUILD      := build/rtl
IVERILOG   := iverilog -g2012 -gno-specify
RTL        := rtl/tdc_control.sv
LINE_MODEL := model/shrink_line_model.sv

# The kit's cell models carry specify paths that Icarus cannot time. Its
# "sorry: ifnone" notes are dropped from the log, every other line is kept.
define compile
	@mkdir -p $(BUILD)
	$(IVERILOG) -s $(1) -o $@ $(2) $(CELLS) 2> $@.log; \
	status=$$?; grep -v 'sorry: ifnone' $@.log >&2; exit $$status
endef

.PHONY: rtl tb

rtl: $(BUILD)/tdc_control.vvp $(BUILD)/tdc_control_gates.vvp

$(BUILD)/tdc_control.vvp: rtl/tdc_control_cosim.sv $(RTL)
	$(call compile,tdc_control_cosim,rtl/tdc_control_cosim.sv $(RTL))

# The power bench runs the gate-level netlist, so that its activity dump
# names the nets that OpenSTA times.
$(BUILD)/tdc_control_gates.vvp: rtl/tdc_control_cosim.sv $(BUILD)/tdc_control_synth.v
	$(call compile,tdc_control_cosim,-DDUMP_ACTIVITY rtl/tdc_control_cosim.sv $(BUILD)/tdc_control_synth.v)

# Gate-level netlist for the power bench, typical library
$(BUILD)/tdc_control_synth.v: rtl/synth.tcl $(RTL)
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -c rtl/synth.tcl

$(BUILD)/tdc_control_tb.vvp: tb/tdc_control_tb.sv $(LINE_MODEL) $(RTL)
	$(call compile,tdc_control_tb,tb/tdc_control_tb.sv $(LINE_MODEL) $(RTL))

tb: $(BUILD)/tdc_control_tb.vvp
	vvp -n $< | tee $(BUILD)/tdc_control_tb.out
	@grep -q '^failures = 0$$' $(BUILD)/tdc_control_tb.out
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/tdc_control_tb.out
