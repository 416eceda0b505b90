.subckt sampler data clock clock_b even odd vdd vss

* data complement, shared by both flops
xi1 data_b data vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2 ; strong, so the kickback of both tails cannot hold data_b back
xi2 data_b data vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; inverter pull-down
xi3 data_t vdd data vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; always-on pass gate, matches the inverter delay on the true side
xi4 data_t vss data vdd sg13_lv_pmos w=3.0u l=0.13u ng=2 ; pass gate pmos half

* even sense amplifier, evaluates while clock is high
xe1 etail clock vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; tail switch, sets the integration speed and most of the clock load
* The true input is wider than the complement input. With equal devices a data edge during the
* decision pulls the result toward 0 and the rising-data window is about 40 ps at slow.
xe2 ep data_t etail vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; input pair sees full-swing cmos, so the skew costs no sensitivity
xe3 eq data_b etail vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; complement input
xe4 es_b er_b ep vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; cross-coupled nmos
xe5 er_b es_b eq vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; cross-coupled nmos
xe6 es_b er_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; cross-coupled pmos
xe7 er_b es_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; cross-coupled pmos
xe8 es_b clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; precharge, small to keep the clock load down
xe9 er_b clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; precharge
xe10 ep clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; precharge of the pair drains removes memory of the last bit
xe11 eq clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; precharge of the pair drains
* The pair drains are tied by an always-on device so the low output keeps a path to vss
* after the data input turns its own side off, which would otherwise float near 0.3 V.
xe20 ep vdd eq vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; always-on bridge, wide because full-swing inputs need no gain

* even output stage
* The sense nodes drive the output directly, one pull-up and one inverted pull-down, so either
* output edge is at most two gates after the decision. A weak keeper holds it during precharge.
xe12 even es_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; pull-up when the set side falls, drives the deserializer inputs
xe13 er er_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; reset inverter
xe14 er er_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset inverter
xe15 even er vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pull-down when the reset side falls
xe16 even_b even vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; keeper sense inverter
xe17 even_b even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; keeper sense inverter
xe18 even even_b vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 ; long keeper, overpowered by xe12 and xe15
xe19 even even_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 ; long keeper

* odd sense amplifier, evaluates while clock_b is high
xo1 otail clock_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; matches xe1 so both flops have the same aperture
xo2 op data_t otail vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; matches xe2
xo3 oq data_b otail vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; matches xe3
xo4 os_b or_b op vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; matches xe4
xo5 or_b os_b oq vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; matches xe5
xo6 os_b or_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches xe6
xo7 or_b os_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches xe7
xo8 os_b clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches xe8
xo9 or_b clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches xe9
xo10 op clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches xe10
xo11 oq clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches xe11
xo20 op vdd oq vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; matches xe20

* odd output stage
xo12 ol os_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; drives only the retiming latch
xo13 or or_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; reset inverter
xo14 or or_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset inverter
xo15 ol or vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; pull-down when the reset side falls
xo16 ol_b ol vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; keeper sense inverter
xo17 ol_b ol vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; keeper sense inverter
xo18 ol ol_b vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 ; long keeper
xo19 ol ol_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 ; long keeper

* odd retiming latch, transparent while clock is high
* The odd bit is held through clock low and passed on at the next clock rising edge,
* so even and odd both change after clock rises and the deserializer samples them together.
xl1 lp ol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; c2mos data pmos, half a period to settle
xl2 lo clock_b lp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clocked devices beside the output limit charge sharing
xl3 lo clock ln vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; clocked nmos
xl4 ln ol vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; c2mos data nmos
xl5 odd lo vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; output inverter, same drive as the even nand
xl6 odd lo vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; output inverter pull-down

.ends sampler
