* stand-in receiver with a set wake delay for the startup bench

* follow the input once EN, delayed 250 ns by a matched line, passes half of VDD
* OUT settles through 1 kohm and 0.5 pF, so each edge lands about 0.36 ns late.
.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS
EREADY enb VSS EN VSS 1
TREADY enb VSS ready VSS Z0=1k TD=250n
RREADY ready VSS 1k
BOUT x VSS V={v(ready) > v(VDD) / 2 ? v(VDD) / 2 * (1 + tanh((v(RXP) - v(RXN)) * 200)) : 0}
ROUT x OUT 1k
COUT OUT VSS 0.5p
RBIAS IBIAS VSS 35k
RLEAK VDD VSS 1.8meg
RVBN VBN VSS 1k
.ends lvds_rx

* load the D pin with a capacitor in place of the flip-flop
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
CD D VGND 2f
RQ Q VGND 1meg
.ends sky130_fd_sc_hd__dfxtp_1
