* Behavioural stand-ins for the receiver bench test only. They are never part of the slice.

.subckt rx_termination pad bias vdd vss
rterm pad bias 50
vbias bias vss 0.6
.ends rx_termination

* The state swings between -1 and 1 and is moved only while pad minus bias is past a threshold.
* The output follows the state (or its inverse for sense=-1) after exactly the delay of a matched line.
.subckt pulse_receiver input output vdd vss
.param th_set=0.04 th_reset=0.07 delay=300p sense=1
bdrive vss state i = ((v(input, vss) - 0.6 > th_set) && (v(state, vss) < 1) ? 1m : 0) - ((0.6 - v(input, vss) > th_reset) && (v(state, vss) > -1) ? 1m : 0)
cstate state vss 10f
rstate state vss 1g
bprompt prompt vss v = sense * v(state, vss) > 0 ? v(vdd, vss) : 0
rsend prompt sent 50
tdelay sent vss far vss z0=50 td={delay}
rfar far vss 50
bout output vss v = 2 * v(far, vss)
.ends pulse_receiver
