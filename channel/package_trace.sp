* package trace, three coupled 20 mm single-ended lines

* loss of 1 mm of one line
* the r-l pairs have corners at 0.05, 0.25, 1.25 and 6.25 ghz. they are fitted by least squares so that
* the skin resistance is 1.87 ohm/mm at 1 ghz and rises as sqrt(f) within 4 % from 0.1 to 10 ghz, and
* that scale is set by the 3.0 db loss at 1 ghz. the pairs also carry the internal inductance, which is as
* large as the skin resistance, so the line is 71 ohm at 1 ghz and falls toward the 50 ohm of the
* external inductance at high frequency.
* the r-c pairs have corners at 0.1, 1 and 10 ghz and hold tan delta between 0.023 and 0.027 over the
* same band. cground is the capacitance to rx ground at 1 ghz.
.subckt trace_loss in out ground cground=117f
rdc in skin0 0.15

* skin effect
rskin1 skin0 skin1 0.591
lskin1 skin0 skin1 1.882n
rskin2 skin1 skin2 0.636
lskin2 skin1 skin2 405.2p
rskin3 skin2 skin3 1.423
lskin3 skin2 skin3 181.2p
rskin4 skin3 out 4.252
lskin4 skin3 out 108.3p

* shunt capacitance and dielectric loss
cshunt out ground {cground*0.93945}
rloss1 out loss1 {285.7k*130f/cground}
closs1 loss1 ground {cground*0.042848}
rloss2 out loss2 {34.57k*130f/cground}
closs2 loss2 ground {cground*0.035412}
rloss3 out loss3 {2.857k*130f/cground}
closs3 loss3 ground {cground*0.042848}
.ends trace_loss

* one 1 mm section of all three lines
* 325 ph with 130 ff per mm is 50 ohm and 6.5 ps per mm. the victim has 6.5 ff to each neighbour and
* 117 ff to ground, so its line capacitance stays 130 ff with the neighbours held quiet.
.subckt trace_section left_in victim_in right_in left_out victim_out right_out ground
lleft left_in left_mid 325p
lvictim victim_in victim_mid 325p
lright right_in right_mid 325p
kleft lleft lvictim 0.08
kright lvictim lright 0.08

xleft left_mid left_out ground trace_loss cground=123.5f
xvictim victim_mid victim_out ground trace_loss cground=117f
xright right_mid right_out ground trace_loss cground=123.5f

cmutual_left left_out victim_out 6.5f
cmutual_right victim_out right_out 6.5f
.ends trace_section

.subckt package_trace tx_left tx_victim tx_right rx_left rx_victim rx_right tx_ground rx_ground cpad=200f

* tx pads, returned to the tx die
cpad_tx_left tx_left tx_ground {cpad}
cpad_tx_victim tx_victim tx_ground {cpad}
cpad_tx_right tx_right tx_ground {cpad}

* 20 sections
xsection1 tx_left tx_victim tx_right l1 v1 r1 rx_ground trace_section
xsection2 l1 v1 r1 l2 v2 r2 rx_ground trace_section
xsection3 l2 v2 r2 l3 v3 r3 rx_ground trace_section
xsection4 l3 v3 r3 l4 v4 r4 rx_ground trace_section
xsection5 l4 v4 r4 l5 v5 r5 rx_ground trace_section
xsection6 l5 v5 r5 l6 v6 r6 rx_ground trace_section
xsection7 l6 v6 r6 l7 v7 r7 rx_ground trace_section
xsection8 l7 v7 r7 l8 v8 r8 rx_ground trace_section
xsection9 l8 v8 r8 l9 v9 r9 rx_ground trace_section
xsection10 l9 v9 r9 l10 v10 r10 rx_ground trace_section
xsection11 l10 v10 r10 l11 v11 r11 rx_ground trace_section
xsection12 l11 v11 r11 l12 v12 r12 rx_ground trace_section
xsection13 l12 v12 r12 l13 v13 r13 rx_ground trace_section
xsection14 l13 v13 r13 l14 v14 r14 rx_ground trace_section
xsection15 l14 v14 r14 l15 v15 r15 rx_ground trace_section
xsection16 l15 v15 r15 l16 v16 r16 rx_ground trace_section
xsection17 l16 v16 r16 l17 v17 r17 rx_ground trace_section
xsection18 l17 v17 r17 l18 v18 r18 rx_ground trace_section
xsection19 l18 v18 r18 l19 v19 r19 rx_ground trace_section
xsection20 l19 v19 r19 rx_left rx_victim rx_right rx_ground trace_section

* rx pads
cpad_rx_left rx_left rx_ground {cpad}
cpad_rx_victim rx_victim rx_ground {cpad}
cpad_rx_right rx_right rx_ground {cpad}
.ends package_trace
