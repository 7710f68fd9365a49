* stand-in receiver with a set offset for the offset bench

* switch OUT at RXP - RXN = vstub, through a gain of about 4000 per volt
.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS
BOUT OUT VSS V={v(VDD) / 2 * (1 + tanh((v(RXP) - v(RXN) - vstub) * 4000))}
RBIAS IBIAS VSS 10k
.ends lvds_rx

* load the D pin with a capacitor in place of the flip-flop
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
CD D VGND 2f
RQ Q VGND 1meg
.ends sky130_fd_sc_hd__dfxtp_1
