* loop break test cells without the sense net
* The sinks sit on CMSENSE, which must not be taken for CMS.
.subckt rx_preamp INP INN PP PN VBN VBP VCN VCP VSW VDD VSS
XSINK1 FN1 CMSENSE VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=12
XSINK2 FN2 CMSENSE VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=12
XRL1 CMSENSE PP VSS sky130_fd_pr__res_high_po w=1 l=10
XRL2 CMSENSE PN VSS sky130_fd_pr__res_high_po w=1 l=10
.ends rx_preamp

.subckt rx_stage2 INP INN OUT EN VDD VSS
XTAIL NT VB NE VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2
.ends
