* Behavioural stand-ins for the delay line bench test only. They are never part of the slice.

* Rising edges cross lossless lines of rise0 plus the weight of every set code bit, falling
* edges lines of fall0 plus the fall weights. The code 31 to 32 step of both weight sets is
* planted unequal, and the rising one goes backwards. Every fall weight exceeds its rise weight,
* so the later of the two copies is the falling edge and the earlier the rising one.
.subckt delay_line input output code0 code1 code2 code3 code4 code5 vdd vss
.param rise0=300p rise_bit0=10p rise_bit1=21p rise_bit2=42p rise_bit3=84p rise_bit4=168p rise_bit5=300p
.param fall0=330p fall_bit0=12p fall_bit1=25p fall_bit2=50p fall_bit3=100p fall_bit4=200p fall_bit5=405p
bin in vss v = v(input, vss)
xrise in rise code0 code1 code2 code3 code4 code5 vdd vss weighted_delay
+ base={rise0} w0={rise_bit0} w1={rise_bit1} w2={rise_bit2} w3={rise_bit3} w4={rise_bit4} w5={rise_bit5}
xfall in fall code0 code1 code2 code3 code4 code5 vdd vss weighted_delay
+ base={fall0} w0={fall_bit0} w1={fall_bit1} w2={fall_bit2} w3={fall_bit3} w4={fall_bit4} w5={fall_bit5}
bout output vss v = max(v(rise, vss), v(fall, vss))
rsupply vdd vss 10k
* The lines interpolate their history between time points, and the bench's 20 ps step left
* errors of up to 7 ps. A 40 ps tick keeps enough points on every ramp.
vtick tick vss pulse(0 1 0 1p 1p 18p 40p)
rtick tick vss 1k
.ends delay_line

.subckt weighted_delay input output code0 code1 code2 code3 code4 code5 vdd vss
+ base=300p w0=10p w1=20p w2=40p w3=80p w4=160p w5=320p
tbase input vss s0 vss z0=50 td={base}
rbase s0 vss 50
xbit0 s0 s1 code0 vdd vss switched_line td={w0}
xbit1 s1 s2 code1 vdd vss switched_line td={w1}
xbit2 s2 s3 code2 vdd vss switched_line td={w2}
xbit3 s3 s4 code3 vdd vss switched_line td={w3}
xbit4 s4 s5 code4 vdd vss switched_line td={w4}
xbit5 s5 output code5 vdd vss switched_line td={w5}
.ends weighted_delay

* the output takes the delayed copy while the bit is high and the input while it is low
.subckt switched_line input output bit vdd vss td=10p
bdrive drive vss v = v(input, vss)
tline drive vss delayed vss z0=50 td={td}
rline delayed vss 50
bout output vss v = v(bit, vss) > 0.5*v(vdd, vss) ? v(delayed, vss) : v(input, vss)
.ends switched_line

.subckt clock_buffer input clock clock_b vdd vss
bclock clock vss v = v(input, vss)
bclock_b clock_b vss v = v(vdd, vss) - v(input, vss)
rsupply vdd vss 10k
.ends clock_buffer

.subckt sampler data clock clock_b even odd vdd vss
reven even vss 1meg
rodd odd vss 1meg
.ends sampler

.subckt rx_clock_divider clock reset_n phase0 phase1 word_clock vdd vss
rphase0 phase0 vss 1meg
rphase1 phase1 vss 1meg
rword word_clock vss 1meg
.ends rx_clock_divider
