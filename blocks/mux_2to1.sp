.subckt mux_2to1 even odd clock_1g output vdd vss

* clock phase splitter
* clock_true passes through an always-on pass gate so that it lags clock_1g by about as much as the
* inverter delays clock_comp, which keeps both select edges on the same instant
xnclk clock_comp clock_1g vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; six pass-gate gates
xpclk clock_comp clock_1g vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; six pass-gate gates
xnpass clock_true vdd clock_1g vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; delay matched to the inverter
xppass clock_true vss clock_1g vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; delay matched to the inverter

* even input buffer
xneven even_b even vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same drive as the odd latch buffer
xpeven even_b even vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; same drive as the odd latch buffer

* odd retiming latch, open while clock_1g is high
xnodd odd_held clock_true odd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; charges one inverter gate in half a cycle
xpodd odd_held clock_comp odd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; charges one inverter gate in half a cycle
xnoddb odd_b odd_held vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same drive as the even buffer
xpoddb odd_b odd_held vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; same drive as the even buffer

* select
xnsele select_b clock_true even_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; equal to the pmos in drive
xpsele select_b clock_comp even_b vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; equal to the nmos in drive
xnselo select_b clock_comp odd_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; equal to the pmos in drive
xpselo select_b clock_true odd_b vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; equal to the nmos in drive

* output to the driver
xnout output select_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; driver input is about 8 fF
xpout output select_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ; driver input is about 8 fF
xwselect select_b vss cparasitic c=2f ; local
xwclock clock_true vss cparasitic c=2f ; local
xwcomp clock_comp vss cparasitic c=2f ; local

.ends mux_2to1
