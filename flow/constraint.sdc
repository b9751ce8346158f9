# ------------------------------------------------------------------------------
# constraint.sdc           pc_pulse clock, ports and derates
# ------------------------------------------------------------------------------
current_design pc_pulse

# ---- clock -------------------------------------------------------------------
set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- drivers and loads -------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The level shifter's input, its 12 um hv pull-down gate and an inverter.
set_load 0.04 [get_ports pulse]

# ---- output ------------------------------------------------------------------
set_output_delay -max 4.0 -clock clk [get_ports pulse]
set_output_delay -min 0.0 -clock clk [get_ports pulse]

# ---- asynchronous inputs -----------------------------------------------------
# test enters through the two-flop synchroniser. At the first edge after a
# reset release, each flop outside the synchroniser but the stretch counter's
# lowest bit loads its reset value again, so a release in any cycle moves the
# end of the stretch by one clock at most. Both keep a one-period bound from
# the pin and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {test rst_n}]
set_false_path -hold -from [get_ports {test rst_n}]

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
