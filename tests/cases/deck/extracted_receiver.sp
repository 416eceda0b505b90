* stand-in of the drawn receiver as extraction writes it, for the deck reader's tests only
.subckt pulse_receiver input output vdd vss
X0 first input vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u
X1 first input vdd vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.18u
X2 output first vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u
X3 output first vdd vdd sg13_lv_pmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u
X4 first net_0_1_18 vss rppd l=9.5u w=0.5u
X5 net_0_1_18 input vss rppd l=9.5u w=0.5u
Cw0 first input 2.12371e-15
Cw1 first vss 4.83875e-15
Cw2 output vdd 7.3861e-16
.ends pulse_receiver
