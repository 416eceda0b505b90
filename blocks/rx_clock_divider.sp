.subckt rx_clock_divider clock reset_n phase0 phase1 word_clock vdd vss

* next-state gates with synchronous reset
xg1 next0_b reset_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; nand of reset_n and count1_b
xg2 next0_b count1_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; nand pull-up
xg3 next0_b reset_n g1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nand stack, wide for the stacked pull-down
xg4 g1 count1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nand stack
xg5 next1_b reset_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; nand of reset_n and count0
xg6 next1_b count0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; nand pull-up
xg7 next1_b reset_n g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nand stack
xg8 g2 count0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nand stack

* count0 flop
* True single-phase flops, so the 1 GHz clock sees no local inverter skew. The output stage
* nmos are kept narrow against the fast evaluate stack so the output dip at the clock edge
* stays far above the buffer threshold, because a runt here would double-clock the deserializer.
xa1 a0p next0_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; series pmos of the first stage
xa2 a0 clock a0p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; clock pmos of the first stage
xa3 a0 next0_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; first stage pull-down
xa4 b0 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; precharge
xa5 b0 a0 b0n vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; fast evaluate stack
xa6 b0n clock vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; evaluate clock foot
xa7 count0 b0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; output pull-up
xa8 count0 clock c0n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; narrow output clock foot
xa9 c0n b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; narrow output pull-down

* count1 flop
xb1 a1p next1_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same as count0
xb2 a1 clock a1p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same as count0
xb3 a1 next1_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; same as count0
xb4 b1 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same as count0
xb5 b1 a1 b1n vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; same as count0
xb6 b1n clock vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; same as count0
xb7 count1 b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same as count0
xb8 count1 clock c1n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; same as count0
xb9 c1n b1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; same as count0

* count1 complement
xc1 count1_b count1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; feeds the next0 nand and the phase1 buffer
xc2 count1_b count1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ; inverter pull-down

* phase buffers
xd1 phase0_b count0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; first buffer stage
xd2 phase0_b count0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; first buffer stage
xd3 phase0 phase0_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; drives six deserializer clock inputs and wire
xd4 phase0 phase0_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; output stage pull-down
xd5 phase1 count1_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; count1_b is already one inversion, so one stage
xd6 phase1 count1_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; output stage pull-down

* word clock buffer
xw1 word_b count0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; taper of about 4 into the output stage
xw2 word_b count0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; taper stage pull-down
xw3 word_clock word_b vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2 ; drives the word clock net of all sixteen bits
xw4 word_clock word_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ; output stage pull-down

* wire loads
xwire0 phase0 vss cparasitic c=8f ; route to the deserializer
xwire1 phase1 vss cparasitic c=8f ; route to the deserializer
xwire2 count0 vss cparasitic c=2f ; local fan-out of three gates

.ends rx_clock_divider
