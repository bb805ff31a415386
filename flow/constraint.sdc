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
# The core uses AQ at its row gates once WLE rises, and DQ at its write drivers
# once WRI rises, each a matched delay after WLEN or WREN reaches its pin. AQ
# first passes the core's input buffer and the predecoder, and DQ the input
# buffer and the write driver's data inverter, so each bit must reach its pin no
# later than the matched delay less that path after its enable's rising edge.
# The phases bench (samples 0, ss_cold and ff_hot, each at -40 C and 105 C) times
# all four paths from the pins, through the core's buffers, in ps:
#
#   corner            wlen_to_wle  aq_to_row  AQ budget  wren_to_wri  dq_to_driver  DQ budget
#   ss 1.08 V -40 C        1359.9      384.1      975.8        768.2         188.3      579.9
#   ss 1.08 V 105 C        1374.4      401.2      973.2        810.3         188.6      621.7
#   ff 1.32 V -40 C         547.4      175.1      372.3        334.0          74.0      260.1
#   ff 1.32 V 105 C         607.4      195.9      411.5        382.8          81.4      301.4
#
# Each corner takes the shortest budget of its own process and supply, because
# the core and the controller share one die and one supply. That pairing holds
# only with VDDC at the same voltage as VDD, which the macro requires. The flow,
# with both corners in one session, takes the fast one.
if {[info exists ::env(FLOW_CORNER)] && $::env(FLOW_CORNER) eq "slow"} {
  set address_budget 0.973
  set data_budget 0.579
} else {
  set address_budget 0.372
  set data_budget 0.260
}
set_output_delay -clock clk -reference_pin [get_ports WLEN] -max [expr {-$address_budget}] [get_ports {AQ[*]}]
set_output_delay -clock clk -reference_pin [get_ports WREN] -max [expr {-$data_budget}] [get_ports {DQ[*]}]
set_multicycle_path -setup 0 -to [get_ports {AQ[*] DQ[*]}]

# PCH_N, WLEN, SENSE and WREN carry the clock itself into the core, whose
# interlocks order them, so they get no output delay
