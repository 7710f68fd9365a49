* rx_stage2 on rx_rail behind a stand-in preamplifier output

.lib benches/design/kit_corners.lib sc_hd
.include build/cells/rx_outbuf.spice
.include benches/prbs7_link.inc

.param vcm_out=0.85 swing=0.35 rsrc=2.5k csrc=100f
.param tr=150p
.param ripple=0.1 tripple=20n tedge=1n

* stand-in preamplifier: two sources, each through 2.5 kohm into 100 fF
BSP sp 0 V={vcm_out}+{2*swing}*v(bit)
BSN sn 0 V={vcm_out}-{2*swing}*v(bit)
RPP sp PP {rsrc}
RPN sn PN {rsrc}
CPP PP 0 {csrc}
CPN PN 0 {csrc}

* The ripple starts at its mean value, so that the rail begins at its mean
* and the preamble only has to settle the ripple's own response.
VSUP vsup 0 PWL(0 {vdd} {tedge/2} {vdd+ripple/2} {tripple/2-tedge/2} {vdd+ripple/2}
+ {tripple/2+tedge/2} {vdd-ripple/2} {tripple-tedge/2} {vdd-ripple/2} {tripple} {vdd}) r=0
RSUP vsup VDD 1
VREADY READY 0 {vdd}

* the blocks as in the macro, with its wire estimates
xrail VDD VDDL 0 rx_rail
xstage2 PP PN S2 READY VDDL 0 rx_stage2
xbuf S2 READY OUT VDDL 0 rx_outbuf
CWPP PP 0 8f
CWPN PN 0 8f
CWS2 S2 0 4f

* OUT: 20 fF and one flip-flop D pin on a clean supply, clock held low
COUT OUT 0 20f
VFF vff 0 {vdd}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

.options method=gear
.save v(bit) v(PP) v(PN) v(S2) v(OUT) v(VDDL) v(VDD) i(VSUP)
