* rail cell and a neighbour, as signoff supplies them
.subckt rx_term RXP RXN VSS
XR1 CT RXP sky130_fd_pr__res_generic_po w=4 l=4.1 m=1
.ends
.subckt rx_rail VDD VDDL VSS
XRF VDDL VDD sky130_fd_pr__res_generic_po w=2 l=4.1 m=1
XMC VSS VDDL VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XCM VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=20 MF=2 m=1
.ends
