.subckt pulse_receiver input output vdd vss

* input inverter
* Six fingers at l=0.18u because the kit's 2 nm length mismatch does not shrink with width and moves the trip point most at minimum length.
xin_n first input vss vss sg13_lv_nmos w=24u l=0.18u ng=6 ; 4.3 um2 for a small offset against the replica
xin_p first input vdd vdd sg13_lv_pmos w=48u l=0.18u ng=6 ; twice the nmos width for a trip point near mid-rail
xin_rf first input vss rppd w=0.5u l=38u b=0 ; self-bias, large so the diode loads set the gain
xin_load_n first first vss vss sg13_lv_nmos w=3.6u l=0.18u ng=6 ; diode load, ratio to the input device sets a gain near 5
xin_load_p first first vdd vdd sg13_lv_pmos w=7.2u l=0.18u ng=6 ; diode load, same ratio as the nmos side

* schmitt stage
xdrive_n set_node first drive_sn vss sg13_lv_nmos w=2.5u l=0.18u ; same length as the input inverter so the trip points track
xdrive_p set_node first drive_sp vdd sg13_lv_pmos w=4.5u l=0.18u ; same length as the input inverter so the trip points track
* The source resistors take a larger share of the drive at the fast corner than at the slow one.
* This widens the hysteresis at fast and narrows it at slow, where the 150 ps response is weaker.
xdegen_n drive_sn vss vss rppd w=0.75u l=1.4u b=0 ; length centres the window at slow and fast
xdegen_p drive_sp vdd vss rppd w=0.75u l=1.5u b=0 ; length centres the window at slow and fast
xhyst_n set_node first hyst_n vss sg13_lv_nmos w=2.5u l=0.18u ; leg to drive ratio sets the hysteresis
xswitch_n hyst_n hold vss vss sg13_lv_nmos w=2.5u l=0.13u ; adds the leg while the state is low
xhyst_p set_node first hyst_p vdd sg13_lv_pmos w=4.7u l=0.18u ; leg to drive ratio sets the hysteresis
xswitch_p hyst_p hold vdd vdd sg13_lv_pmos w=4.7u l=0.13u ; adds the leg while the state is high

* state and output buffer
xhold_n hold set_node vss vss sg13_lv_nmos w=2u l=0.13u ; drives the leg switches and the buffer, sized for delay
xhold_p hold set_node vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives the leg switches and the buffer, sized for delay
xout_n output hold vss vss sg13_lv_nmos w=3u l=0.13u ; drives sampler, delay line and wire, about 30 fF
xout_p output hold vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives sampler, delay line and wire, about 30 fF

.ends pulse_receiver
