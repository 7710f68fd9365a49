* three-finger pair, written as Magic writes a flat cell
.subckt pair INP INN OUT TAIL VSS
X0 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.15
X1 TAIL INP OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=2.5 as=0.3 ps=2.2 w=2 l=0.15
X2 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=1k ps=2 w=2 l=0.15
X3 MID INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X4 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1 as=0.2 ps=1 w=2 l=0.15
X5 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1 as=0 ps=0 w=2 l=0.15
X6 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=2 w=1 l=0.15
X7 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.3
X8 MID INN VSS sky130_fd_pr__res_high_po_1p41 l=9.5
C0 OUT VSS 1.5f
.ends
