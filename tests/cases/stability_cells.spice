* loop break test cells
* Part of each sink sits on CMS and part on VBN. The lower-case M line, the
* continuation line and the wire capacitor on CMS must all be handled.
.subckt rx_preamp INP INN PP PN VBN VBP VCN VCP VSW VDD VSS
XSINK1 FN1 CMS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4
+ ad=1 as=1 pd=4 ps=4
XSPLIT1 FN1 VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8
m7 fn2 cms vss vss nfet_model w=20u l=0.5u
XSPLIT2 FN2 VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8
XCAS1 PN VCN FN1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4
XRL1 CMS PP VSS sky130_fd_pr__res_high_po w=1 l=10
XRL2 CMS PN VSS sky130_fd_pr__res_high_po w=1 l=10
C1 CMS VSS 2f
.ends rx_preamp

.subckt rx_stage2 INP INN OUT EN VDD VSS
XTAIL NT VB NE VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2
XHEAD PT VB VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 nf=4
XLEFT VB INP NT VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
.ends
