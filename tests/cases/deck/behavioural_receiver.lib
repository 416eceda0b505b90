* deliberate test bug: a library section holding a behavioural pulse_receiver
.lib receiver
.subckt pulse_receiver input output vdd vss
bideal output vss v = v(input) > 0.6 ? v(vdd) : 0
.ends pulse_receiver
.endl receiver
