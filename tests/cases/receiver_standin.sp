* Behavioural stand-ins for the receiver bench test only. They are never part of the slice.

.subckt rx_termination pad bias vdd vss
rterm pad bias 50
vbias bias vss 0.6
.ends rx_termination

* the state swings between -1 and 1 and is moved only while pad minus bias is past a threshold
.subckt pulse_receiver input output vdd vss
.param th_set=0.04 th_reset=0.07
bdrive vss state i = ((v(input, vss) - 0.6 > th_set) && (v(state, vss) < 1) ? 1m : 0) - ((0.6 - v(input, vss) > th_reset) && (v(state, vss) > -1) ? 1m : 0)
cstate state vss 10f
rstate state vss 1g
bout output vss v = v(state, vss) > 0 ? v(vdd, vss) : 0
.ends pulse_receiver
