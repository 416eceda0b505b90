* deliberate test bug: a pulse_receiver whose latch is a behavioural source
.subckt pulse_receiver input output vdd vss
xa input first vdd vss inverter_pair
blatch output vss v = v(first) > 0.6 ? v(vdd) : 0
.ends pulse_receiver
