.subckt tx_clock_buffer input output vdd vss

* Two inverters of equal fanout and equal width ratio, so the rise and fall errors of the first
* cancel those of the second and the duty cycle passes through unchanged.
xp1 middle input vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ; about 20 ff on the bench source, fanout about 6
xn1 middle input vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; width ratio of the mux and driver inverters
xp2 output middle vdd vdd sg13_lv_pmos w=48u l=0.13u ng=6 ; seventeen mux clock inputs, the divider and 150 ff of tree, fanout about 6
xn2 output middle vss vss sg13_lv_nmos w=19u l=0.13u ng=3 ; same width ratio as the first stage
xwire middle vss cparasitic c=5f ; strap to the output fingers

.ends tx_clock_buffer
