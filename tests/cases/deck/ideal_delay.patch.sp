* deliberate test bug: a delay line that hides an ideal delay inside a subcircuit
.subckt delay_core input output vss
tdelay input vss output vss z0=50 td=300p
.ends delay_core
.subckt delay_line input output code0 code1 code2 code3 code4 code5 vdd vss
xcore input output vss delay_core
.ends delay_line
