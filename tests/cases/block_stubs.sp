* stand-in blocks with known answers for the preamp_gain and stage2_delay benches

* bias and rail: fixed levels, no load on the pins
.subckt rx_bias IBIAS EN VBN VBP VCN VCP VSW READY VDD VSS
EREADY READY VSS EN VSS 1
RIB IBIAS VSS 10k
VBN VBN VSS 0.7
VBP VBP VSS 1.0
VCN VCN VSS 0.9
VCP VCP VSS 0.8
VSW VSW VSS 1.2
.ends rx_bias

.subckt rx_rail VDD VDDL VSS
RRAIL VDD VDDL 1
.ends rx_rail

.subckt rx_term RXP RXN VSS
RT RXP RXN 100
.ends rx_term

* preamplifier: gain 5 + 3 (vcm - 0.85)^2, least 5 at 0.85 V, times gsign
.subckt rx_preamp INP INN PP PN VBN VBP VCN VCP VSW VDD VSS
BPP PP VSS V={0.8 + gsign * (5 + 3 * ((v(INP) + v(INN)) / 2 - 0.85)**2) * (v(INP) - v(INN)) / 2}
BPN PN VSS V={0.8 - gsign * (5 + 3 * ((v(INP) + v(INN)) / 2 - 0.85)**2) * (v(INP) - v(INN)) / 2}
.ends rx_preamp

* second stage: a sharp switch at PP - PN = voff, then 80 ps of lossless line
.subckt rx_stage2 INP INN OUT EN VDD VSS
BSW sw VSS V={v(VDD) * (1 + tanh(ssign * (v(INP) - v(INN) - voff) * 400))}
RSRC sw line 50
TDEL line VSS OUT VSS Z0=50 TD=80p
RLOAD OUT VSS 50
.ends rx_stage2

.subckt rx_outbuf IN EN OUT VDDL VSS
ROUT IN OUT 1meg
.ends rx_outbuf

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
CD D VGND 2f
RQ Q VGND 1meg
.ends sky130_fd_sc_hd__dfxtp_1
