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

# deserializer words
# the word clock reaches this port and the deserializers on one node of the slice, and make
# word-timing (build/runs/word_timing) gives the word's earliest change after its rising edge
# and fastest edge with the logic's 5.7 fF and no route (fast), and its latest change and
# slowest edge through 928 um of Metal2 and Metal3 at the platform's setRC (1.89 kohm and
# 163 fF), the route estimated to the farthest deserializer (slow)
set_input_delay -clock word_clock -max 0.570 [get_ports deserializer_word*]
set_input_delay -clock word_clock -min 0.123 [get_ports deserializer_word*]
set_input_transition -max 0.603 [get_ports deserializer_word*]
set_input_transition -min 0.032 [get_ports deserializer_word*]

# traffic to the client, whose logic runs on the logic_clock port, so its delays count
# from that port's clock arrival
set_output_delay -clock logic_clock -reference_pin [get_ports logic_clock] -max 3.0 [get_ports traffic*]
set_output_delay -clock logic_clock -reference_pin [get_ports logic_clock] -min 0.0 [get_ports traffic*]

# the delay line holds each code for the settle count of 16 clocks before errors are counted,
# so its code needs only to settle within half a logic clock
set_output_delay -clock logic_clock -max [expr {$logic_period / 2}] [get_ports delay_code*]
set_output_delay -clock logic_clock -min 0.0 [get_ports delay_code*]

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

# the status crossing's hold registers are read at least one APB clock after they load
set_max_delay $apb_period -ignore_clock_latency -from [get_cells *status_crossing.held.hold*] \
  -to [get_cells *status_crossing.destination_data*]
set_false_path -hold -from [get_cells *status_crossing.held.hold*] -to [get_cells *status_crossing.destination_data*]

# the command fields and the command register are the command crossing's hold, refused to
# writes until the command has been taken, and the core reads them at least one logic clock
# after the load
set command_fields [get_cells {registers.live* registers.window* registers.sweep_timeout*
  registers.slip_timeout* registers.manual_code* registers.repair_field* registers.recentre_span*
  registers.recentre_timeout* registers.command_register* registers.continue_register*}]
set_max_delay $logic_period -ignore_clock_latency -from $command_fields -to [get_clocks logic_clock]
set_false_path -hold -from $command_fields -to [get_clocks logic_clock]

# APB sets the address and direction a clock ahead of penable, and the read multiplexer
# depends on them alone, so they have two APB clocks to prdata and pslverr
set_multicycle_path 2 -setup -from [get_ports {paddr* psel pwrite}] -to [get_ports {prdata* pslverr}]
set_multicycle_path 1 -hold -from [get_ports {paddr* psel pwrite}] -to [get_ports {prdata* pslverr}]

# the gearboxes load their word only on the word clock edge where logic_clock falls, so the
# logic's hold check is against the next such load, one word clock after the edge that the
# timer would otherwise take
set_multicycle_path -hold 1 -start -from [get_cells *gearbox.word*] -to [get_clocks logic_clock]

# snapshots, slips, the skew flags, the sweep's record, the re-centring's walls and the training
# clocks hold still whenever the status lets them be read; the pass map is decoded from the record
# synthesis names a flop after one of the names of the net that it drives, or leaves it unnamed
# and names the net (the walls and training clocks), so a flop is taken by either name
set static_patterns {*.count_snapshot* *.error_counts* *.slips* *.record* *.walls* *.training_clocks*
  *.skewed*}
set static_candidates [get_cells -quiet $static_patterns]
set static_nets [get_nets -quiet $static_patterns]
if {[llength $static_nets] > 0} {
  lappend static_candidates {*}[get_cells -of_objects [get_pins -of_objects $static_nets -filter "direction == output"]]
}
set static_reads [dict create]
foreach cell $static_candidates {
  if {[string match sg13g2_*df* [get_property $cell ref_name]]} {
    dict set static_reads [get_full_name $cell] $cell
  }
}
set static_reads [dict values $static_reads]
set_false_path -from $static_reads -to [get_ports prdata*]

# the live mask is loaded by a command, and the slip search only reads it after the settle
# at the present code (at least 16 logic clocks), so its paths into the search's registers
# have two logic clocks; in the clock after a load the search's registers take nothing
set search_registers [get_cells {sequencer.qualified* sequencer.matched* sequencer.slips*}]
set_multicycle_path 2 -setup -from [get_cells sequencer.live*] -to $search_registers
set_multicycle_path 1 -hold -from [get_cells sequencer.live*] -to $search_registers
