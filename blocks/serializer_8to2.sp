.subckt serializer_8to2 data0 data1 data2 data3 data4 data5 data6 data7 clock_500m clock_250m even odd vdd vss

* clock complements
xnquarter quarter_b clock_250m vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; sixteen clocked gates
xpquarter quarter_b clock_250m vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; sixteen clocked gates
xnhalf half_b clock_500m vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; eight clocked gates, sets the select skew
xphalf half_b clock_500m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; eight clocked gates, sets the select skew

* 8:4 stage, data0 then data4
xnpair0la pair0_early_b clock_250m pair0l_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair0lb pair0l_n data0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair0la pair0_early_b quarter_b pair0l_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair0lb pair0l_p data0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair0ma pair0_late_b clock_250m pair0m_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair0mb pair0m_n data4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair0ma pair0_late_b quarter_b pair0m_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair0mb pair0m_p data4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair0sa pair0_late quarter_b pair0s_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair0sb pair0s_n pair0_late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair0sa pair0_late clock_250m pair0s_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair0sb pair0s_p pair0_late_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair0i pair0_late_n pair0_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores polarity for the select
xppair0i pair0_late_n pair0_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; restores polarity for the select
xnpair0ea pair0 quarter_b pair0e_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair0eb pair0e_n pair0_early_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair0ea pair0 clock_250m pair0e_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair0eb pair0e_p pair0_early_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair0ta pair0 clock_250m pair0t_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair0tb pair0t_n pair0_late_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair0ta pair0 quarter_b pair0t_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair0tb pair0t_p pair0_late_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch

* 8:4 stage, data2 then data6
xnpair2la pair2_early_b clock_250m pair2l_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair2lb pair2l_n data2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair2la pair2_early_b quarter_b pair2l_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair2lb pair2l_p data2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair2ma pair2_late_b clock_250m pair2m_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair2mb pair2m_n data6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair2ma pair2_late_b quarter_b pair2m_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair2mb pair2m_p data6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair2sa pair2_late quarter_b pair2s_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair2sb pair2s_n pair2_late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair2sa pair2_late clock_250m pair2s_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair2sb pair2s_p pair2_late_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair2i pair2_late_n pair2_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores polarity for the select
xppair2i pair2_late_n pair2_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; restores polarity for the select
xnpair2ea pair2 quarter_b pair2e_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair2eb pair2e_n pair2_early_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair2ea pair2 clock_250m pair2e_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair2eb pair2e_p pair2_early_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair2ta pair2 clock_250m pair2t_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair2tb pair2t_n pair2_late_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair2ta pair2 quarter_b pair2t_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair2tb pair2t_p pair2_late_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch

* 8:4 stage, data1 then data5
xnpair1la pair1_early_b clock_250m pair1l_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair1lb pair1l_n data1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair1la pair1_early_b quarter_b pair1l_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair1lb pair1l_p data1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair1ma pair1_late_b clock_250m pair1m_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair1mb pair1m_n data5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair1ma pair1_late_b quarter_b pair1m_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair1mb pair1m_p data5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair1sa pair1_late quarter_b pair1s_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair1sb pair1s_n pair1_late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair1sa pair1_late clock_250m pair1s_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair1sb pair1s_p pair1_late_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair1i pair1_late_n pair1_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores polarity for the select
xppair1i pair1_late_n pair1_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; restores polarity for the select
xnpair1ea pair1 quarter_b pair1e_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair1eb pair1e_n pair1_early_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair1ea pair1 clock_250m pair1e_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair1eb pair1e_p pair1_early_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair1ta pair1 clock_250m pair1t_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair1tb pair1t_n pair1_late_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair1ta pair1 quarter_b pair1t_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair1tb pair1t_p pair1_late_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch

* 8:4 stage, data3 then data7
xnpair3la pair3_early_b clock_250m pair3l_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair3lb pair3l_n data3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair3la pair3_early_b quarter_b pair3l_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair3lb pair3l_p data3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair3ma pair3_late_b clock_250m pair3m_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair3mb pair3m_n data7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair3ma pair3_late_b quarter_b pair3m_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair3mb pair3m_p data7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair3sa pair3_late quarter_b pair3s_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair3sb pair3s_n pair3_late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair3sa pair3_late clock_250m pair3s_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xppair3sb pair3s_p pair3_late_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 250 MHz latch, minimum stack
xnpair3i pair3_late_n pair3_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores polarity for the select
xppair3i pair3_late_n pair3_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; restores polarity for the select
xnpair3ea pair3 quarter_b pair3e_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair3eb pair3e_n pair3_early_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair3ea pair3 clock_250m pair3e_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair3eb pair3e_p pair3_early_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair3ta pair3 clock_250m pair3t_n vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xnpair3tb pair3t_n pair3_late_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives one 500 MHz latch
xppair3ta pair3 quarter_b pair3t_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch
xppair3tb pair3t_p pair3_late_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives one 500 MHz latch

* 4:2 stage, even
xnpair0ha pair0_held half_b pair0h_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xnpair0hb pair0h_n pair0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xppair0ha pair0_held clock_500m pair0h_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xppair0hb pair0h_p pair0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xnpair2ha pair2_held clock_500m pair2h_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xnpair2hb pair2h_n pair2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xppair2ha pair2_held half_b pair2h_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xppair2hb pair2h_p pair2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xnevenha even clock_500m evenh_n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xnevenhb evenh_n pair0_held vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xpevenha even half_b evenh_p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input
xpevenhb evenh_p pair0_held vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input
xnevenla even half_b evenl_n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xnevenlb evenl_n pair2_held vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xpevenla even clock_500m evenl_p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input
xpevenlb evenl_p pair2_held vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input

* 4:2 stage, odd
xnpair1ha pair1_held half_b pair1h_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xnpair1hb pair1h_n pair1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xppair1ha pair1_held clock_500m pair1h_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xppair1hb pair1h_p pair1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xnpair3ha pair3_held clock_500m pair3h_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xnpair3hb pair3h_n pair3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 500 MHz latch
xppair3ha pair3_held half_b pair3h_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xppair3hb pair3h_p pair3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 500 MHz latch
xnoddha odd clock_500m oddh_n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xnoddhb oddh_n pair1_held vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xpoddha odd half_b oddh_p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input
xpoddhb oddh_p pair1_held vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input
xnoddla odd half_b oddl_n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xnoddlb oddl_n pair3_held vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the final mux input
xpoddla odd clock_500m oddl_p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input
xpoddlb oddl_p pair3_held vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; drives the final mux input

* wire loads
xwquarter clock_250m vss cparasitic c=20f ; runs to all twelve 8:4 latches
xwquarterb quarter_b vss cparasitic c=15f ; runs to all twelve 8:4 latches
xwhalf clock_500m vss cparasitic c=10f ; four latches and two selects
xwhalfb half_b vss cparasitic c=8f ; four latches and two selects

.ends serializer_8to2
