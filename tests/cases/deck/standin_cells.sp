* transistor stand-ins of every block, for the deck reader's tests only
.subckt inverter_pair a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter_pair
.subckt tx_clock_buffer input output vdd vss
xa input middle vdd vss inverter_pair
xb middle output vdd vss inverter_pair
.ends tx_clock_buffer
.subckt tx_clock_divider clock_1g reset_n clock_500m clock_250m vdd vss
xa clock_1g clock_500m vdd vss inverter_pair
xb clock_500m clock_250m vdd vss sg13g2_inv_1
.ends tx_clock_divider
.subckt serializer_8to2 data0 data1 data2 data3 data4 data5 data6 data7 clock_500m clock_250m even odd vdd vss
xa data0 even vdd vss inverter_pair
xb data1 odd vdd vss inverter_pair
.ends serializer_8to2
.subckt mux_2to1 even odd clock_1g output vdd vss
xa even output vdd vss inverter_pair
.ends mux_2to1
.subckt tx_driver input pad vdd vss
xa input drive vdd vss inverter_pair
xcc drive pad cap_cmim w=26u l=26u
.ends tx_driver
.subckt rx_termination pad bias vdd vss
xr pad bias vss rppd w=11u l=2u b=0
.ends rx_termination
.subckt pulse_receiver input output vdd vss
xa input output vdd vss inverter_pair
.ends pulse_receiver
.subckt delay_line input output code0 code1 code2 code3 code4 code5 vdd vss
xa input output vdd vss inverter_pair
.ends delay_line
.subckt clock_buffer input clock clock_b vdd vss
xa input clock_b vdd vss inverter_pair
xb clock_b clock vdd vss inverter_pair
.ends clock_buffer
.subckt sampler data clock clock_b even odd vdd vss
xa data even vdd vss inverter_pair
xb data odd vdd vss inverter_pair
.ends sampler
.subckt rx_clock_divider clock reset_n phase0 phase1 word_clock vdd vss
xa clock phase0 vdd vss inverter_pair
.ends rx_clock_divider
.subckt deserializer_2to8 even odd phase0 phase1 word_clock data0 data1 data2 data3 data4 data5 data6 data7 vdd vss
xa even data0 vdd vss inverter_pair
.ends deserializer_2to8
