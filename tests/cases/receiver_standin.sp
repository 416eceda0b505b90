* Behavioural stand-ins for the receiver bench test only. They are never part of the slice.

* padload draws current from the pad at small swings only, as a receiver's Miller current does,
* so the pad's gain falls below that of a large pulse.
.subckt rx_termination pad bias vdd vss
.param padload=0
rterm pad bias 50
vbias bias vss 0.6
bload pad bias i = padload * v(pad, bias) / (1 + v(pad, bias) * v(pad, bias) / 0.01)
.ends rx_termination

* The state swings between -1 and 1 and is moved only while pad minus bias is past a threshold.
* With integrate=1 it is moved instead by a current of pad minus bias over 600 ohm, so it crosses
* zero from a rail once the pulse's area reaches 10 fF times 1 V times 600 ohm (6 mV ns).
* The output follows the state (or its inverse for sense=-1) after exactly the delay of a matched line.
.subckt pulse_receiver input output vdd vss
.param th_set=0.04 th_reset=0.07 delay=300p sense=1 integrate=0
bdrive vss state i = (1 - integrate) * (((v(input, vss) - 0.6 > th_set) && (v(state, vss) < 1) ? 1m : 0) - ((0.6 - v(input, vss) > th_reset) && (v(state, vss) > -1) ? 1m : 0))
bintegrate vss state i = integrate * (((v(input, vss) > 0.6) && (v(state, vss) < 1)) || ((v(input, vss) < 0.6) && (v(state, vss) > -1)) ? (v(input, vss) - 0.6) / 600 : 0)
cstate state vss 10f
rstate state vss 1g
bprompt prompt vss v = sense * v(state, vss) > 0 ? v(vdd, vss) : 0
rsend prompt sent 50
tdelay sent vss far vss z0=50 td={delay}
rfar far vss 50
bout output vss v = 2 * v(far, vss)
.ends pulse_receiver
