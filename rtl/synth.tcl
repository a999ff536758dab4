# ----------------------------------------------------------------------------
# synth.tcl   Typical-corner netlist of tdc_control for power
# ----------------------------------------------------------------------------
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/tdc_control.sv
yosys synth -top tdc_control -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys write_verilog -noattr -noexpr build/rtl/tdc_control_synth.v
yosys stat -liberty $liberty

# ---- Free clock count ------------------------------------------------------

# Flip-flops and clock-gate latches clocked by clk or by its inverse
yosys log "Cells on the free clock:"
yosys select -set free_clock w:clk %co:+\[CLK\] w:clk %co:+\[A\] %co:+\[Y\] %co:+\[CLK\] %u w:* %d t:sg13g2_inv_* %d
yosys stat @free_clock
