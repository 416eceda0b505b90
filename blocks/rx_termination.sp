.subckt rx_termination pad bias vdd vss

* line termination
xterm pad bias vss rppd w=11.6u l=2u b=0 ; 50.7 ohm at typical keeps 44.5 to 55.7 ohm over res corners and temperature

* trip-point replica
xreplica_n bias_out bias vss vss sg13_lv_nmos w=24u l=0.18u ng=6 ; copy of the receiver input inverter
xreplica_p bias_out bias vdd vdd sg13_lv_pmos w=48u l=0.18u ng=6 ; copy of the receiver input inverter
xreplica_rf bias_out bias vss rppd w=0.5u l=38u b=0 ; same feedback resistor as the receiver
xreplica_load_n bias_out bias_out vss vss sg13_lv_nmos w=2.46u l=0.18u ng=6 ; same diode load as the receiver
xreplica_load_p bias_out bias_out vdd vdd sg13_lv_pmos w=4.92u l=0.18u ng=6 ; same diode load as the receiver

* bias decoupling
* Both halves are gate-on-bias so each stays in inversion at a mid-rail bias at every corner.
xdecap_n vss bias vss vss sg13_lv_nmos w=1600u l=2u ng=160 ; half of the 60 pF, l=2u keeps the channel rc near 50 ps
xdecap_p vdd bias vdd vdd sg13_lv_pmos w=1600u l=2u ng=160 ; other half, returned to vdd

.ends rx_termination
