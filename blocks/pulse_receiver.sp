.subckt pulse_receiver input output vdd vss

* input inverter
* Six fingers at l=0.18u because the kit's 2 nm length mismatch does not shrink with width and moves the trip point most at minimum length.
xin_n first input vss vss sg13_lv_nmos w=24u l=0.18u ng=6 ; 4.3 um2 for a small offset against the replica
xin_p first input vdd vdd sg13_lv_pmos w=48u l=0.18u ng=6 ; twice the nmos width for a trip point near mid-rail
xin_rf first input vss rppd w=0.5u l=38u b=0 ; self-bias, large so the diode loads set the gain
xin_load_n first load_gate vss vss sg13_lv_nmos w=2.46u l=0.18u ng=6 ; diode load, about a tenth of the input width for the gain a 150 ps pulse needs at -40 C
xin_load_p first load_gate vdd vdd sg13_lv_pmos w=4.92u l=0.18u ng=6 ; diode load, same ratio as the nmos side

* The loads see first through a gate resistor, which makes them inductive: their impedance rises
* from 1/gm toward the resistor above a few GHz, so a short pulse gets more gain than a long one
* and the thresholds depend less on the pulse's width. No DC flows in it, so the replica keeps
* plain diode loads.
xin_load_r first load_gate vss rppd w=0.5u l=12u b=0 ; about 7 kohm, longer rings first into the pad at ss and -40 C

* set and reset drive
* The pair has nearly the input inverter's width ratio and its length, so its trip point sits on
* the resting level of first at every corner. Each side overpowers the latch once first moves
* past a threshold.
* The source resistors take a larger share of the drive at fast than at slow, which narrows the
* spread of thresholds over corners.
xset_p q first set_source vdd sg13_lv_pmos w=6u l=0.18u ; to keeper nmos ratio sets the positive threshold
xset_r set_source vdd vss rppd w=0.75u l=1u b=0 ; degeneration, length sets the spread over corners
xreset_n q first reset_source vss sg13_lv_nmos w=3.5u l=0.18u ; to keeper pmos ratio sets the negative threshold
xreset_r reset_source vss vss rppd w=0.75u l=1u b=0 ; degeneration, same as the set side

* cross-coupled latch
xkeep_n q q_b vss vss sg13_lv_nmos w=0.46u l=0.13u ; holds q low, weak so xset_p wins past about 55 mV at slow
xkeep_p q q_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u ; holds q high, weak so xreset_n wins past about the same threshold
xback_n q_b q vss vss sg13_lv_nmos w=1u l=0.13u ; regenerates q_b, drives the output inverter
xback_p q_b q vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the nmos for a mid-rail trip point

* A bistable pair has a third, metastable DC solution at mid-rail, which the operating point
* reaches from a symmetric start. The nodeset starts the solution from q low, so every run begins
* with the output low.
.nodeset v(q)=0 v(q_b)={vdd}

* output buffer
xout_n output q_b vss vss sg13_lv_nmos w=3u l=0.13u ; drives sampler, delay line and wire, about 30 fF
xout_p output q_b vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives sampler, delay line and wire, about 30 fF

.ends pulse_receiver
