# clocks
set word_period 4.0
set logic_period [expr {2 * $word_period}]
set apb_period 10.0
set derate 0.05

create_clock -name word_clock -period $word_period [get_ports word_clock]

# the divider register is followed by the kit buffer of clock_root, and the clock is defined
# on that buffer, because the tree builder stops on a clock defined at a register output
create_generated_clock -name logic_clock -source [get_ports word_clock] -divide_by 2 \
  [get_pins logic_clock_root.buffer/X]

# 100 MHz is the fast end of a peripheral bus, so timing closed here holds at any slower pclk
create_clock -name pclk -period $apb_period [get_ports pclk]

# the flow reads this file again once the tree is built, and the clocks are then propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# serializer words
# the word clock reaches this port and the serializers on one node of the slice, so the
# latches' setup and hold at its falling edge from make word-timing (build/runs/word_timing,
# worst corner) apply here
# the max adds 159 ps, the Elmore delay of 928 um of Metal2 and Metal3 at the platform's setRC
# (1.89 kohm and 163 fF) into a 2.6 fF pin, the route estimated to the farthest serializer, and
# the min takes the nearest with no route
set_load 0.166 [get_ports serializer_word*]
set_output_delay -clock word_clock -clock_fall -max 0.412 [get_ports serializer_word*]
set_output_delay -clock word_clock -clock_fall -min 0.002 [get_ports serializer_word*]

# traffic from the client, whose logic runs on the logic_clock port, so its delays count
# from that port's clock arrival
set_input_delay -clock logic_clock -reference_pin [get_ports logic_clock] -max 3.0 [get_ports traffic*]
set_input_delay -clock logic_clock -reference_pin [get_ports logic_clock] -min 0.2 [get_ports traffic*]

# apb: 3 ns of the bus fabric each way, 4 ns left for the read multiplexer
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata* presetn}]
set apb_outputs [get_ports {prdata* pready pslverr}]
set_input_delay -clock pclk -max 3.0 $apb_inputs
set_input_delay -clock pclk -min 0.5 $apb_inputs
set_output_delay -clock pclk -max 3.0 $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# exceptions

# reset_n clears only the synchronisers, which release it in each clock domain
set_false_path -from [get_ports reset_n]

# the first stage of every synchroniser samples an asynchronous input
set synchroniser_inputs [get_pins *synchroniser.meta*/D]
set_max_delay $logic_period -ignore_clock_latency -to $synchroniser_inputs
set_false_path -hold -to $synchroniser_inputs

# the return crossing's hold registers are read at least one APB clock after they load
set_max_delay $apb_period -ignore_clock_latency -from [get_cells *return_crossing.held.hold*] \
  -to [get_cells *return_crossing.destination_data*]
set_false_path -hold -from [get_cells *return_crossing.held.hold*] -to [get_cells *return_crossing.destination_data*]

# the request register (pattern and repair) is the pattern crossing's hold, still from the
# load until the request has been taken, and the core reads it at least one logic clock after
# the load
set pattern_request [get_cells registers.request*]
set_max_delay $logic_period -ignore_clock_latency -from $pattern_request -to [get_clocks logic_clock]
set_false_path -hold -from $pattern_request -to [get_clocks logic_clock]

# APB sets the address and direction a clock ahead of penable, and the read multiplexer
# depends on them alone, so they have two APB clocks to prdata and pslverr
set_multicycle_path 2 -setup -from [get_ports {paddr* psel pwrite}] -to [get_ports {prdata* pslverr}]
set_multicycle_path 1 -hold -from [get_ports {paddr* psel pwrite}] -to [get_ports {prdata* pslverr}]
