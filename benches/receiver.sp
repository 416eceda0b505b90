receiver sensitivity to a 150 ps pad pulse, each polarity

* full width of the pad pulse at half height, with 40 ps edges
.param width=150p
.include receiver_pulse.inc

.end
