* lvds_rx top level

.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS
xterm RXP RXN VSS rx_term
xbias IBIAS EN VBN VBP VCN VCP VSW READY VDD VSS rx_bias
xpre RXP RXN PP PN VBN VBP VCN VCP VSW VDD VSS rx_preamp
xrail VDD VDDL VSS rx_rail
xstage2 PP PN S2 EN VDDL VSS rx_stage2
xbuf S2 READY OUT VDDL VSS rx_outbuf

* wires between the blocks, about 0.1 fF/um of metal 1 and 2
* PP and PN, 80 um each from rx_preamp to rx_stage2
cwire_pp PP VSS 8f
cwire_pn PN VSS 8f
* S2, 40 um from rx_stage2 to rx_outbuf
cwire_s2 S2 VSS 4f
* bias lines, 200 um each from rx_bias along rx_preamp
cwire_vbn VBN VSS 20f
cwire_vbp VBP VSS 20f
cwire_vcn VCN VSS 20f
cwire_vcp VCP VSS 20f
cwire_vsw VSW VSS 20f
.ends lvds_rx
