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
xa4 b0 clock vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; precharge
xa5 b0 a0 b0n vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; fast evaluate stack
xa6 b0n clock vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; evaluate clock foot
xa7 count0 b0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; output pull-up
xa8 count0 clock c0n vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; narrow output clock foot
xa9 c0n b0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; narrow output pull-down
* Every dynamic node has a weak latch of its own, so the flop holds its state with the clock
* stopped at either level. Without them the operating point left b0 at mid-rail and count0 at
* 0.94 V. Keepers steered by the neighbouring node fought the evaluate edge and lost the count.
xa10 a0_b a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; sense inverter of the a0 latch
xa11 a0_b a0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; sense inverter of the a0 latch
xa12 a0 a0_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper, a tenth of the first stage
xa13 a0 a0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, a tenth of the first stage
xa14 b0_b b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; sense inverter of the b0 latch
xa15 b0_b b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; sense inverter of the b0 latch
xa16 b0 b0_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper, a tenth of the evaluate stack
xa17 b0 b0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, a tenth of the evaluate stack
xa18 count0 count0_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper, a tenth of the output stage
xa19 count0 count0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, a tenth of the output stage

* count1 flop
xb1 a1p next1_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same as count0
xb2 a1 clock a1p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same as count0
xb3 a1 next1_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; same as count0
xb4 b1 clock vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; same as count0
xb5 b1 a1 b1n vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; same as count0
xb6 b1n clock vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; same as count0
xb7 count1 b1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; same as count0
xb8 count1 clock c1n vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; same as count0
xb9 c1n b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; same as count0
xb10 a1_b a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as count0
xb11 a1_b a1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as count0
xb12 a1 a1_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; same as count0
xb13 a1 a1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; same as count0
xb14 b1_b b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as count0
xb15 b1_b b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as count0
xb16 b1 b1_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; same as count0
xb17 b1 b1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; same as count0
xb18 count1 count1_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; same as count0
xb19 count1 count1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; same as count0

* count complements
xc1 count1_b count1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; next0 nand, keeper and the phase1 taper, skewed to fall
xc2 count1_b count1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; inverter pull-down
xc3 count0_b count0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; keeper and the phase0 taper, skewed to fall
xc4 count0_b count0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; inverter pull-down
xc5 count0_w count0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; word clock taper, skewed to rise
xc6 count0_w count0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; inverter pull-down

* phase buffers
* Each output is three inversions from its flop, so phase0, phase1 and the word clock are the
* complements of the counts. The word then starts two clock_b edges later than with the counts
* themselves, and every capture keeps its order. Four stages cost 90 ps more at slow.
xd1 phase0_c count0_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; skewed to rise
xd2 phase0_c count0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; skewed to rise
xd3 phase0 phase0_c vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; rising edge captures nothing
xd4 phase0 phase0_c vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ; 200 ff of seventeen deserializers and tree wire, falls for the capture
xd5 phase1_c count1_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; skewed to rise
xd6 phase1_c count1_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; skewed to rise
xd7 phase1 phase1_c vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; 290 ff of seventeen deserializers and tree wire
xd8 phase1 phase1_c vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; the falling edge reaches its capture through one more inverter

* word clock buffer
xw1 word_c count0_w vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; skewed to fall
xw2 word_c count0_w vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; skewed to fall
xw3 word_clock word_c vdd vdd sg13_lv_pmos w=60u l=0.13u ng=8 ; 620 ff of seventeen deserializers, tree and logic wire, rises for the capture
xw4 word_clock word_c vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; falling edge captures nothing

* wire loads
xwire0 phase0 vss cparasitic c=8f ; route to the deserializer
xwire1 phase1 vss cparasitic c=8f ; route to the deserializer
xwire2 count0 vss cparasitic c=2f ; local fan-out of four gates

.ends rx_clock_divider
