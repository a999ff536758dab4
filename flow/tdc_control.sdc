# ----------------------------------------------------------------------------
# tdc_control.sdc   Clock, port budgets and derates of tdc_control
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---- Clock -----------------------------------------------------------------
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Drivers and loads -----------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Derates ---------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- Port groups -----------------------------------------------------------
set sequencer_in  [get_ports {conv fire}]
set interval_in   [get_ports done]
set latch_in      [get_ports {therm[*]}]
set readout_out   [get_ports {code[*] valid ovf err}]
set column_out    [get_ports {cal arm clr_n clr_last_n up dn preset}]

# ---- Input budgets ---------------------------------------------------------
# Budgets count from the registers' mean clock arrival. Every -min is a kit
# flip-flop's clock-to-output at fast (0.1 ns).
set outside [at_mean_arrival clk]

# sequencer flip-flop's clock-to-output at slow (0.4 ns), 0.6 ns for its broadcast
set_input_delay {*}$outside -max 1.0 $sequencer_in
set_input_delay {*}$outside -min 0.1 $sequencer_in

# interval_gen's end flip-flop (0.4 ns) behind its 0.1 ns of extra clock delay
set_input_delay {*}$outside -max 1.0 $interval_in
set_input_delay {*}$outside -min 0.1 $interval_in

# tap 32 settles 7.5 ns after a slot's first edge, 2.5 ns after its second
set_input_delay {*}$outside -max 2.5 $latch_in
set_input_delay {*}$outside -min 0.1 $latch_in

# ---- Output budgets --------------------------------------------------------
# readout flip-flop's setup at slow (0.2 ns), 1.3 ns for the array's bus
set_output_delay {*}$outside -max 1.5 $readout_out
set_output_delay {*}$outside -min 0.0 $readout_out

# the column's own blocks, through one buffer on a local wire
set_output_delay {*}$outside -max 1.0 $column_out
set_output_delay {*}$outside -min 0.0 $column_out

# ---- Thermometer read ------------------------------------------------------
# The output register loads the thermometer on the third edge after the one
# that raises done, 7.5 ns after the taps have settled, and clr_n, which masks
# latch 32, has been high since before the laser edge. A refused conversion
# loads constants. Setup is checked one period late, hold as before.
set thermometer [get_ports {therm[*]}]
set latch_mask  [get_fanin -flat -to [get_ports clr_n] -startpoints_only -only_cells]
set result      [get_fanin -flat -to $readout_out -startpoints_only -only_cells]
set_multicycle_path -setup 2 -from $thermometer -to $result
set_multicycle_path -hold  1 -from $thermometer -to $result
set_multicycle_path -setup 2 -from $latch_mask  -to $result
set_multicycle_path -hold  1 -from $latch_mask  -to $result

# ---- Reset -----------------------------------------------------------------
# rst_n is asynchronous and enters only the reset synchroniser, which times
# its release. Its delay is bounded to one period and it has no hold check.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
