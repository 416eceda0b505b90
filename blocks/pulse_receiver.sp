.subckt pulse_receiver input output vdd vss

* input inverter
* Four fingers of l=0.18u so the kit's 2 nm length mismatch, which does not shrink with width, moves the trip point less than at minimum length.
xin_n first input vss vss sg13_lv_nmos w=16u l=0.18u ng=4 ; 2.9 um2 for a small offset against the replica
xin_p first input vdd vdd sg13_lv_pmos w=32u l=0.18u ng=4 ; twice the nmos width for a trip point near mid-rail
xin_rf first input vss rppd w=0.5u l=38u b=0 ; self-bias, large so the diode loads set the gain
xin_load_n first first vss vss sg13_lv_nmos w=2.4u l=0.18u ng=4 ; diode load, ratio to the input device sets a gain near 5
xin_load_p first first vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=4 ; diode load, same ratio as the nmos side

* schmitt stage
xdrive_n set_node first vss vss sg13_lv_nmos w=1.5u l=0.13u ; n to p ratio centres the window on the resting level of first
xdrive_p set_node first vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; n to p ratio centres the window on the resting level of first
xhyst_n set_node first hyst_n vss sg13_lv_nmos w=3.75u l=0.13u ; leg to drive ratio sets the hysteresis
xswitch_n hyst_n hold vss vss sg13_lv_nmos w=3.75u l=0.13u ; adds the leg while the state is low
xhyst_p set_node first hyst_p vdd sg13_lv_pmos w=4u l=0.13u ; leg to drive ratio sets the hysteresis
xswitch_p hyst_p hold vdd vdd sg13_lv_pmos w=4u l=0.13u ; adds the leg while the state is high

* state and output buffer
xhold_n hold set_node vss vss sg13_lv_nmos w=1u l=0.13u ; drives the leg switches and the buffer
xhold_p hold set_node vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the leg switches and the buffer
xout_n output hold vss vss sg13_lv_nmos w=1u l=0.13u ; drives sampler, delay line and wire
xout_p output hold vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives sampler, delay line and wire

.ends pulse_receiver
