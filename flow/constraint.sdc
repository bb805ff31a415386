current_design lyssram_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive, and the core's input buffer with its wire as load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# inputs from the chip's own logic
# The chip may spend 60% of the cycle ahead of the macro, and may launch from
# a flop on the same edge, so no hold time is granted beyond the pin.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.6 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# registered address and data into the core
# The core lets WLEN and WREN through a matched delay before it uses AQ and DQ
# (WLE at the decoder, WRI at the write drivers), so each bit must reach its pin
# within that delay of the enable's rising edge, on the same edge. WREN to WRI is
# the shorter of the two everywhere (phases bench, wren_to_wri_ps against
# wlen_to_wle_ps): 661 ps at ss_cold and 703 ps with it at 105 C, 335 ps at
# ff_hot and 292 ps with it at -40 C. It binds AQ too, which leaves the predecoder
# its time. Each corner takes the shortest delay of its own process and supply,
# because the core and the controller share one die. The flow, with both corners
# in one session, takes the fast one.
if {[info exists ::env(FLOW_CORNER)] && $::env(FLOW_CORNER) eq "slow"} {
  set matched_delay 0.661
} else {
  set matched_delay 0.292
}
set_output_delay -clock clk -reference_pin [get_ports WLEN] -max [expr {-$matched_delay}] [get_ports {AQ[*]}]
set_output_delay -clock clk -reference_pin [get_ports WREN] -max [expr {-$matched_delay}] [get_ports {DQ[*]}]
set_multicycle_path -setup 0 -to [get_ports {AQ[*] DQ[*]}]

# PCH_N, WLEN, SENSE and WREN carry the clock itself into the core, whose
# interlocks order them, so they get no output delay
