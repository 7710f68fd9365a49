10 cm lossy line, step response
.include ../../benches/line10cm.sp
.options num_threads=1

* Matched source and load, 150 ps edge at 1 ns
VS src 0 PULSE(0 1 1n 150p 150p 20n 40n)
RS src in 50
X1 in out 0 line10cm
RL out 0 50

.control
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 2p
linearize
wrdata line_step.dat v(src) v(in) v(out)
.endc
.end
