receiver immunity to a 300 ps pad pulse, each polarity

* as wide as the worst crosstalk pulse at the pad, at half height, with 40 ps edges
.param width=300p
.include receiver_pulse.inc

.end
