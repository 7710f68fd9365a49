* lvds_rx top level

.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS
xterm RXP RXN VSS rx_term
xbias IBIAS EN VBN VBP VCN VCP READY VDD VSS rx_bias
xpre RXP RXN PP PN VBN VBP VCN VCP VDD VSS rx_preamp
xrail VDD VDDL VSS rx_rail
xstage2 PP PN S2 EN VDDL VSS rx_stage2
xbuf S2 READY OUT VDDL VSS rx_outbuf

* estimate wire loads until the core is drawn, about 0.1 fF/um of metal 1 and 2
cwire_pp PP VSS 8f
cwire_pn PN VSS 8f
cwire_s2 S2 VSS 4f
cwire_vbn VBN VSS 20f
cwire_vbp VBP VSS 20f
cwire_vcn VCN VSS 20f
cwire_vcp VCP VSS 20f
.ends lvds_rx
