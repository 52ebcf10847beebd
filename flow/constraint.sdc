# shard_trim timing constraints

# trim_clk slew, 20-80%: the level shifter gives 19-50 ps over the corners (div bench)
set trim_clk_slew 0.060

# fastest ring frequency the search reaches, GHz, by Liberty corner
set ring_ghz_fastest {slow 1.977 fast 3.420}

# The sign-off timing loads one Liberty corner and names it in TRIM_LIBERTY_CORNER. The flow loads
# both in one session under one trim_clk period, and takes the slow corner's. The slow cells take
# about 2.3 times as long as the fast ones, more than the ratio of the two periods (1.73), so the
# slow corner binds.
if {[info exists ::env(TRIM_LIBERTY_CORNER)]} {
  set liberty_corner $::env(TRIM_LIBERTY_CORNER)
} else {
  set liberty_corner slow
}

# REFCLK at its +100 ppm limit, and the ring divided by 4 with 10% margin
set refclk_period [expr {20.0 / 1.0001}]
set trim_clk_period [expr {4.0 / ([dict get $ring_ghz_fastest $liberty_corner] * 1.1)}]

create_clock -name REFCLK -period $refclk_period [get_ports refclk]
create_clock -name trim_clk -period $trim_clk_period [get_ports trim_clk]
set_input_transition $trim_clk_slew [get_ports trim_clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
# The tester drives RST, TRIM_EN and CODE and reads the outputs on REFCLK's rising edge. Each side
# gets 40% of the period, which leaves 4 ns for the CODE pins' way through the mux to the DAC. The
# tester holds its inputs 1 ns past the edge, which covers the clock tree's latency.
set tester_inputs [get_ports {rst trim_en code_pin[*]}]
set tester_outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {refclk rst trim_en code_pin[*]}]
set_load 0.010 $tester_outputs

set_input_delay -clock REFCLK -max [expr {0.4 * $refclk_period}] $tester_inputs
set_input_delay -clock REFCLK -min 1.0 $tester_inputs
set_output_delay -clock REFCLK -max [expr {0.4 * $refclk_period}] $tester_outputs
set_output_delay -clock REFCLK -min 0.0 $tester_outputs

# crossings
# The gate enters the trim_clk domain through a two-flop synchroniser, and REFCLK reads the count
# only after the gate has been low for four of its cycles. Each way needs only a bound on the
# delay, one period of the capturing clock, and no hold check. The exceptions name registers, not
# clocks: OpenSTA drops the pulse-width checks of a clock that an exception starts from.
set refclk_registers [all_registers -clock REFCLK]
set trim_clk_registers [all_registers -clock trim_clk]
set_max_delay -ignore_clock_latency -from $refclk_registers -to $trim_clk_registers $trim_clk_period
set_false_path -hold -from $refclk_registers -to $trim_clk_registers
set_max_delay -ignore_clock_latency -from $trim_clk_registers -to $refclk_registers $refclk_period
set_false_path -hold -from $trim_clk_registers -to $refclk_registers

# RST releases the trim_clk registers with no synchroniser. The ring is stopped while RST is high,
# and at release every one of them holds its reset value with that same value at its D input, so a
# late release changes nothing.
set_false_path -from [get_ports rst] -to [get_clocks trim_clk]
