.subckt clock_buffer input clock clock_b vdd vss

* true phase
xpa1 true_b input vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; one stage fewer than the complement, sized to match its delay
xna1 true_b input vss vss sg13_lv_nmos w=1.3u l=0.13u ; wide for a low trip point, which evens out the slow rising input
xpa2 clock true_b vdd vdd sg13_lv_pmos w=14u l=0.13u ; drives sixteen samplers, the divider and the tree wire
xna2 clock true_b vss vss sg13_lv_nmos w=6u l=0.13u ; drives sixteen samplers, the divider and the tree wire

* complement phase
xpb1 comp_a input vdd vdd sg13_lv_pmos w=2.2u l=0.13u ; speeds the slower edge of this path
xnb1 comp_a input vss vss sg13_lv_nmos w=1u l=0.13u ; trip point matched to xna1
xpb2 comp_b comp_a vdd vdd sg13_lv_pmos w=3u l=0.13u ; fanout of about four into the driver
xnb2 comp_b comp_a vss vss sg13_lv_nmos w=1.5u l=0.13u ; fanout of about four into the driver
xpb3 clock_b comp_b vdd vdd sg13_lv_pmos w=14u l=0.13u ; same driver as the true phase
xnb3 clock_b comp_b vss vss sg13_lv_nmos w=6u l=0.13u ; same driver as the true phase

* skew correction
xpc1 comp_b true_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; weak, pulls the two driver inputs together
xnc1 comp_b true_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; weak, pulls the two driver inputs together
xpc2 true_b comp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; weak, pulls the two driver inputs together
xnc2 true_b comp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; weak, pulls the two driver inputs together
xpc3 clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u ; trims the skew left at the outputs
xnc3 clock_b clock vss vss sg13_lv_nmos w=1u l=0.13u ; trims the skew left at the outputs
xpc4 clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; trims the skew left at the outputs
xnc4 clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u ; trims the skew left at the outputs

* driver gate routes
xwt true_b vss cparasitic c=3f
xwc comp_b vss cparasitic c=3f
.ends clock_buffer
