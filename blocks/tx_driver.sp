.subckt tx_driver input pad vdd vss

* predriver taper
xn1 stage1 input vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; light load on the mux output
xp1 stage1 input vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1 ; with xn2, sets the clock duty cycle at the pad
xn2 stage2 stage1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 ; fanout about 3, trimmed with xp1
xp2 stage2 stage1 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4 ; fanout about 3
xn3 stage3 stage2 vss vss sg13_lv_nmos w=18u l=0.13u ng=6 ; fanout about 3
xp3 stage3 stage2 vdd vdd sg13_lv_pmos w=46u l=0.13u ng=12 ; fanout about 3

* output inverter
xn4 drive stage3 vss vss sg13_lv_nmos w=44u l=0.13u ng=11 ; about 17 ohm on at typical
xp4 drive stage3 vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; about 17 ohm on at typical
xwire3 stage3 vss cparasitic c=15f ; gate strap across both output devices

* series resistance and coupling capacitor
xrs drive plate vss rppd w=20u l=2.25u b=0 ; 33 ohm, with the output inverter about 50 ohm source
xcc plate pad cap_cmim w=26u l=26u ; about 1 pF, top plate toward the driver
xbottom pad vss cparasitic c=12f ; metal5 bottom plate, 8 fF to substrate, and its route to the pad
xwire plate vss cparasitic c=8f ; strap from the resistor to the top plate

.ends tx_driver
