* schematic of the three-finger pair
.subckt pair INP INN OUT TAIL VSS
XM1 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=3
.ends
