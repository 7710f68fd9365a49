10 cm lossy line, AC characterization
.include ../../benches/line10cm.sp
.options num_threads=1

* Matched source and load
VM sm 0 DC 0 AC 1
RSM sm inm 50
XM inm outm 0 line10cm
RLM outm 0 50

* Far end open
VO ino 0 DC 0 AC 1
XO ino outo 0 line10cm

* Far end shorted
* Close the short through 1 mohm. The line has no DC resistance, and a loop of VS
* and inductors alone leaves the operating point singular.
VS ins 0 DC 0 AC 1
XS ins outs 0 line10cm
RSS outs 0 1m

.control
set wr_singlescale
set wr_vecnames
ac dec 200 1meg 10g
wrdata line_ac.dat v(outm) i(vo) i(vs)
.endc
.end
