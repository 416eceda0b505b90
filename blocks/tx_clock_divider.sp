.subckt tx_clock_divider clock_1g reset_n clock_500m clock_250m vdd vss

* clock complement
xnclk clock_b clock_1g vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; both slaves' clocked devices, fanout about 4
xpclk clock_b clock_1g vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ; both slaves' clocked devices, fanout about 4

* reset retiming, two flops with masters open while clock_1g is high
* The release reaches the dividing flops through two flops of its own, so it lands just after a
* falling clock_1g edge whatever its phase at reset_n. The quarter master sees it first, with the
* half-rate clock still low, and the half master sees it steady for its whole open phase, so the
* word clock's first high phase is a full one. One flop left a few picoseconds of release times
* with a short first phase.
xnr1 release_master clock_1g release_n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one gate to drive
xnr2 release_n1 reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one gate to drive
xpr1 release_master clock_b release_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one gate to drive
xpr2 release_p1 reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one gate to drive
xnr3 release clock_b release_n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one gate to drive
xnr4 release_n3 release_master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one gate to drive
xpr3 release clock_1g release_p3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one gate to drive
xpr4 release_p3 release_master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one gate to drive
xnr5 run_master clock_1g run_n5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one gate to drive
xnr6 run_n5 release vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one gate to drive
xpr5 run_master clock_b run_p5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one gate to drive
xpr6 run_p5 release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one gate to drive
xnr7 run clock_b run_n7 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; two nand inputs
xnr8 run_n7 run_master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; two nand inputs
xpr7 run clock_1g run_p7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two nand inputs
xpr8 run_p7 run_master vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two nand inputs

* divide by two, master open while clock_1g is high
* The masters are clocked nand gates with the release as one input, so the reset is synchronous.
* Each master's output is buffered ahead of its slave, so only the slave and the output inverter
* lie between the clock edge and the seventeen serializers.
xnh1 half_master clock_1g half_n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three-stack, wider than minimum
xnh2 half_n1 half_b half_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three-stack, wider than minimum
xnh3 half_n2 run vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three-stack, wider than minimum
xph1 half_master clock_b half_p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; master has half a cycle
xph2 half_p1 half_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; master has half a cycle
xph3 half_p1 run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; master has half a cycle
xnh4 half_ready half_master vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; slave data gates, fanout about 4
xph4 half_ready half_master vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 ; slave data gates, fanout about 4

* slave open while clock_1g is low
xnh5 half_b clock_b half_n5 vss sg13_lv_nmos w=14u l=0.13u ng=2 ; output stage gates, fanout about 5
xnh6 half_n5 half_ready vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ; output stage gates, fanout about 5
xph5 half_b clock_1g half_p5 vdd sg13_lv_pmos w=32u l=0.13u ng=4 ; output stage gates, fanout about 5
xph6 half_p5 half_ready vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 ; output stage gates, fanout about 5

* half-rate output
xnh7 clock_500m half_b vss vss sg13_lv_nmos w=40u l=0.13u ng=6 ; 810 ff of seventeen serializers and tree, fanout about 4
xph7 clock_500m half_b vdd vdd sg13_lv_pmos w=96u l=0.13u ng=12 ; 810 ff of seventeen serializers and tree, fanout about 4
xnh8 half half_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; two pass gates
xph8 half half_b vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; two pass gates

* next state of the quarter flop, toggle where the half-rate clock is low
xnq1 quarter_next half quarter vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates
xpq1 quarter_next half_b quarter vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates
xnq2 quarter_next half_b quarter_b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates
xpq2 quarter_next half quarter_b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; select pass gate, drives two gates

* divide by four, master open while clock_1g is low
xnq3 quarter_master clock_b quarter_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three-stack, wider than minimum
xnq4 quarter_n3 quarter_next quarter_n4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three-stack, wider than minimum
xnq5 quarter_n4 run vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three-stack, wider than minimum
xpq3 quarter_master clock_1g quarter_p3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; master has half a cycle
xpq4 quarter_p3 quarter_next vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; master has half a cycle
xpq5 quarter_p3 run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; master has half a cycle
xnq6 quarter_ready quarter_master vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ; slave data gates, fanout about 4
xpq6 quarter_ready quarter_master vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 ; slave data gates, fanout about 4

* slave open while clock_1g is high
xnq7 quarter_b clock_1g quarter_n7 vss sg13_lv_nmos w=18u l=0.13u ng=3 ; output stage gates, fanout about 5
xnq8 quarter_n7 quarter_ready vss vss sg13_lv_nmos w=18u l=0.13u ng=3 ; output stage gates, fanout about 5
xpq7 quarter_b clock_b quarter_p7 vdd sg13_lv_pmos w=42u l=0.13u ng=6 ; output stage gates, fanout about 5
xpq8 quarter_p7 quarter_ready vdd vdd sg13_lv_pmos w=42u l=0.13u ng=6 ; output stage gates, fanout about 5

* quarter-rate output
xnq9 clock_250m quarter_b vss vss sg13_lv_nmos w=54u l=0.13u ng=8 ; 1030 ff of seventeen serializers, tree and logic wire
xpq9 clock_250m quarter_b vdd vdd sg13_lv_pmos w=130u l=0.13u ng=16 ; 1030 ff of seventeen serializers, tree and logic wire
xnq10 quarter quarter_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; through a pass gate to the master
xpq10 quarter quarter_b vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; through a pass gate to the master

* wire loads
xwclk clock_b vss cparasitic c=6f ; strap to both slaves
xwhalf half_b vss cparasitic c=6f ; strap across the output fingers
xwquarter quarter_b vss cparasitic c=8f ; strap across the output fingers

.ends tx_clock_divider
