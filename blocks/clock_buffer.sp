.subckt clock_buffer input clock clock_b vdd vss

* true path
* The pass gate stands in for the inverter that starts the complement path, so both paths have
* three stages. Each path then has two inverters of equal fanout whose rise and fall errors cancel.
xnt through vdd input vss sg13_lv_nmos w=1.5u l=0.13u ; always on, delay matched to the split inverter
xpt through vss input vdd sg13_lv_pmos w=3u l=0.13u ; always on, delay matched to the split inverter
xpa true_b through vdd vdd sg13_lv_pmos w=8u l=0.13u ; fanout of about four into the driver
xna true_b through vss vss sg13_lv_nmos w=4u l=0.13u ; fanout of about four into the driver
* Driver fingers are kept at 9 um or less. A single 32 um pmos finger gives half the current per
* micron of a narrow one in this PDK, which cost 40 ps of duty cycle.
xpd clock true_b vdd vdd sg13_lv_pmos w=36u l=0.13u ng=4 ; 272 fF of tree and samplers, trimmed for equal rise and fall at slow
xnd clock true_b vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; 272 fF of tree and samplers

* complement path
xps split input vdd vdd sg13_lv_pmos w=3u l=0.13u ; same input load as the pass gate
xns split input vss vss sg13_lv_nmos w=1.5u l=0.13u ; same input load as the pass gate
xpb comp split vdd vdd sg13_lv_pmos w=8u l=0.13u ; same as the true path
xnb comp split vss vss sg13_lv_nmos w=4u l=0.13u ; same as the true path
xpe clock_b comp vdd vdd sg13_lv_pmos w=36u l=0.13u ng=4 ; same as the true path
xne clock_b comp vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; same as the true path

* phase alignment
xpx1 comp true_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; weak, pulls the two driver inputs into step
xnx1 comp true_b vss vss sg13_lv_nmos w=1u l=0.13u ; weak, pulls the two driver inputs into step
xpx2 true_b comp vdd vdd sg13_lv_pmos w=2u l=0.13u ; weak, pulls the two driver inputs into step
xnx2 true_b comp vss vss sg13_lv_nmos w=1u l=0.13u ; weak, pulls the two driver inputs into step

* driver gate routes
xwt true_b vss cparasitic c=3f ; route to the driver fingers
xwc comp vss cparasitic c=3f ; route to the driver fingers
.ends clock_buffer
