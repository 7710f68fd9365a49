# The planted p-tail fault went unseen once the core was extracted

The fault `p_tail_wrong_bias` ties the gate of the p-pair tail MTP to VDD. It patched only the schematic of rx_preamp. Once the models configuration gave rx_preamp its `layout` key, every bench simulated the extraction of the drawn cell, which the patch never touched, so the faulted copy received every bit and the CI run of commit 596dad3 failed its `faults` check ("no item of spec:receive_typical went from pass to fail").

Fix: the patch now makes the same slip in the layout table of `layout/core.tcl` as in the schematic, and the fault's build is `make netlists layout`. The drawn core then still matches its schematic (LVS of the faulted copy: 2 of 2 cells match), and the extracted netlist carries the dead tail. `signoff sim signoff/lvds_rx.toml link --corner tt --samples 0 --at vcm=0.25` on the faulted copy gave 63 bit errors, so `receive_typical` fails as it should. A fault in a drawn cell has to reach the view that the benches simulate.
