.subckt tx_clock_divider clock_1g reset_n clock_500m clock_250m vdd vss

* clock and reset complements
xnclk clock_b clock_1g vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; starts both slaves, keep it quick
xpclk clock_b clock_1g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; starts both slaves, keep it quick
xnrst reset reset_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; four nor inputs, sets the reset_n setup time
xprst reset reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; four nor inputs, sets the reset_n setup time

* divide by two, master open while clock_1g is high
* the masters are clocked nor gates with the reset as one input, so the reset is synchronous,
* and each slave then gives the complement with one stage fewer to the output
xnh1 half_master clock_1g half_n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; master has half a cycle
xnh2 half_n1 clock_500m vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; master has half a cycle
xnh3 half_n1 reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; master has half a cycle
xph1 half_master clock_b half_p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; three-stack, wider than minimum
xph2 half_p1 clock_500m half_p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; three-stack, wider than minimum
xph3 half_p2 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; three-stack, wider than minimum

* slave open while clock_1g is low
xnh4 half_b clock_b half_n4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on the clock-to-output path
xnh5 half_n4 half_master vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on the clock-to-output path
xph4 half_b clock_1g half_p4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; on the clock-to-output path
xph5 half_p4 half_master vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; on the clock-to-output path

* half-rate output
xnh6 clock_500m half_b vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; serializer clock net, about 50 fF
xph6 clock_500m half_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; serializer clock net, about 50 fF

* next state of the quarter flop, toggle where clock_500m is low
xnq1 quarter_next clock_500m quarter_b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates
xpq1 quarter_next half_b quarter_b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates
xnq2 quarter_next half_b clock_250m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates
xpq2 quarter_next clock_500m clock_250m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates

* divide by four, master open while clock_1g is low
xnq3 quarter_master clock_b quarter_n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; master has half a cycle
xnq4 quarter_n3 quarter_next vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; master has half a cycle
xnq5 quarter_n3 reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; master has half a cycle
xpq3 quarter_master clock_1g quarter_p3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; three-stack, wider than minimum
xpq4 quarter_p3 quarter_next quarter_p4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; three-stack, wider than minimum
xpq5 quarter_p4 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; three-stack, wider than minimum

* slave open while clock_1g is high
xnq6 quarter_b clock_1g quarter_n6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; on the clock-to-output path
xnq7 quarter_n6 quarter_master vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; on the clock-to-output path
xpq6 quarter_b clock_b quarter_p6 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; on the clock-to-output path
xpq7 quarter_p6 quarter_master vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; on the clock-to-output path

* quarter-rate output
xnq8 clock_250m quarter_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; serializer clock net, about 70 fF
xpq8 clock_250m quarter_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ; serializer clock net, about 70 fF

* wire loads
xwclk clock_b vss cparasitic c=3f ; local
xwhalf half_b vss cparasitic c=3f ; local
xwquarter quarter_b vss cparasitic c=3f ; local

.ends tx_clock_divider
