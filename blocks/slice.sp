.subckt slice word0 word1 word2 word3 word4 word5 word6 word7 clock_1g tx_reset_n tx_word_clock
+ data_pad_tx clock_pad_tx data_pad_rx clock_pad_rx code0 code1 code2 code3 code4 code5 rx_reset_n
+ rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word_clock
+ vdd_tx vss_tx vdd vss

* tx die
xtx_clock_buffer clock_1g clock_tx vdd_tx vss_tx tx_clock_buffer
xtx_divider clock_tx tx_reset_n clock_500m tx_word_clock vdd_tx vss_tx tx_clock_divider
xserializer word0 word1 word2 word3 word4 word5 word6 word7 clock_500m tx_word_clock even_tx odd_tx
+ vdd_tx vss_tx serializer_8to2
xdata_mux even_tx odd_tx clock_tx data_line vdd_tx vss_tx mux_2to1
xclock_mux vdd_tx vss_tx clock_tx clock_line vdd_tx vss_tx mux_2to1

* sixteen more data muxes (fifteen data bits and the spare) as their clock load plus the tree wire
* clock input of one mux from its devices, typical: 26 ff with its select static, 33 ff with the
* select toggling on every edge (the clock mux), 30 ff taken for random data
xmux_clock_load clock_tx vss_tx cparasitic c=640f ; 16 x 30 ff and 160 ff of tree wire

* sixteen more serializers as their clock load plus the tree wire
* clock inputs of one serializer from its devices, typical, with random words: 38 ff on clock_500m
* (ten gates and 10 ff of local route), 48 ff on the word clock (22 gates and 20 ff of local route)
xtx_half_clock_tree clock_500m vss_tx cparasitic c=768f ; 16 x 38 ff and 160 ff of tree wire
xtx_word_clock_tree tx_word_clock vss_tx cparasitic c=928f ; 16 x 48 ff and 160 ff of tree wire
xtx_word_clock_load tx_word_clock vss_tx cparasitic c=50f ; word clock wire to the logic
xdata_driver data_line data_pad_tx vdd_tx vss_tx tx_driver
xclock_driver clock_line clock_pad_tx vdd_tx vss_tx tx_driver

* rx die, data
xdata_termination data_pad_rx data_bias vdd vss rx_termination
xdata_receiver data_pad_rx data_nrz vdd vss pulse_receiver
xdata_route data_nrz vss cparasitic c=4f ; 20 um of metal3 from the drawn receiver to the sampler

* rx die, forwarded clock
xclock_termination clock_pad_rx clock_bias vdd vss rx_termination
xclock_receiver clock_pad_rx clock_nrz vdd vss pulse_receiver
xclock_route clock_nrz vss cparasitic c=4f ; 20 um of metal3 from the drawn receiver to the delay line
xdelay_line clock_nrz clock_delayed code0 code1 code2 code3 code4 code5 vdd vss delay_line
xclock_buffer clock_delayed clock clock_b vdd vss clock_buffer

* one sampler drawn out, sixteen more as their clock load plus the tree wire
xsampler data_nrz clock clock_b even odd vdd vss sampler
xsampler_load clock vss cparasitic c=272f ; 16 x 7 ff of sampler clock input and 160 ff of tree wire
xsampler_load_b clock_b vss cparasitic c=272f ; same on the complement

* word path
xrx_divider clock_b rx_reset_n phase0 phase1 rx_word_clock vdd vss rx_clock_divider
xdeserializer even odd phase0 phase1 rx_word_clock rx_word0 rx_word1 rx_word2 rx_word3 rx_word4
+ rx_word5 rx_word6 rx_word7 vdd vss deserializer_2to8

* sixteen more deserializers as their clock load plus the tree wire
* input capacitance of one deserializer from its devices, typical: 1.8 ff on phase0 (local
* inverter only), 7 ff on phase1 (inverter and two flops), 24 ff on word_clock (eight flops
* and 4 ff of local route)
xphase0_load phase0 vss cparasitic c=189f ; 16 x 1.8 ff and 160 ff of tree wire
xphase1_load phase1 vss cparasitic c=272f ; 16 x 7 ff and 160 ff of tree wire
xword_clock_tree rx_word_clock vss cparasitic c=544f ; 16 x 24 ff and 160 ff of tree wire
xword_clock_load rx_word_clock vss cparasitic c=50f ; word clock wire to the logic

* each word bit's route to the logic, 928 um of metal 2 and 3, and the logic's input
xword0_route rx_word0 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword1_route rx_word1 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword2_route rx_word2 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword3_route rx_word3 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword4_route rx_word4 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword5_route rx_word5 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword6_route rx_word6 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input
xword7_route rx_word7 vss cparasitic c=169f ; 163 ff of route and 6 ff of flop and buffer input

.ends slice
