.subckt deserializer_2to8 even odd phase0 phase1 word_clock data0 data1 data2 data3 data4 data5 data6 data7 vdd vss
* local phase complements
xp1 phase0_b phase0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clocks two capture flops
xp2 phase0_b phase0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter pull-down
xp3 phase1_b phase1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clocks two capture flops
xp4 phase1_b phase1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter pull-down

* capture on phase1 rising
* Capture flops hold the inverted bit, and the word clock flops invert it back.
xk1o1 k1o_ap odd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; series pmos, narrow because 250 MHz leaves 2 ns to settle
xk1o2 k1o_a phase1 k1o_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clock pmos of the first stage
xk1o3 k1o_a odd vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; first stage pull-down
xk1o4 k1o_b phase1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; precharge
xk1o5 k1o_b k1o_a k1o_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; evaluate stack, twice the output stack so the output dip stays small
xk1o6 k1o_bn phase1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; evaluate clock foot
xk1o7 odd1_b k1o_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; output pull-up
xk1o8 odd1_b phase1 k1o_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; narrow output clock foot
xk1o9 k1o_cn k1o_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; narrow output pull-down
xk1e1 k1e_ap even vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk1e2 k1e_a phase1 k1e_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk1e3 k1e_a even vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk1e4 k1e_b phase1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xk1e5 k1e_b k1e_a k1e_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk1e6 k1e_bn phase1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk1e7 even1_b k1e_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk1e8 even1_b phase1 k1e_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk1e9 k1e_cn k1e_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop

* capture on phase0 falling
xk2o1 k2o_ap odd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk2o2 k2o_a phase0_b k2o_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk2o3 k2o_a odd vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk2o4 k2o_b phase0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xk2o5 k2o_b k2o_a k2o_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk2o6 k2o_bn phase0_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk2o7 odd2_b k2o_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk2o8 odd2_b phase0_b k2o_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk2o9 k2o_cn k2o_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk2e1 k2e_ap even vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk2e2 k2e_a phase0_b k2e_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk2e3 k2e_a even vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk2e4 k2e_b phase0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xk2e5 k2e_b k2e_a k2e_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk2e6 k2e_bn phase0_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk2e7 even2_b k2e_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk2e8 even2_b phase0_b k2e_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk2e9 k2e_cn k2e_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop

* capture on phase1 falling
xk3o1 k3o_ap odd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk3o2 k3o_a phase1_b k3o_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk3o3 k3o_a odd vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk3o4 k3o_b phase1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xk3o5 k3o_b k3o_a k3o_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk3o6 k3o_bn phase1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk3o7 odd3_b k3o_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk3o8 odd3_b phase1_b k3o_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk3o9 k3o_cn k3o_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk3e1 k3e_ap even vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk3e2 k3e_a phase1_b k3e_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk3e3 k3e_a even vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk3e4 k3e_b phase1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xk3e5 k3e_b k3e_a k3e_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk3e6 k3e_bn phase1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xk3e7 even3_b k3e_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xk3e8 even3_b phase1_b k3e_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xk3e9 k3e_cn k3e_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop

* retime on word_clock rising
xr01 r0_ap odd1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr02 r0_a word_clock r0_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr03 r0_a odd1_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr04 r0_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr05 r0_b r0_a r0_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr06 r0_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr07 q0 r0_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr08 q0 word_clock r0_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr09 r0_cn r0_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr11 r1_ap even1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr12 r1_a word_clock r1_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr13 r1_a even1_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr14 r1_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr15 r1_b r1_a r1_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr16 r1_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr17 q1 r1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr18 q1 word_clock r1_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr19 r1_cn r1_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr21 r2_ap odd2_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr22 r2_a word_clock r2_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr23 r2_a odd2_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr24 r2_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr25 r2_b r2_a r2_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr26 r2_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr27 q2 r2_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr28 q2 word_clock r2_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr29 r2_cn r2_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr31 r3_ap even2_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr32 r3_a word_clock r3_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr33 r3_a even2_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr34 r3_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr35 r3_b r3_a r3_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr36 r3_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr37 q3 r3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr38 q3 word_clock r3_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr39 r3_cn r3_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr41 r4_ap odd3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr42 r4_a word_clock r4_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr43 r4_a odd3_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr44 r4_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr45 r4_b r4_a r4_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr46 r4_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr47 q4 r4_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr48 q4 word_clock r4_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr49 r4_cn r4_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr51 r5_ap even3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr52 r5_a word_clock r5_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr53 r5_a even3_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr54 r5_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr55 r5_b r5_a r5_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr56 r5_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr57 q5 r5_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr58 q5 word_clock r5_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr59 r5_cn r5_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop

* last pair sampled directly on word_clock rising
xr61 r6_ap odd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr62 r6_a word_clock r6_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr63 r6_a odd vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr64 r6_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr65 r6_b r6_a r6_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr66 r6_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr67 odd0_b r6_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr68 odd0_b word_clock r6_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr69 r6_cn r6_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr71 r7_ap even vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr72 r7_a word_clock r7_ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr73 r7_a even vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr74 r7_b word_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same sizes as the first flop
xr75 r7_b r7_a r7_bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr76 r7_bn word_clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same sizes as the first flop
xr77 even0_b r7_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same sizes as the first flop
xr78 even0_b word_clock r7_cn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr79 r7_cn r7_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; same sizes as the first flop
xr6o q6 odd0_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; restores the polarity of the direct pair
xr6n q6 odd0_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; inverter pull-down
xr7o q7 even0_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; restores the polarity of the direct pair
xr7n q7 even0_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; inverter pull-down

* output drivers
* each word bit drives up to 870 um of route to the logic, about 150 ff and 1.8 kohm, which the
* flops' own output stages, a 0.25 um pull-down through the clocked foot, left between the rails
xo0a q0_b q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fanout of four into the driver
xo0b q0_b q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos
xo0c data0 q0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; about 0.2 ns into the route at slow
xo0d data0 q0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the pmos
xo1a q1_b q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo1b q1_b q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo1c data1 q1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo1d data1 q1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0
xo2a q2_b q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo2b q2_b q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo2c data2 q2_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo2d data2 q2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0
xo3a q3_b q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo3b q3_b q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo3c data3 q3_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo3d data3 q3_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0
xo4a q4_b q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo4b q4_b q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo4c data4 q4_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo4d data4 q4_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0
xo5a q5_b q5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo5b q5_b q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo5c data5 q5_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo5d data5 q5_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0
xo6a q6_b q6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo6b q6_b q6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo6c data6 q6_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo6d data6 q6_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0
xo7a q7_b q7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same sizes as bit 0
xo7b q7_b q7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same sizes as bit 0
xo7c data7 q7_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same sizes as bit 0
xo7d data7 q7_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same sizes as bit 0

* wire loads
xwire0 even vss cparasitic c=4f ; input route to four flops
xwire1 odd vss cparasitic c=4f ; input route to four flops
xwire2 word_clock vss cparasitic c=4f ; local word clock route to eight flops

.ends deserializer_2to8
