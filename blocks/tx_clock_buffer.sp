.subckt tx_clock_buffer input output vdd vss

* A two-stage buffer gave a 190 ps edge at slow into the tree, and the muxes' phase splitters
* and the divider failed on it. Four stages end in a driver at fanout under two, so the edge
* stays near that of the bench source. Every stage keeps the width ratio of the mux and driver
* inverters, so the rise and fall errors of alternate stages cancel.
xp1 stage1 input vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ; about 20 ff on the bench source
xn1 stage1 input vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; trimmed with xn3 for the duty cycle at the pad
xp2 stage2 stage1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; fanout about 3
xn2 stage2 stage1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ; fanout about 3
xp3 stage3 stage2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7 ; fanout about 3
xn3 stage3 stage2 vss vss sg13_lv_nmos w=24u l=0.13u ng=3 ; trimmed with xn1 for the duty cycle at the pad
xp4 output stage3 vdd vdd sg13_lv_pmos w=144u l=0.13u ng=18 ; 790 ff of eighteen mux clock inputs, the divider and tree, fanout about two
xn4 output stage3 vss vss sg13_lv_nmos w=58u l=0.13u ng=8 ; fanout about two
xwire2 stage2 vss cparasitic c=3f ; strap to the next fingers
xwire3 stage3 vss cparasitic c=8f ; strap across the output fingers

.ends tx_clock_buffer
