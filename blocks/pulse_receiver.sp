.subckt pulse_receiver input output vdd vss

* input inverter
xin_n first input vss vss sg13_lv_nmos w=4u l=0.13u ; w x l above 0.5 um2 for offset against the replica
xin_p first input vdd vdd sg13_lv_pmos w=8u l=0.13u ; trip point near mid-rail
xin_rf first input vss rppd w=0.5u l=38u b=0 ; self-bias, large so the load below sets the gain
xin_load_n first first vss vss sg13_lv_nmos w=0.6u l=0.13u ; diode load, the width ratio sets a gain near 5 at every corner
xin_load_p first first vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; diode load, the width ratio sets a gain near 5 at every corner

* schmitt stage
xdrive_n set_node first vss vss sg13_lv_nmos w=0.5u l=0.13u ; same ratio as the input inverter so trip points track
xdrive_p set_node first vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; same ratio as the input inverter so trip points track
xhyst_n set_node first hyst_n vss sg13_lv_nmos w=1u l=0.13u ; leg ratio sets the hysteresis
xswitch_n hyst_n hold vss vss sg13_lv_nmos w=1u l=0.13u ; adds the leg while the state is low
xhyst_p set_node first hyst_p vdd sg13_lv_pmos w=1.6u l=0.13u ; leg ratio sets the hysteresis
xswitch_p hyst_p hold vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; adds the leg while the state is high

* state and output buffer
xhold_n hold set_node vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the leg switches and the buffer
xhold_p hold set_node vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives the leg switches and the buffer
xout_n output hold vss vss sg13_lv_nmos w=1u l=0.13u ; drives sampler, delay line and wire
xout_p output hold vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives sampler, delay line and wire

.ends pulse_receiver
