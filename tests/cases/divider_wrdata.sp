divider wrdata case for tests/test_spice_read.py
* tests/test_spice_read.py runs it with ngspice -b in a scratch folder, where it writes divider_wrdata.txt
va a 0 pwl(0 0 1n 0 2n 1 4n 1 5n 0)
r1 a b 1k
r2 b 0 1k
.tran 0.5n 6n
.control
run
wrdata divider_wrdata.txt v(a) v(b)
.endc
.end
